FIGDUO power-down

.param en_bias=0 en_shm=1 en_fm=0 alo=0.4472 ramp=0 arf=0 frf=24.1e9
.include ../circuit/figduo.spice
.include surroundings.inc
.include testbench.inc
vdd vdd 0 {vdd}

.control
set num_threads=1
save i(vip) i(vibias)
tran 2p 12n 2n 2p
write power_down_shm.raw

* Set the mode pins as in the fundamental mode
alterparam en_shm=0
alterparam en_fm=1
reset
tran 2p 12n 2n 2p
write power_down_fm.raw
.endc
.end
