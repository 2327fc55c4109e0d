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
KP1 LP LS1 0.849
KP2 LP LS2 0.849
KS LS1 LS2 0.744

* input tuning, 102 fF
XC1 rf vss cap_cmim w=8.2u l=8.2u

.ends figduo_rfbalun
