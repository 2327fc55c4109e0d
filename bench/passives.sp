FIGDUO passive models

.param en_bias=1 en_shm=1 en_fm=0 alo=0.4472 ramp=0 arf=0 frf=24.1e9 rquad=280
.include ../circuit/figduo.spice
.include surroundings.inc
.include testbench.inc
vdd vdd 0 {vdd}

* Load the balun alone with the quad stand-in (280 ohm and 26 fF differential, its LO-on input at typical)
vbal balsrc 0 dc 0 ac 1
rbal balsrc balin 50
xbalun balin balp baln 0 figduo_rfbalun
rbalp balp 0 {rquad/2}
rbaln baln 0 {rquad/2}
xcbalp balp 0 cparasitic c=52f
xcbaln baln 0 cparasitic c=52f

* Drive each lumped model alone through 50 ohm at every port, for its winding Q
vwind windsrc 0 dc 0 ac 1
xqbalun qbal_rf qbal_p qbal_n 0 figduo_rfbalun
rqbal1 windsrc qbal_rf 50
rqbal2 windsrc qbal_p 50
rqbal3 windsrc qbal_n 50
xqlo qlo_lo qlo_ip qlo_in qlo_qp qlo_qn qlo_vg1 qlo_va 0 figduo_lohybrid
rqlo1 windsrc qlo_lo 50
rqlo2 windsrc qlo_ip 50
rqlo3 windsrc qlo_in 50
rqlo4 windsrc qlo_qp 50
rqlo5 windsrc qlo_qn 50
xqquad qquad_rf qquad_i qquad_q 0 figduo_rfquad
rqquad1 windsrc qquad_rf 50
rqquad2 qquad_i 0 50
rqquad3 qquad_q 0 50

.control
set num_threads=1
set appendwrite
shell rm -f balun.raw

* Read the balun loss at the band edges and both RF frequencies
foreach frequency 11e9 12.1e9 24.1e9 25e9
  ac lin 1 $frequency $frequency
  let rquad_ohm = @rbalp[resistance] + @rbaln[resistance]
  write balun.raw v(balp) v(baln) rquad_ohm
end

* Remove every coupling of the three lone models before the winding runs
* Each winding is then a plain two-terminal branch, whose impedance over its series R is
* (v(a) - v(b)) / (v(m) - v(b)), with m the node between its L and its series R. A coupling
* added to a model must be added here too, or its windings read their mutual terms.
alter @k.xqbalun.kp1[k]=0
alter @k.xqbalun.kp2[k]=0
alter @k.xqbalun.ks[k]=0
alter @k.xqlo.ki1[k]=0
alter @k.xqlo.ki2[k]=0
alter @k.xqlo.kis[k]=0
alter @k.xqlo.kq1[k]=0
alter @k.xqlo.kq2[k]=0
alter @k.xqlo.kqs[k]=0
alter @k.xqquad.k1[k]=0
alter @k.xqquad.k2[k]=0
alter @k.xqquad.k3[k]=0
alter @k.xqquad.k4[k]=0
alter @k.xqquad.k5[k]=0
alter @k.xqquad.k6[k]=0
define winding(a, m, b) (a - b) / (m - b)
shell rm -f windings.raw

