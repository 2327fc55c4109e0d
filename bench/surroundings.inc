* FIGDUO testbench surroundings
* Set before including: en_bias, en_shm, en_fm (0 or 1).

* Take the reference current from a PMOS mirror
* The reference scales with the supply, so it also follows the start-up ramp.
.param iref=50u
gref refd 0 vdd 0 {iref/vdd}
xrefd refd refd vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xrefo ibias_m refd vdd vdd sg13_lv_pmos w=8u l=1u ng=2
vibias ibias_m ibias 0

* Drive the enables at the supply level through 50 ohm
eben ben_s 0 vdd 0 {en_bias}
rben ben_s bias_en 50
eshm shm_s 0 vdd 0 {en_shm}
rshm shm_s shm_en 50
efm fm_s 0 vdd 0 {en_fm}
rfm fm_s fm_en 50

* Load each IF output through a DC block
cdcp if_p loadp 1n
rlp loadp 0 50
cdcn if_n loadn 1n
rln loadn 0 50
