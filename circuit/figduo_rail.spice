* FIGDUO buffer rail
.subckt figduo_rail vdd vss ibbuf bias_en bias_enb rail

* Invert the enable
* drives only the pull-downs of the rail and both buffer outputs
Xinvp bias_enb bias_en vdd vdd sg13_lv_pmos w=1u l=0.3u
Xinvn bias_enb bias_en vss vss sg13_lv_nmos w=0.5u l=0.3u

* Take the reference
* 50 uA from ibbuf at 2 uA/um, VSG 0.55 V at slow_cold
Xdiode ibbuf ibbuf vdd vdd sg13_lv_pmos w=25u l=0.3u ng=5

* Feed the rail
* 73.6:1, 3.3 mA at typical (1.64 mA per buffer and the trip replica)
* At 1.08 V the header sits in triode and the inverters set the current: 0.83 mA per side at
* slow_cold (VSD 0.04 V) and 1.2 mA at slow_hot.
Xheader rail ibbuf vdd vdd sg13_lv_pmos w=1840u l=0.3u ng=368

* Hold the rail
* 3.75 pF for the common mode and the 2LO; the differential IF cancels here
Xcap rail vss cap_cmim w=50u l=50u

* Turn off when disabled
Xoff ibbuf bias_en vdd vdd sg13_lv_pmos w=1u l=0.3u
Xpd rail bias_enb vss vss sg13_lv_nmos w=2u l=0.3u

.ends figduo_rail
