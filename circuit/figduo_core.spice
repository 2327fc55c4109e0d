* FIGDUO mixer core
.subckt figduo_core vdd vss rfp rfn loip loin loqp loqn vb vcm outp outn ifp ifn cms

* bottom quad on LO-I
XM1 x loip rfp vss sg13_lv_nmos w=20u l=0.13u ng=10
XM2 y loin rfp vss sg13_lv_nmos w=20u l=0.13u ng=10
XM3 x loin rfn vss sg13_lv_nmos w=20u l=0.13u ng=10
XM4 y loip rfn vss sg13_lv_nmos w=20u l=0.13u ng=10

* top quad on LO-Q
XM5 outp loqp x vss sg13_lv_nmos w=14u l=0.13u ng=7
XM6 outn loqn x vss sg13_lv_nmos w=14u l=0.13u ng=7
XM7 outp loqn y vss sg13_lv_nmos w=14u l=0.13u ng=7
XM8 outn loqp y vss sg13_lv_nmos w=14u l=0.13u ng=7

* common-gate bypass for FM
XM11 outp vb x vss sg13_lv_nmos w=10u l=0.13u ng=5
XM12 outn vb y vss sg13_lv_nmos w=10u l=0.13u ng=5

* PMOS load
XM9 outp vcm vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16
XM10 outn vcm vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16

* common-mode sense
XR1 ifp cms vss rppd w=1u l=57u b=0
XR2 ifn cms vss rppd w=1u l=57u b=0

* wire loads
XCW1 rfp vss cparasitic c=10f
XCW2 rfn vss cparasitic c=10f
XCW3 x vss cparasitic c=10f
XCW4 y vss cparasitic c=10f
XCW5 outp vss cparasitic c=10f
XCW6 outn vss cparasitic c=10f

.ends figduo_core
