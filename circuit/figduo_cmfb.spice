* FIGDUO common-mode amplifier
.subckt figduo_cmfb vdd vss cms vcm ibcm rail bias_en

* Mirror the tail current
* 20 uA from ibcm, wide so that the tail still conducts at 40 mV at slow_cold
Xbias ibcm ibcm vss vss sg13_lv_nmos w=16u l=2u
* 1:4 copy, 80 uA, so vcm can follow the LO turning on
Xtail tail ibcm vss vss sg13_lv_nmos w=64u l=2u

* Copy the buffer trip point
* Keep the replica a 1/40 slice of one buffer inverter on the shared rail, with the same L and finger widths, because the buffers settle at whatever this node reads.
* trip within 1.4 mV of the buffer input at every corner
Xrn trip trip vss vss sg13_lv_nmos w=2.5u l=0.5u
Xrp trip trip rail rail sg13_lv_pmos w=15u l=0.3u ng=3

* Compare cms with the replica
* The output is taken on the cms side, so vcm rises when cms falls.
* 40 uA per side at a density that lets vcm reach 0.24 V at slow_cold
Xsense vcm cms tail vss sg13_lv_nmos w=4u l=0.5u
* matches Xsense
Xref mirror trip tail vss sg13_lv_nmos w=4u l=0.5u

* Load the pair
* scaled with the tail to keep the top of the vcm range
Xdiode mirror mirror vdd vdd sg13_lv_pmos w=16u l=1u
Xload vcm mirror vdd vdd sg13_lv_pmos w=16u l=1u

* Compensate the loop
* 1.9 pF for 62.5 deg at fast_cold with the 80 uA pair
Xcomp vdd vcm cap_cmim w=36u l=36u

* Turn the load off when disabled
* holds vcm at vdd, so the core loads carry no current
Xoff vcm bias_en vdd vdd sg13_lv_pmos w=1u l=0.3u

.ends figduo_cmfb
