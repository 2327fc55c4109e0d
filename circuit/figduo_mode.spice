* FIGDUO mode switches
.subckt figduo_mode vdd vss shm_en fm_en vg2 va vb

* Invert shm_en
* 124 ps delay at slow_cold into the pass gate and the pull-down
Xshminvp shm_enb shm_en vdd vdd sg13_lv_pmos w=1u l=0.3u
Xshminvn shm_enb shm_en vss vss sg13_lv_nmos w=0.5u l=0.3u

* Pass vg2 to va in SHM
* 4 um each, va within 5 mV 204 ns after shm_en at slow_cold, set mostly by the top stack current
Xgaten va shm_en vg2 vss sg13_lv_nmos w=4u l=0.3u
Xgatep va shm_enb vg2 vdd sg13_lv_pmos w=4u l=0.3u

* Ground va otherwise
* 6 um for the 4.5 pF that va carries, so the top quad lets go of the current within 5 ns
* of shm_en falling
Xvaoff va shm_enb vss vss sg13_lv_nmos w=6u l=0.3u

* Drive the common-gate pair
* 0.47 ns edges at slow_cold into 2 x 10 um gates and 10 fF of wire
Xfminvp fm_enb fm_en vdd vdd sg13_lv_pmos w=1u l=0.3u
Xfminvn fm_enb fm_en vss vss sg13_lv_nmos w=0.5u l=0.3u
Xvbp vb fm_enb vdd vdd sg13_lv_pmos w=4u l=0.3u
Xvbn vb fm_enb vss vss sg13_lv_nmos w=2u l=0.3u

.ends figduo_mode
