FIGDUO I/Q pair, fundamental conversion

.param en_bias=1 en_shm=0 en_fm=1 alo=0.6325 ramp=20n arf=6.325m frf=12.1e9
.include ../circuit/figduo_iq.spice
.include testbench_iq.inc

* Integrate with the trapezoidal rule at reltol 1e-3, as in the subharmonic run
.options method=trap reltol=1e-3

.control
set num_threads=1
save v(loadip) v(loadin) v(loadqp) v(loadqn) v(vdd) i(vip) v(x1.loip) v(x1.loin) v(x1.loqp) v(x1.loqn)
tran 2p 70n 49.5n 2p
write conv_iq_fm.raw
.endc
.end
