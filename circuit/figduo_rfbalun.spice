* FIGDUO RF balun model
.subckt figduo_rfbalun rf rfp rfn vss

* Each L carries a series R for Q 10 at 17 GHz, the band centre.
* The secondary halves are held to 0.69 nH so that the centre tap drops under 10 mV at 2.5 mA.

* primary
LP rf np 0.641n
RP np vss 6.85

* secondary halves, centre tap on vss
LS1 rfp ns1 0.691n
RS1 ns1 vss 7.38
LS2 vss ns2 0.691n
RS2 ns2 rfn 7.38

* coupling, turns ratio about 1:1.9 into the quad sources
* 0.90 between primary and secondary, as stacked windings give. At 0.849 the leakage left 2.09 dB at 25 GHz and wcs.
KP1 LP LS1 0.90
KP2 LP LS2 0.90
KS LS1 LS2 0.744

* input tuning, 63 fF
* Retuned with the tighter coupling: 1.83 dB at 25 GHz (slow_hot) and 1.94 dB at 11 GHz (fast_cold).
XC1 rf vss cap_cmim w=6.4u l=6.4u

.ends figduo_rfbalun
