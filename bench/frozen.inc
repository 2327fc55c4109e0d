* FIGDUO with the LO frozen at one phase
* Set before including: agate (gate swing, peak per side) and phase (degrees).
* Close or break in the bench: the buffer loops (fbp to outp, fbn to outn) and the
* common-mode loop (vcma to vcm).

* Terminate the RF port
rrf rf 0 50
xrfbalun rf rfp rfn 0 figduo_rfbalun

* Hold the gates at the phase in place of the LO hybrid, through the winding resistance
* LO-Q follows LO-I by the lag built at the gates (lag, in degrees), so each frozen state lies on
* the trajectory that the circuit visits in SHM (155.7 deg at typical, 149.6 to 157.3 deg over the
* corners, passives).
.param lag=156
bip loip_s 0 v = v(vg1) + agate*cos(phase*pi/180)
bin loin_s 0 v = v(vg1) - agate*cos(phase*pi/180)
bqp loqp_s 0 v = v(va) + agate*cos((phase - lag)*pi/180)
bqn loqn_s 0 v = v(va) - agate*cos((phase - lag)*pi/180)
rip loip_s loip_a 5
rin loin_s loin_a 5
rqp loqp_s loqp_a 5
rqn loqn_s loqn_a 5

* Add AC drives, off unless a bench sets acmag
vacip loip_a loip dc 0 ac 0
vacin loin_a loin dc 0 ac 0 180
vacqp loqp_a loqp dc 0 ac 0
vacqn loqn_a loqn dc 0 ac 0 180

* Connect the blocks of the top level
xbias vdd 0 ibias bias_en vg1 vg2 ibcm ibbuf figduo_bias
xmode vdd 0 shm_en fm_en vg2 va vb figduo_mode
vcore vdd vddcore 0
xcore vddcore 0 rfp rfn loip loin loqp loqn vb vcm outp outn if_p if_n cms figduo_core
xrail vdd 0 ibbuf bias_en bias_enb rail figduo_rail
xbufp rail 0 outp if_p fbp bias_enb figduo_tia
xbufn rail 0 outn if_n fbn bias_enb figduo_tia
xcmfb vdd 0 cms vcma ibcm rail bias_en figduo_cmfb
