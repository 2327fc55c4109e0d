FIGDUO 2LO leakage to the RF port

.param en_bias=1 en_shm=1 en_fm=0 alo=0.4472 ramp=0 arf=0 frf=24.1e9
.include ../circuit/figduo.spice
.include surroundings.inc
.include testbench.inc
vdd vdd 0 {vdd}

.control
set num_threads=1
save v(rf) v(rfsrc)
tran 1p 12n 8n 1p
write lo2_leak.raw
.endc
.end
