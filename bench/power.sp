FIGDUO supply power

.param en_bias=1 en_shm=1 en_fm=0 alo=0.4472 ramp=5n arf=0 frf=24.1e9
.include ../circuit/figduo.spice
.include surroundings.inc
.include testbench.inc
vdd vdd 0 {vdd}

* Ramp the LO over 5 ns and read the last 10 ns of 40 ns
* The core reaches its LO-on mean current only as its output and x/y settle, by about 32 ns at
* slow_hot, so a window from 20 ns reads low.

.control
set num_threads=1
save v(vdd) i(vdd)
tran 2p 40n 29.5n 2p
write power_shm.raw

* Switch to the fundamental mode
alterparam en_shm=0
alterparam en_fm=1
reset
tran 2p 40n 29.5n 2p
write power_fm.raw
.endc
.end
