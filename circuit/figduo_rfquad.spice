* FIGDUO RF quadrature hybrid model
.subckt figduo_rfquad rf rfi rfq vss

* Coupled line, quarter wave at 17.8 GHz, coupling 0.76 (Z0e 133 ohm, Z0o 18.4 ohm), in six sections.
* Each L carries a series R and a parallel R (Rs/L = 4.79e9 /s, Rp/L = 2.27e12 /s) for Q 10.02 at
* 11 and 25 GHz and 10.88 at 16.6 GHz. The line capacitances are cparasitic, so they follow the cap
* corner as the oxide under a drawn line does.

* section 1
LA1 rf ra1 176p
RA1 ra1 a1 0.8431
RA1P rf ra1 399.7
LB1 cpl rb1 176p
RB1 rb1 b1 0.8431
RB1P cpl rb1 399.7
K1 LA1 LB1 0.764
* section 2
LA2 a1 ra2 176p
RA2 ra2 a2 0.8431
RA2P a1 ra2 399.7
LB2 b1 rb2 176p
RB2 rb2 b2 0.8431
RB2P b1 rb2 399.7
K2 LA2 LB2 0.764
* section 3
LA3 a2 ra3 176p
RA3 ra3 a3 0.8431
RA3P a2 ra3 399.7
LB3 b2 rb3 176p
RB3 rb3 b3 0.8431
RB3P b2 rb3 399.7
K3 LA3 LB3 0.764
* section 4
LA4 a3 ra4 176p
RA4 ra4 a4 0.8431
RA4P a3 ra4 399.7
LB4 b3 rb4 176p
RB4 rb4 b4 0.8431
RB4P b3 rb4 399.7
K4 LA4 LB4 0.764
* section 5
LA5 a4 ra5 176p
RA5 ra5 a5 0.8431
RA5P a4 ra5 399.7
LB5 b4 rb5 176p
RB5 rb5 b5 0.8431
RB5P b4 rb5 399.7
K5 LA5 LB5 0.764
* section 6
LA6 a5 ra6 176p
RA6 ra6 rfq 0.8431
RA6P a5 ra6 399.7
LB6 b5 rb6 176p
RB6 rb6 iso 0.8431
RB6P b5 rb6 399.7
K6 LA6 LB6 0.764

* Add the line capacitance, half a section at each end
XCGA0 rf vss cparasitic c=8.80f
XCGB0 cpl vss cparasitic c=8.80f
XCM0 rf cpl cparasitic c=26.41f
XCGA1 a1 vss cparasitic c=17.60f
XCGB1 b1 vss cparasitic c=17.60f
XCM1 a1 b1 cparasitic c=52.81f
XCGA2 a2 vss cparasitic c=17.60f
XCGB2 b2 vss cparasitic c=17.60f
XCM2 a2 b2 cparasitic c=52.81f
XCGA3 a3 vss cparasitic c=17.60f
XCGB3 b3 vss cparasitic c=17.60f
XCM3 a3 b3 cparasitic c=52.81f
XCGA4 a4 vss cparasitic c=17.60f
XCGB4 b4 vss cparasitic c=17.60f
XCM4 a4 b4 cparasitic c=52.81f
XCGA5 a5 vss cparasitic c=17.60f
XCGB5 b5 vss cparasitic c=17.60f
XCM5 a5 b5 cparasitic c=52.81f
XCGA6 rfq vss cparasitic c=8.80f
XCGB6 iso vss cparasitic c=8.80f
XCM6 rfq iso cparasitic c=26.41f

* Terminate the isolated port in 50 ohm
XRISO iso vss vss rppd w=6u l=0.88u b=0

* Delay the coupled port by 0.27 ps, about 40 um of 50 ohm route
* It sets the I arm's phase at both RF frequencies together with the resonator below.
LT cpl rt 13.7p
RT rt rtc 0.06562
RTP cpl rt 31.12
XCT rtc vss cparasitic c=5.5f

* Series resonator at 14.9 GHz on the coupled port
* Capacitive at 12.1 GHz and inductive at 24.1 GHz, it turns the I arm one way in each band and
* so splits the cap corners' phase spread evenly between the bands.
LR rtc rr 57.3p
RR rr rrc 0.2745
RRP rtc rr 130.1
XCR rrc rfi cap_cmim w=36.4u l=36.4u

.ends figduo_rfquad
