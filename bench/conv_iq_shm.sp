FIGDUO I/Q pair, subharmonic conversion

.param en_bias=1 en_shm=1 en_fm=0 alo=0.6325 ramp=20n arf=6.325m frf=24.1e9
.include ../circuit/figduo_iq.spice
.include testbench_iq.inc

* Integrate with the trapezoidal rule for this run
* At reltol 1e-3 and 2 ps it reads the single mixer's SHM gain within 0.002 dB of the project's
* options (gear, 1e-4, 1 ps) in 38% of the CPU time. Gear at 1e-3 damps the 24 GHz tone.
.options method=trap reltol=1e-3

.control
set num_threads=1
save v(loadip) v(loadin) v(loadqp) v(loadqn) v(vdd) i(vip) v(x1.loip) v(x1.loin) v(x1.loqp) v(x1.loqn)
tran 2p 70n 49.5n 2p
write conv_iq_shm.raw
.endc
.end
