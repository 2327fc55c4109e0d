* FIGDUO LO-Q gate limiter
.subckt figduo_lolimit loqp loqn va vss

* Clip each top-quad gate line at va plus or minus |VTP|
* Each device sits in its own n-well with its bulk on its source, so its threshold carries no body
* effect; an NMOS diode to va (source at 0.82 V) would clip only near 0.68 V above va.
* 24 um each holds LO-Q near 1.17 V differential at 0 dBm and fast_cold (1.41 V of gate peak).
XUP va va loqp loqp sg13_lv_pmos w=24u l=0.13u ng=12
XDP loqp loqp va va sg13_lv_pmos w=24u l=0.13u ng=12
XUN va va loqn loqn sg13_lv_pmos w=24u l=0.13u ng=12
XDN loqn loqn va va sg13_lv_pmos w=24u l=0.13u ng=12

.ends figduo_lolimit
