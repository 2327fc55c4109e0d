FIGDUO supply power

.param en_bias=1 en_shm=1 en_fm=0 alo=0.4472 ramp=0 arf=0 frf=24.1e9
.include ../circuit/figduo.spice
.include surroundings.inc
.include testbench.inc
vdd vdd 0 {vdd}

.control
set num_threads=1
save v(vdd) i(vdd)
tran 2p 30n 19.5n 2p
write power_shm.raw

* Switch to the fundamental mode
alterparam en_shm=0
alterparam en_fm=1
reset
tran 2p 30n 19.5n 2p
write power_fm.raw
.endc
.end
