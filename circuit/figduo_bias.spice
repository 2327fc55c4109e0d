* FIGDUO replica bias
.subckt figduo_bias vdd vss ibias bias_en vg1 vg2 ibcm ibbuf

* Invert the enable
* 135 ps delay at slow_cold, it drives only the two pull-down gates
Xinvp bias_enb bias_en vdd vdd sg13_lv_pmos w=1u l=0.3u
Xinvn bias_enb bias_en vss vss sg13_lv_nmos w=0.5u l=0.3u

* Take the reference
* 50 uA at VGS 0.56 V at slow_cold, so the pin stays 0.52 V below vdd
* Keep the pair narrow, out of weak inversion, so that the copy holds at fast_cold.
Xref ibias ibias refsource vss sg13_lv_nmos w=4u l=1u ng=1
* Open the reference in standby with a switch under its source, where the gate sees the whole
* supply. A switch at the pin would sit 0.56 V up and barely conduct at slow_cold.
Xrefen refsource bias_en vss vss sg13_lv_nmos w=4u l=0.3u
* 1:1 copy into the PMOS mirror
Xsink pgate ibias sink vss sg13_lv_nmos w=4u l=1u ng=1
* the same switch as the reference's, so that the copy sees the same source drop
Xsinken sink bias_en vss vss sg13_lv_nmos w=4u l=0.3u

* Sink the buffer rail reference
* 1:1 copy of ibias, off with bias_en
Xsinkbuf ibbuf ibias bufsink vss sg13_lv_nmos w=4u l=1u ng=1
Xsinkbufen bufsink bias_en vss vss sg13_lv_nmos w=4u l=0.3u

* Mirror to the replicas and the common-mode amplifier
* 80u per 50 uA gives VDSAT 0.124 V against 0.225 V of VSD on the top branch at slow_cold
Xpdiode pgate pgate vdd vdd sg13_lv_pmos w=80u l=1u ng=20
* holds pgate at vdd while disabled, leaving 2 nA of supply current at slow_cold
Xpoff pgate bias_en vdd vdd sg13_lv_pmos w=1u l=0.3u
* About 44 uA into the bottom replica and its divider
* 70u, not 72u, holds the core's frozen-phase current at 2.79 mA at fast_cold on the built LO-Q lag.
Xpbottom bottom pgate vdd vdd sg13_lv_pmos w=70u l=1u ng=18
* 100 uA into the top stack, so va settles within 5 mV 204 ns after shm_en at slow_cold
Xptop top pgate vdd vdd sg13_lv_pmos w=160u l=1u ng=40
* 19.5 uA at slow_cold, 22.6 uA at fast_cold
Xpcm ibcm pgate vdd vdd sg13_lv_pmos w=32u l=1u ng=8

* Set vg1 from the bottom-quad replica
* One 2 um finger like the quad's, at 15 uA/um, a density that moves little with temperature
Xrepbottom bottom bottom vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* Take 0.81 of the replica VGS. A ratio of two rppd keeps vg1 off the resistor corner.
* 7.6 and 32.4 kOhm, 6.2 kOhm source for the filter below
Xdivtop bottom vg1 vss rppd w=0.5u l=14.8u
Xdivbottom vg1 vss vss rppd w=0.5u l=63u

* Set vg2 from the top-quad replica stack
* 16.7 uA/um, VGS 0.68 V at slow_cold
Xreptop top top drop vss sg13_lv_nmos w=6u l=0.13u ng=3
* Stacked under the replica with its gate on top, so it runs in triode as a self-cascode.
* Its drop (0.25 V at typical) follows the replica's overdrive and rises with temperature as the
* mobility falls.
Xdrop drop top vss vss sg13_lv_nmos w=1u l=0.16u ng=1

* Filter the outputs
* The divider's 6.2 kOhm and 1 pF filter vg1
Xcfilt1 vg1 vss cap_cmim w=26u l=26u
* 2.0 kOhm only, because va charges from vg2 through the mode switch
Xrfilt2 top vg2 vss rppd w=0.5u l=3.75u
Xcfilt2 vg2 vss cap_cmim w=26u l=26u

* Pull the outputs down when disabled
* vg1 (5.5 pF) below 10 mV 14 ns after bias_en falls, vg2 with va 24 ns, at slow_cold
Xpd1 vg1 bias_enb vss vss sg13_lv_nmos w=2u l=0.3u
Xpd2 vg2 bias_enb vss vss sg13_lv_nmos w=2u l=0.3u

.ends figduo_bias
