FIGDUO operating point and headroom

.param en_bias=1 en_shm=1 en_fm=0 alo=0.4472 ramp=5n arf=0 frf=24.1e9
.include ../circuit/figduo.spice
.include surroundings.inc
.include testbench.inc
vdd vdd 0 {vdd}

* x/y dip while the LO ramps and the core output follows. With a 5 ns ramp they settle
* within 0.3 mV by 32 ns at slow_hot, the slowest corner, so the levels are read over 35-36 ns.

.control
set num_threads=1
save v(vdd) v(x1.vg1) v(x1.vg2) v(x1.xcore.x) v(x1.xcore.y) v(x1.loqp) v(x1.loqn)
tran 1p 36n 34n 1p
write op.raw
.endc
.end
