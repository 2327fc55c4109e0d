* FIGDUO mixer with LO and RF sources
* Set before including: alo (LO open-circuit amplitude), arf and frf (RF amplitude and frequency).

* LO and RF through 50 ohm
vlo losrc 0 dc 0 sin(0 {alo} 12e9)
rlo losrc lo 50
vrf rfsrc 0 dc 0 sin(0 {arf} {frf})
rrf rfsrc rf 50

x1 vdd 0 rf lo if_p if_n ibias bias_en shm_en fm_en figduo
