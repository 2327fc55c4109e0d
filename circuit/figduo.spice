* FIGDUO top level
.subckt figduo vdd vss rf lo if_p if_n ibias bias_en shm_en fm_en

* passives outside the drawn core
xrfbalun rf rfp rfn vss figduo_rfbalun
xlohybrid lo loip loin loqp loqn vg1 va vss figduo_lohybrid

* bias and mode
xbias vdd vss ibias bias_en vg1 vg2 ibcm ibbuf figduo_bias
xmode vdd vss shm_en fm_en vg2 va vb figduo_mode

* core, buffers, common-mode loop
xcore vdd vss rfp rfn loip loin loqp loqn vb vcm outp outn if_p if_n cms figduo_core
xrail vdd vss ibbuf bias_en bias_enb rail figduo_rail
xbufp rail vss outp if_p outp bias_enb figduo_tia
xbufn rail vss outn if_n outn bias_enb figduo_tia
xcmfb vdd vss cms vcm ibcm rail bias_en figduo_cmfb

.ends figduo
