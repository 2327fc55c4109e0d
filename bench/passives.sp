FIGDUO passive models
* RF balun insertion loss into a resistive stand-in for the quad input, and the
* LO swing at the quad gates with the core in place (subharmonic mode, no RF)

.param en_bias=1 en_shm=1 en_fm=0 alo=0.4472 ramp=0 arf=0 frf=24.1e9 rquad=280
.include ../circuit/figduo.spice
.include surroundings.inc
.include testbench.inc
vdd vdd 0 {vdd}

* balun alone, 50 ohm source, quad stand-in (280 ohm and 26 fF differential, its LO-on input at typical)
vbal balsrc 0 dc 0 ac 1
rbal balsrc balin 50
xbalun balin balp baln 0 figduo_rfbalun
rbalp balp 0 {rquad/2}
rbaln baln 0 {rquad/2}
xcbalp balp 0 cparasitic c=52f
xcbaln baln 0 cparasitic c=52f

.control
set num_threads=1
set appendwrite
shell rm -f balun.raw

* balun loss at the band edges and both RF frequencies
foreach frequency 11e9 12.1e9 24.1e9 25e9
  ac lin 1 $frequency $frequency
  let rquad_ohm = @rbalp[resistance] + @rbaln[resistance]
  write balun.raw v(balp) v(baln) rquad_ohm
end

* LO swing over the last periods
save v(x1.loip) v(x1.loin) v(x1.loqp) v(x1.loqn)
tran 1p 12n 10n 1p
write swing.raw
.endc
.end
