* FIGDUO I/Q pair with its surroundings
* Set before including: en_bias, en_shm, en_fm (0 or 1), alo (LO open-circuit amplitude),
* ramp (LO envelope rise time, 0 for none), arf and frf (RF amplitude and frequency).

.param flo=12e9

* Drive the LO and RF through 50 ohm
blo losrc 0 v = alo * min(time / max(ramp, 1e-15), 1) * sin(2 * pi * flo * time)
rlo losrc lo 50
vrf rfsrc 0 dc 0 sin(0 {arf} {frf})
rrf rfsrc rf 50

* Supply the pair through a 0 V sense source
vdd vdd 0 {vdd}
vip vdd vdd_ip 0
x1 vdd_ip 0 rf lo ifi_p ifi_n ifq_p ifq_n ibias_i ibias_q bias_en shm_en fm_en figduo_iq

* Take the reference currents from a PMOS mirror, one output for each channel
gref refd 0 vdd 0 {50u/vdd}
xrefd refd refd vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xrefi ibias_im refd vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xrefq ibias_qm refd vdd vdd sg13_lv_pmos w=8u l=1u ng=2
vibiasi ibias_im ibias_i 0
vibiasq ibias_qm ibias_q 0

* Drive the enables at the supply level through 50 ohm
eben ben_s 0 vdd 0 {en_bias}
rben ben_s bias_en 50
eshm shm_s 0 vdd 0 {en_shm}
rshm shm_s shm_en 50
efm fm_s 0 vdd 0 {en_fm}
rfm fm_s fm_en 50

* Load each IF output through a DC block
cdcip ifi_p loadip 1n
rlip loadip 0 50
cdcin ifi_n loadin 1n
rlin loadin 0 50
cdcqp ifq_p loadqp 1n
rlqp loadqp 0 50
cdcqn ifq_n loadqn 1n
rlqn loadqn 0 50
