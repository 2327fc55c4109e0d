FIGDUO fundamental conversion

.param en_bias=1 en_shm=0 en_fm=1 alo=0.4472 ramp=20n arf=6.325m frf=12.1e9
.options method=trap reltol=1e-3
.include ../circuit/figduo.spice
.include surroundings.inc
.include testbench.inc
vdd vdd 0 {vdd}

* The 1 nF DC blocks into 50 ohm (50 ns) still relax after the LO turns on, so both loads carry
* a common-mode ramp of a few mV per 10 ns. The gain is taken from the difference of the two loads.

.control
set num_threads=1
save v(loadp) v(loadn) v(if_p) v(if_n) v(x1.outp) v(x1.outn) v(rf) v(rfsrc) v(lo) v(losrc)
tran 2p 70n 49.5n 2p
write conv_fm.raw
.endc
.end
