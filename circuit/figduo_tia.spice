* FIGDUO IF buffer
.subckt figduo_tia rail vss in out fb bias_enb

* Invert the core output
* L 0.5 um at 10-20 uA/um keeps the trip point within 0.47-0.51 V from slow_cold to fast_hot
Xn out in vss vss sg13_lv_nmos w=100u l=0.5u ng=40
* Keep 5 um fingers, because wide fingers carry less current at slow_cold.
* gm of the pair 25 mS at 0.83 mA (slow_cold), 32.5 mS at 1.64 mA (typical)
Xp out in rail rail sg13_lv_pmos w=600u l=0.3u ng=120

* Close the loop
* The transimpedance follows this resistor, so it is built to lean against the core. rsil rises
* 45% from -40 to 105 C, which returns what the held inverter gm and the core lose when hot.
* rhigh adds a process lean (+25% at wcs) for the slow corners, where the core is weakest.
* About 710 and 100 ohm at typical.
Xrf out mid vss rsil w=0.5u l=50.5u
Xrfh mid fb vss rhigh w=8u l=0.5u

* Filter the 2LO
* 1.5 pF, part of the buffer loop
Xcf out vss cap_cmim w=31.6u l=31.6u

* Pull the output down when disabled
Xpd out bias_enb vss vss sg13_lv_nmos w=2u l=0.3u

.ends figduo_tia
