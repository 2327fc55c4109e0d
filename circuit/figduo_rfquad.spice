* FIGDUO RF quadrature hybrid model
.subckt figduo_rfquad rf rfi rfq vss

* Coupled line, quarter wave at 19.5 GHz, coupling 0.75 (Z0e 132 ohm, Z0o 18.9 ohm), in six sections.
* Each section's L carries a series R for Q 10 at 17 GHz. The line capacitances are cparasitic, so
* they follow the cap corner as the oxide under a drawn line does.

* section 1
LA1 rf ra1 161.5p
RA1 ra1 a1 1.73
LB1 cpl rb1 161.5p
RB1 rb1 b1 1.73
K1 LA1 LB1 0.75
* section 2
LA2 a1 ra2 161.5p
RA2 ra2 a2 1.73
LB2 b1 rb2 161.5p
RB2 rb2 b2 1.73
K2 LA2 LB2 0.75
* section 3
LA3 a2 ra3 161.5p
RA3 ra3 a3 1.73
LB3 b2 rb3 161.5p
RB3 rb3 b3 1.73
K3 LA3 LB3 0.75
* section 4
LA4 a3 ra4 161.5p
RA4 ra4 a4 1.73
LB4 b3 rb4 161.5p
RB4 rb4 b4 1.73
K4 LA4 LB4 0.75
* section 5
LA5 a4 ra5 161.5p
RA5 ra5 a5 1.73
LB5 b4 rb5 161.5p
RB5 rb5 b5 1.73
K5 LA5 LB5 0.75
* section 6
LA6 a5 ra6 161.5p
RA6 ra6 rfq 1.73
LB6 b5 rb6 161.5p
RB6 rb6 iso 1.73
K6 LA6 LB6 0.75

* line capacitance, half a section at each end
XCGA0 rf vss cparasitic c=8.08f
XCGB0 cpl vss cparasitic c=8.08f
XCM0 rf cpl cparasitic c=24.23f
XCGA1 a1 vss cparasitic c=16.15f
XCGB1 b1 vss cparasitic c=16.15f
XCM1 a1 b1 cparasitic c=48.46f
XCGA2 a2 vss cparasitic c=16.15f
XCGB2 b2 vss cparasitic c=16.15f
XCM2 a2 b2 cparasitic c=48.46f
XCGA3 a3 vss cparasitic c=16.15f
XCGB3 b3 vss cparasitic c=16.15f
XCM3 a3 b3 cparasitic c=48.46f
XCGA4 a4 vss cparasitic c=16.15f
XCGB4 b4 vss cparasitic c=16.15f
XCM4 a4 b4 cparasitic c=48.46f
XCGA5 a5 vss cparasitic c=16.15f
XCGB5 b5 vss cparasitic c=16.15f
XCM5 a5 b5 cparasitic c=48.46f
XCGA6 rfq vss cparasitic c=8.08f
XCGB6 iso vss cparasitic c=8.08f
XCM6 rfq iso cparasitic c=24.23f

* isolated port, 50 ohm
XRISO iso vss vss rppd w=6u l=0.88u b=0

* Delay the coupled port by 0.9 ps
* With Q 10 lines the odd mode loses more than the even mode, so the coupled port leads the through
* port by more than 90 deg, by 10 deg more at 24.1 GHz than at 12.1 GHz. The extra length (about
* 130 um of route) splits the error between the bands, and holds it within 5 deg at the cap corners.
LT cpl rt 45p
RT rt rtc 0.48
XCT rtc vss cparasitic c=18f

* Series resonator at 16.7 GHz on the coupled port
* Capacitive at 12.1 GHz and inductive at 24.1 GHz, it turns the I arm by +2.6 and -3 deg and so
* closes the spread between the bands that the lossy odd mode leaves at every corner.
LR rtc rr 66p
RR rr rrc 0.70
XCR rrc rfi cap_cmim w=30.3u l=30.3u

.ends figduo_rfquad
