FIGDUO start-up

.param en_bias=1 en_shm=1 en_fm=0 alo=0 ramp=0 arf=0 frf=24.1e9
.options method=trap reltol=1e-3
.include ../circuit/figduo.spice
.include surroundings.inc
.include testbench.inc

* Ramp the supply from 0 V in 100 ns
vdd vdd 0 pwl(0 0 100n {vdd})

.control
set num_threads=1
save v(if_p) v(if_n) v(x1.outp) v(x1.outn)
tran 0.2n 1100n 0 0.2n
write startup.raw
.endc
.end
