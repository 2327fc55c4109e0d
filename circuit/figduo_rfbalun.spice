* FIGDUO RF balun model
.subckt figduo_rfbalun rf rfp rfn vss

* Each L carries a series R and a parallel R for a flat Q over the band
* Rs/L = 4.79e9 /s and Rp/L = 2.27e12 /s give Q 10.02 at 11 and 25 GHz and 10.88 at 16.6 GHz.
* The secondary halves are held to 0.69 nH so that the centre tap drops under 10 mV at 2.5 mA.

* Match the port in both bands with a series LC, resonant at 17.2 GHz
* Below resonance it cancels the inductive input at 12.1 GHz, above it the capacitive input at
* 24.1 GHz (58+25j and 32-24j ohm large signal at typical without it).
LM rf nm 0.323n
RM nm nmc 1.547
RMP rf nm 733
XCM nmc rin cap_cmim w=13.24u l=13.24u

* primary
LP rin np 0.641n
RP np vss 3.070
RPP rin np 1456

* secondary halves, centre tap on vss
LS1 rfp ns1 0.691n
RS1 ns1 vss 3.310
RS1P rfp ns1 1569
LS2 vss ns2 0.691n
RS2 ns2 rfn 3.310
RS2P vss ns2 1569

* Couple the windings, turns ratio about 1:1.9 into the quad sources
* 0.90 between primary and secondary, as stacked windings give
KP1 LP LS1 0.90
KP2 LP LS2 0.90
KS LS1 LS2 0.744

* Tune the input with 63 fF, centred between the band edges over the cap corners
XC1 rin vss cap_cmim w=6.4u l=6.4u

.ends figduo_rfbalun
