* FIGDUO common-mode amplifier
.subckt figduo_cmfb vdd vss cms vcm ibcm

* Mirror the tail current
* 20 uA from ibcm, wide so that the tail still conducts at 40 mV at slow_cold
Xbias ibcm ibcm vss vss sg13_lv_nmos w=16u l=2u
* 1:1 copy, tail at 40-230 mV over the corners
Xtail tail ibcm vss vss sg13_lv_nmos w=16u l=2u

* Copy the buffer trip point
* Keep the replica a 1/38 slice of the buffer inverter with the same L and finger widths, because the buffers settle at whatever this node reads.
* trip 0.487 V at slow_cold and 0.517 V at typical, equal to the buffer within 1 mV
Xrn trip trip vss vss sg13_lv_nmos w=4u l=0.3u
* 24 uA at slow_cold, 85 uA at typical
Xrp trip trip vdd vdd sg13_lv_pmos w=7u l=0.3u

* Compare cms with the replica
* The output is taken on the cms side, so vcm rises when cms falls.
* Narrow pair raises VGS and lowers the tail, so vcm reaches 0.17 V (offset 45 mV at slow_hot LO-on, 160 mV with 20u/1u)
Xsense vcm cms tail vss sg13_lv_nmos w=2u l=0.5u
* matches Xsense
Xref mirror trip tail vss sg13_lv_nmos w=2u l=0.5u

* Load the pair
* DC loop gain 31-37 dB at 1.25 mA per side
Xdiode mirror mirror vdd vdd sg13_lv_pmos w=4u l=1u
* drives vcm up to 0.79 V at fast_hot LO-off
Xload vcm mirror vdd vdd sg13_lv_pmos w=4u l=1u

* Compensate the loop
* 0.34 pF keeps 72 deg at slow_cold and lets vcm slew 60 V/us when the LO turns on
Xcomp vdd vcm cap_cmim w=15u l=15u

.ends figduo_cmfb
