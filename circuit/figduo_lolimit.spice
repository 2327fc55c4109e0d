* FIGDUO LO-Q gate limiter
.subckt figduo_lolimit vdd vss loqp loqn va

* Clip each top-quad gate line at va plus or minus |VTP|
* The n-wells sit on vdd. With a well on its own source, a diode's drain junction is forward
* biased by the whole line-to-va voltage while its partner conducts, and that p+ / n-well /
* substrate stack injects into the substrate. On vdd every junction stays within about 0.3 V of
* forward bias (line peak near 1.4 V at 1.08 V), and the diode that clips above va has its
* threshold lowered by that forward body bias.
* 24 um each holds LO-Q near 1.2 V differential at 0 dBm and fast_cold.
XUP va va loqp vdd sg13_lv_pmos w=24u l=0.13u ng=12
XDP loqp loqp va vdd sg13_lv_pmos w=24u l=0.13u ng=12
XUN va va loqn vdd sg13_lv_pmos w=24u l=0.13u ng=12
XDN loqn loqn va vdd sg13_lv_pmos w=24u l=0.13u ng=12

.ends figduo_lolimit
