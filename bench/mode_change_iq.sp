FIGDUO I/Q pair mode change under the controller

.param alo=0.6325 ramp=20n arf=6.325m
.param t_reset=1n t_en=2n t_shm=300n t_fm=615n edge=200p
.include ../circuit/figduo_iq.spice

* Integrate with the trapezoidal rule at reltol 1e-3 and 4 ps, as in the single mixer's mode change
.options method=trap reltol=1e-3

* Drive the LO and both RF tones through 50 ohm
blo losrc 0 v = alo * min(time / max(ramp, 1e-15), 1) * sin(2 * pi * 12e9 * time)
rlo losrc lo 50
vrfshm rfsrc rfmid dc 0 sin(0 {arf} 24.1e9)
vrffm rfmid 0 dc 0 sin(0 {arf} 12.1e9)
rrf rfsrc rf 50

* Supply the pair through a 0 V sense source
vdd vdd 0 {vdd}
vip vdd vdd_ip 0
x1 vdd_ip 0 rf lo ifi_p ifi_n ifq_p ifq_n ibias_i ibias_q bias_en shm_en fm_en figduo_iq

* Take the reference currents from a PMOS mirror, one output for each channel
gref refd 0 vdd 0 {50u/vdd}
xrefd refd refd vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xrefi ibias_i refd vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xrefq ibias_q refd vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* Load each IF output through a DC block
cdcip ifi_p loadip 1n
rlip loadip 0 50
cdcin ifi_n loadin 1n
rlin loadin 0 50
cdcqp ifq_p loadqp 1n
rlqp loadqp 0 50
cdcqn ifq_n loadqn 1n
rlqn loadqn 0 50

* Include the controller in d_cosim, with its inputs and output cells
.include controller.inc

.control
set num_threads=1

* Keep trtol at the analog default
set xtrtol=7

* Compile the controller into the run folder
shell iverilog -g2012 -o figduo_ctrl_cosim.vvp $ROOT/logic/figduo_ctrl.sv $ROOT/bench/figduo_ctrl_cosim.sv
if $shellstatus > 0
  echo error: the controller did not compile
  quit 1
end

* Run FM, SHM and FM again
save v(loadip) v(loadin) v(loadqp) v(loadqn) v(vdd) v(bias_en) v(shm_en) v(fm_en) v(x1.va) v(x1.vg1)
tran 4p 766n 330n 4p
write mode_change_iq.raw
.endc
.end
