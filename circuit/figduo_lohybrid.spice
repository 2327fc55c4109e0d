* FIGDUO LO hybrid and baluns
.subckt figduo_lohybrid lo loip loin loqp loqn vg1 va vss

* Each L carries a series R for Q 10 at 12 GHz.

* Split the LO in a lumped branch-line coupler, 35 and 50 ohm arms
LA1 lo na1 0.469n
RA1 na1 thru 3.536
LA2 iso na2 0.469n
RA2 na2 cpl 3.536
LB1 lo nb1 0.663n
RB1 nb1 iso 4.998
LB2 thru nb2 0.663n
RB2 nb2 cpl 4.998
* Centred on the cap corners
XCN1 lo vss cap_cmim w=19.76u l=19.76u
XCN2 thru vss cap_cmim w=19.76u l=19.76u
XCN3 cpl vss cap_cmim w=19.76u l=19.76u
XCN4 iso vss cap_cmim w=19.76u l=19.76u

* Terminate the isolated port in 50 ohm
XRISO iso vss vss rppd w=6u l=0.88u b=0

* Drive LO-I through its balun
* Secondary set on the extracted bottom-quad gate load and its route, 61 and 7 fF a line at 12 GHz.
* 0.88 nH sits well below the 1.4 nH swing peak. The low LO-I (0.618 V at fast_hot) holds the
* lowest x/y at 0 dBm, and the lead it gives LO-I keeps LO-Q about 150 deg behind at the gates.
LPI thru npi 0.355n
RPI npi vss 2.676
LSI1 loip nsi1 0.88n
RSI1 nsi1 vg1 6.62
LSI2 vg1 nsi2 0.88n
RSI2 nsi2 loin 6.62
KI1 LPI LSI1 0.617
KI2 LPI LSI2 0.617
KIS LSI1 LSI2 0.844
XCPI thru vss cap_cmim w=12.09u l=12.09u

* Drive LO-Q through its balun
* Secondary set on the extracted top-quad gate load (44 fF a line in SHM), its 7 fF route and the
* limiter. 1.4 nH drives the lines into the limiter with LO-Q about 150 deg behind LO-I.
LPQ cpl npq 0.271n
RPQ npq vss 2.04
LSQ1 loqp nsq1 1.4n
RSQ1 nsq1 va 10.54
LSQ2 va nsq2 1.4n
RSQ2 nsq2 loqn 10.54
KQ1 LPQ LSQ1 0.753
KQ2 LPQ LSQ2 0.753
KQS LSQ1 LSQ2 0.871
* Half the area of release 1.0, so that less of the LO-Q tuning follows the cap corner
XCPQ cpl vss cap_cmim w=8u l=8u

* Bypass each centre tap with two 2 pF (va carries 4.5 pF with the top-quad gates)
XC1 vg1 vss cap_cmim w=36.5u l=36.5u
XC2 vg1 vss cap_cmim w=36.5u l=36.5u
XC3 va vss cap_cmim w=36.5u l=36.5u
XC4 va vss cap_cmim w=36.5u l=36.5u

.ends figduo_lohybrid
