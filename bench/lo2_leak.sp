FIGDUO 2LO leakage to the RF port

.param en_bias=1 en_shm=1 en_fm=0 alo=0.4472 ramp=5n arf=0 frf=24.1e9
.include ../circuit/figduo.spice
.include surroundings.inc
.include testbench.inc
vdd vdd 0 {vdd}

* Ramp the LO over 5 ns and read the last 2 ns of 30 ns
* The core output and x/y settle after the LO starts, and the leakage with them: a run read at
* 10-12 ns from a full-amplitude start reads about 1 dB low.

.control
set num_threads=1
save v(rf) v(rfsrc)
tran 1p 30n 24n 1p
write lo2_leak.raw
.endc
.end
