* FIGDUO IF buffer
.subckt figduo_tia vdd vss in out fb

* Invert the core output
* gm 26 mS at 0.90 mA at slow_cold, 50 mS at 3.23 mA at typical
Xn out in vss vss sg13_lv_nmos w=152u l=0.3u ng=38
* P/N 1.75 puts the trip point at 0.47-0.56 V over the corners
Xp out in vdd vdd sg13_lv_pmos w=266u l=0.3u ng=38

* Close the loop
* 882 ohm at slow_cold gives 375 ohm into 50 ohm at 100 MHz
Xrf out fb vss rppd w=2u l=6u

.ends figduo_tia