* Read the winding Q at the band edges and centre, the LO and both RF frequencies
foreach frequency 11e9 12e9 12.1e9 17e9 24.1e9 25e9
  ac lin 1 $frequency $frequency
  let z_balun_lm = winding(v(qbal_rf), v(xqbalun.nm), v(xqbalun.nmc))
  let z_balun_lp = winding(v(xqbalun.rin), v(xqbalun.np), 0)
  let z_balun_ls1 = winding(v(qbal_p), v(xqbalun.ns1), 0)
  let z_balun_ls2 = winding(0, v(xqbalun.ns2), v(qbal_n))
  let z_lohybrid_la1 = winding(v(qlo_lo), v(xqlo.na1), v(xqlo.thru))
  let z_lohybrid_la2 = winding(v(xqlo.iso), v(xqlo.na2), v(xqlo.cpl))
  let z_lohybrid_lb1 = winding(v(qlo_lo), v(xqlo.nb1), v(xqlo.iso))
  let z_lohybrid_lb2 = winding(v(xqlo.thru), v(xqlo.nb2), v(xqlo.cpl))
  let z_lohybrid_lpi = winding(v(xqlo.thru), v(xqlo.npi), 0)
  let z_lohybrid_lsi1 = winding(v(qlo_ip), v(xqlo.nsi1), v(qlo_vg1))
  let z_lohybrid_lsi2 = winding(v(qlo_vg1), v(xqlo.nsi2), v(qlo_in))
  let z_lohybrid_lpq = winding(v(xqlo.cpl), v(xqlo.npq), 0)
  let z_lohybrid_lsq1 = winding(v(qlo_qp), v(xqlo.nsq1), v(qlo_va))
  let z_lohybrid_lsq2 = winding(v(qlo_va), v(xqlo.nsq2), v(qlo_qn))
  let z_rfquad_la1 = winding(v(qquad_rf), v(xqquad.ra1), v(xqquad.a1))
  let z_rfquad_la2 = winding(v(xqquad.a1), v(xqquad.ra2), v(xqquad.a2))
  let z_rfquad_la3 = winding(v(xqquad.a2), v(xqquad.ra3), v(xqquad.a3))
  let z_rfquad_la4 = winding(v(xqquad.a3), v(xqquad.ra4), v(xqquad.a4))
  let z_rfquad_la5 = winding(v(xqquad.a4), v(xqquad.ra5), v(xqquad.a5))
  let z_rfquad_la6 = winding(v(xqquad.a5), v(xqquad.ra6), v(qquad_q))
  let z_rfquad_lb1 = winding(v(xqquad.cpl), v(xqquad.rb1), v(xqquad.b1))
  let z_rfquad_lb2 = winding(v(xqquad.b1), v(xqquad.rb2), v(xqquad.b2))
  let z_rfquad_lb3 = winding(v(xqquad.b2), v(xqquad.rb3), v(xqquad.b3))
  let z_rfquad_lb4 = winding(v(xqquad.b3), v(xqquad.rb4), v(xqquad.b4))
  let z_rfquad_lb5 = winding(v(xqquad.b4), v(xqquad.rb5), v(xqquad.b5))
  let z_rfquad_lb6 = winding(v(xqquad.b5), v(xqquad.rb6), v(xqquad.iso))
  let z_rfquad_lt = winding(v(xqquad.cpl), v(xqquad.rt), v(xqquad.rtc))
  let z_rfquad_lr = winding(v(xqquad.rtc), v(xqquad.rr), v(xqquad.rrc))
  write windings.raw z_balun_lm z_balun_lp z_balun_ls1 z_balun_ls2 z_lohybrid_la1 z_lohybrid_la2 z_lohybrid_lb1 z_lohybrid_lb2 z_lohybrid_lpi z_lohybrid_lsi1 z_lohybrid_lsi2 z_lohybrid_lpq z_lohybrid_lsq1 z_lohybrid_lsq2 z_rfquad_la1 z_rfquad_la2 z_rfquad_la3 z_rfquad_la4 z_rfquad_la5 z_rfquad_la6 z_rfquad_lb1 z_rfquad_lb2 z_rfquad_lb3 z_rfquad_lb4 z_rfquad_lb5 z_rfquad_lb6 z_rfquad_lt z_rfquad_lr
end

* Read the LO swing and the LO port over the last periods
save v(x1.loip) v(x1.loin) v(x1.loqp) v(x1.loqn) v(lo) v(losrc)
tran 1p 12n 10n 1p
write swing.raw

* Read the LO port in FM
alterparam en_shm=0
alterparam en_fm=1
reset
save v(lo) v(losrc)
tran 1p 12n 10n 1p
write port_fm.raw

* Read LO-Q in SHM at both cap corners with the corner's own devices
* The kit sets the cap corner by these two parameters alone, so each run keeps its transistors
* and resistors. Their values are those of cornerCAP.lib.
alterparam en_shm=1
alterparam en_fm=0
alterparam cap_carea=1.35e-15
alterparam cap_cpara=0.9
reset
save v(x1.loip) v(x1.loin) v(x1.loqp) v(x1.loqn)
tran 1p 12n 10n 1p
write swing_bcs.raw
alterparam cap_carea=1.65e-15
alterparam cap_cpara=1.1
reset
save v(x1.loip) v(x1.loin) v(x1.loqp) v(x1.loqn)
tran 1p 12n 10n 1p
write swing_wcs.raw
.endc
.end
