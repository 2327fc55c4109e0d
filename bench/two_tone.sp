FIGDUO subharmonic two-tone test
* Two RF tones of ptone dBm each at 24.1 and 24.11 GHz, LO -3 dBm at 12 GHz ramped over 20 ns, 300 ns from the operating point

.param en_bias=1 en_shm=1 en_fm=0 alo=0.4472 ramp=20n flo=12e9
.param ptone=-20 frf1=24.1e9 frf2=24.11e9

* Open-circuit amplitude of each tone, sqrt(0.4) V at 0 dBm available from 50 ohm
* signoff takes a swept parameter only where it opens a brace expression, so the level goes through tone_exponent.
.param tone_exponent={ptone / 20}
.param atone={sqrt(0.4) * pow(10, tone_exponent)}
.options method=trap reltol=1e-3
.include ../circuit/figduo.spice
.include surroundings.inc
vdd vdd 0 {vdd}

* LO through 50 ohm
blo losrc 0 v = alo * min(time / max(ramp, 1e-15), 1) * sin(2 * pi * flo * time)
rlo losrc lo 50

* Both RF tones in series behind one 50 ohm
vrf1 rfsrc rfmid dc 0 sin(0 {atone} {frf1})
vrf2 rfmid 0 dc 0 sin(0 {atone} {frf2})
rrf rfsrc rf 50

* IP supply through a 0 V sense source
vip vdd vdd_ip 0
x1 vdd_ip 0 rf lo if_p if_n ibias bias_en shm_en fm_en figduo

* The IF tones are read in ten 100 ns windows 10 ns apart, ending at 210 to 300 ns, and their phasors
* are averaged. At slow_hot the tones still drift by a few mdB per 10 ns and leak into the neighbouring
* bins where IM3 falls, so a single window reads the IM3 up to 0.7 dB apart from the next one; the
* average cancels that leakage. Saving from 99.5 ns leaves the same set 10 ns earlier to judge settling.

.control
set num_threads=1
save v(loadp) v(loadn)
tran 2p 300n 99.5n 2p
write two_tone.raw
.endc
.end
