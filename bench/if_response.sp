FIGDUO subharmonic IF response
* RF -40 dBm at 2 f_LO + fif, LO -3 dBm at 12 GHz ramped over 20 ns, 70 ns from the operating point

.param en_bias=1 en_shm=1 en_fm=0 alo=0.4472 ramp=20n arf=6.325m
.param fif=100e6 frf={fif + 24e9}
.options method=trap reltol=1e-3
.include ../circuit/figduo.spice
.include surroundings.inc
.include testbench.inc
vdd vdd 0 {vdd}

* The gain is read over 20 ns windows, which hold whole periods of an IF of 100, 250 or 500 MHz.
* Saving from 39.5 ns leaves a second window 10 ns earlier to judge settling.

.control
set num_threads=1
save v(loadp) v(loadn)
tran 2p 70n 39.5n 2p
write if_response.raw
.endc
.end
