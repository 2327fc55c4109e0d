* FIGDUO I/Q pair
.subckt figduo_iq vdd vss rf lo ifi_p ifi_n ifq_p ifq_n ibias_i ibias_q bias_en shm_en fm_en

* Split the RF in quadrature, I leading Q by 90 deg
xrfquad rf rfi rfq vss figduo_rfquad
xrfbaluni rfi rfpi rfni vss figduo_rfbalun
xrfbalunq rfq rfpq rfnq vss figduo_rfbalun

* Share the LO, 0 dBm at the pin
xlohybrid lo loip loin loqp loqn vg1 va vss figduo_lohybrid_iq

* Count the LO routes to the two cores
* 100 um of 2 um Metal5 from the centre of the LO tree to each core, 7 fF per core on every line
xcrli1 loip vss cparasitic c=14f
xcrli2 loin vss cparasitic c=14f
xcrlq1 loqp vss cparasitic c=14f
xcrlq2 loqn vss cparasitic c=14f

* Count the routes inside each channel, as in figduo
* RF: about 40 um of 2 um Metal5 from each RF balun to the ends of its core's source tracks
xcrrpi rfpi vss cparasitic c=2.8f
xcrrni rfni vss cparasitic c=2.8f
xcrrpq rfpq vss cparasitic c=2.8f
xcrrnq rfnq vss cparasitic c=2.8f
* core outputs: about 30 um of 1 um Metal5 to the buffer inputs
xcropi outpi vss cparasitic c=1.9f
xcroni outni vss cparasitic c=1.9f
xcropq outpq vss cparasitic c=1.9f
xcronq outnq vss cparasitic c=1.9f
* IF: about 60 um of 2 um Metal5 from each buffer output to its sense resistor head and the IF pin
xcripi ifi_p vss cparasitic c=4.2f
xcrini ifi_n vss cparasitic c=4.2f
xcripq ifq_p vss cparasitic c=4.2f
xcrinq ifq_n vss cparasitic c=4.2f

* Connect channel I
* vg1 and va are shared with channel Q through the LO baluns' centre taps.
xbiasi vdd vss ibias_i bias_en vg1 vg2i ibcmi ibbufi figduo_bias
xmodei vdd vss shm_en fm_en vg2i va vbi figduo_mode
xcorei vdd vss rfpi rfni loip loin loqp loqn vbi vcmi outpi outni ifi_p ifi_n cmsi figduo_core
xraili vdd vss ibbufi bias_en bias_enbi raili figduo_rail
xbufpi raili vss outpi ifi_p outpi bias_enbi figduo_tia
xbufni raili vss outni ifi_n outni bias_enbi figduo_tia
xcmfbi vdd vss cmsi vcmi ibcmi raili bias_en figduo_cmfb

* Connect channel Q
xbiasq vdd vss ibias_q bias_en vg1 vg2q ibcmq ibbufq figduo_bias
xmodeq vdd vss shm_en fm_en vg2q va vbq figduo_mode
xcoreq vdd vss rfpq rfnq loip loin loqp loqn vbq vcmq outpq outnq ifq_p ifq_n cmsq figduo_core
xrailq vdd vss ibbufq bias_en bias_enbq railq figduo_rail
xbufpq railq vss outpq ifq_p outpq bias_enbq figduo_tia
xbufnq railq vss outnq ifq_n outnq bias_enbq figduo_tia
xcmfbq vdd vss cmsq vcmq ibcmq railq bias_en figduo_cmfb

.ends figduo_iq
