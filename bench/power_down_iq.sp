FIGDUO I/Q pair power-down

.param en_bias=0 en_shm=1 en_fm=0 alo=0.6325 ramp=0 arf=0 frf=24.1e9
.include ../circuit/figduo_iq.spice
.include testbench_iq.inc

.control
set num_threads=1
save i(vip) i(vibiasi) i(vibiasq)
tran 2p 12n 2n 2p
write power_down_iq_shm.raw

* Set the mode pins as in the fundamental mode
alterparam en_shm=0
alterparam en_fm=1
reset
tran 2p 12n 2n 2p
write power_down_iq_fm.raw
.endc
.end
