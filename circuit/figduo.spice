* FIGDUO top level
.subckt figduo vdd vss rf lo if_p if_n ibias bias_en shm_en fm_en

* Feed RF and LO through the passives outside the drawn core
xrfbalun rf rfp rfn vss figduo_rfbalun
xlohybrid lo loip loin loqp loqn vg1 va vss figduo_lohybrid
xlolimit vdd vss loqp loqn va figduo_lolimit

* Bias the core and switch its modes
xbias vdd vss ibias bias_en vg1 vg2 ibcm ibbuf figduo_bias
xmode vdd vss shm_en fm_en vg2 va vb figduo_mode

* Count the routes between the blocks as kit wire loads
* LO: about 100 um of 2 um Metal5 from each LO balun beside the core to the pins at its centre line
xcrli1 loip vss cparasitic c=7f
xcrli2 loin vss cparasitic c=7f
xcrlq1 loqp vss cparasitic c=7f
xcrlq2 loqn vss cparasitic c=7f
* RF: about 40 um of 2 um Metal5 from the RF balun to the ends of the source tracks
xcrrp rfp vss cparasitic c=2.8f
xcrrn rfn vss cparasitic c=2.8f
* core outputs: about 30 um of 1 um Metal5 from the ends of the output tracks to the buffer inputs
xcrop outp vss cparasitic c=1.9f
xcron outn vss cparasitic c=1.9f
* IF: about 60 um of 2 um Metal5 from each buffer output to its sense resistor head and the IF pin
xcrip if_p vss cparasitic c=4.2f
xcrin if_n vss cparasitic c=4.2f

* Connect the core, buffers and common-mode loop
xcore vdd vss rfp rfn loip loin loqp loqn vb vcm outp outn if_p if_n cms figduo_core
xrail vdd vss ibbuf bias_en bias_enb rail figduo_rail
xbufp rail vss outp if_p outp bias_enb figduo_tia
xbufn rail vss outn if_n outn bias_enb figduo_tia
xcmfb vdd vss cms vcm ibcm rail bias_en figduo_cmfb

.ends figduo
