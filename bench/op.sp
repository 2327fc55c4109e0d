FIGDUO operating point and headroom
* Subharmonic mode, LO on, no RF; bias levels and the stack over the last LO periods

.param en_bias=1 en_shm=1 en_fm=0 alo=0.4472 ramp=0 arf=0 frf=24.1e9
.include ../circuit/figduo.spice
.include surroundings.inc
.include testbench.inc
vdd vdd 0 {vdd}

.control
set num_threads=1
save v(vdd) v(x1.vg1) v(x1.vg2) v(x1.xcore.x) v(x1.xcore.y) v(x1.loqp) v(x1.loqn)
tran 1p 12n 10n 1p
write op.raw
.endc
.end
