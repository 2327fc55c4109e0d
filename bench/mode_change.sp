FIGDUO mode change under the controller

.param alo=0.4472 ramp=20n arf=6.325m
.param t_reset=1n t_en=2n t_shm=300n t_fm=765n edge=200p
.include ../circuit/figduo.spice

* Integrate with the trapezoidal rule at reltol 1e-3 and 4 ps for this run alone
* Gear at 1e-4 holds the step near 1 ps for the whole 916 ns, and gear at 1e-3 damps the 24 GHz tone.
.options method=trap reltol=1e-3

* Drive the LO and both RF tones through 50 ohm
* Both tones stay on for the whole run. The other mode's tone reaches the IF about 44 dB below
* the wanted one on the extracted core, which moves a gain by at most 0.05 dB.
blo losrc 0 v = alo * min(time / max(ramp, 1e-15), 1) * sin(2 * pi * 12e9 * time)
rlo losrc lo 50
vrfshm rfsrc rfmid dc 0 sin(0 {arf} 24.1e9)
vrffm rfmid 0 dc 0 sin(0 {arf} 12.1e9)
rrf rfsrc rf 50

* Supply the IP through a 0 V sense source
vdd vdd 0 {vdd}
vip vdd vdd_ip 0
x1 vdd_ip 0 rf lo if_p if_n ibias bias_en shm_en fm_en figduo

* Take the reference current from a PMOS mirror
gref refd 0 vdd 0 {50u/vdd}
xrefd refd refd vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xrefo ibias_m refd vdd vdd sg13_lv_pmos w=8u l=1u ng=2
vibias ibias_m ibias 0

* Load each IF output through a DC block
cdcp if_p loadp 1n
rlp loadp 0 50
cdcn if_n loadn 1n
rln loadn 0 50

* Include the controller in d_cosim, with its inputs and output cells
.include controller.inc

.control
set num_threads=1

* Keep trtol at the analog default
* XSPICE lowers it to 1 when A devices are present, which doubles the run time.
set xtrtol=7

* Compile the controller into the run folder
shell iverilog -g2012 -o figduo_ctrl_cosim.vvp $ROOT/logic/figduo_ctrl.sv $ROOT/bench/figduo_ctrl_cosim.sv
if $shellstatus > 0
  echo error: the controller did not compile
  quit 1
end

* Run FM, SHM and FM again
* Save from 40 ns, ahead of the bias_en rise at 54 ns, so that the post can time the wake-up.
save v(loadp) v(loadn) v(vdd) v(bias_en) v(shm_en) v(fm_en) v(x1.va) v(x1.vb) v(x1.vg1) v(x1.vg2)
tran 4p 916n 40n 4p
write mode_change.raw
.endc
.end
