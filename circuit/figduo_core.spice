* FIGDUO mixer core
.subckt figduo_core vdd vss rfp rfn loip loin loqp loqn vb vcm outp outn ifp ifn cms

* Mix RF on LO-I in the bottom quad
* Near class B at vg1, driven by LO-I of 0.61 to 0.70 V differential over the corners
XM1 x loip rfp vss sg13_lv_nmos w=20u l=0.13u ng=10
XM2 y loin rfp vss sg13_lv_nmos w=20u l=0.13u ng=10
XM3 x loin rfn vss sg13_lv_nmos w=20u l=0.13u ng=10
XM4 y loip rfn vss sg13_lv_nmos w=20u l=0.13u ng=10

* Mix again on LO-Q in the top quad
* 14 um passes 0.83 of the x/y current at 12.1 GHz to the load.
* At the LO-Q peaks each device works in deep triode as a switch (VDS 0.255 V, VDSAT 0.395 V).
XM5 outp loqp x vss sg13_lv_nmos w=14u l=0.13u ng=7
XM6 outn loqn x vss sg13_lv_nmos w=14u l=0.13u ng=7
XM7 outp loqn y vss sg13_lv_nmos w=14u l=0.13u ng=7
XM8 outn loqp y vss sg13_lv_nmos w=14u l=0.13u ng=7

* Bypass the top quad in FM
* 10 um holds x/y at 0.178 V in FM at typical
XM11 outp vb x vss sg13_lv_nmos w=10u l=0.13u ng=5
XM12 outn vb y vss sg13_lv_nmos w=10u l=0.13u ng=5

* Load the outputs
* 1.25 mA each with vcm inside 0.25-0.85 V at every corner
XM9 outp vcm vdd vdd sg13_lv_pmos w=96u l=0.5u ng=24
XM10 outn vcm vdd vdd sg13_lv_pmos w=96u l=0.5u ng=24

* Sense the buffer common mode
XR1 ifp cms vss rppd w=1u l=57u b=0
XR2 ifn cms vss rppd w=1u l=57u b=0

.ends figduo_core
