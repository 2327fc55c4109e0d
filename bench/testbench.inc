* FIGDUO mixer with LO and RF sources
* Set before including: alo (LO open-circuit amplitude), ramp (LO envelope rise time, 0 for none),
* arf and frf (RF amplitude and frequency).

* Set the LO frequency
* A deck can move it with a .param flo line after this include, because ngspice keeps the last
* definition of a parameter.
.param flo=12e9

* Drive the LO and RF through 50 ohm
blo losrc 0 v = alo * min(time / max(ramp, 1e-15), 1) * sin(2 * pi * flo * time)
rlo losrc lo 50
vrf rfsrc 0 dc 0 sin(0 {arf} {frf})
rrf rfsrc rf 50

* Supply the IP through a 0 V sense source
vip vdd vdd_ip 0
x1 vdd_ip 0 rf lo if_p if_n ibias bias_en shm_en fm_en figduo
