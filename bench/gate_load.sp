FIGDUO core LO gate load

.param en_bias=1 en_shm=1 en_fm=0 agate=0.45 phase=0
.include ../circuit/figduo_rfbalun.spice
.include ../circuit/figduo_bias.spice
.include ../circuit/figduo_mode.spice
.include ../circuit/figduo_tia.spice
.include ../circuit/figduo_cmfb.spice
.include ../circuit/figduo_rail.spice
.include surroundings.inc
.include frozen.inc
vdd vdd 0 {vdd}

* Close the buffer and common-mode loops
vfbp outp fbp 0
vfbn outn fbn 0
vcmclose vcm vcma 0

.control
set num_threads=1
let omega = 2 * pi * 12e9
let sum_ip = 0
let sum_in = 0
let sum_qp = 0
let sum_qn = 0
let count = 0

* Average each line's capacitance Im(I/V)/omega over the eight frozen phases
foreach angle 0 45 90 135 180 225 270 315
  alterparam phase=$angle
  reset
  op

  * Drive LO-I differentially
  alter @vacip[acmag]=1
  alter @vacin[acmag]=1
  ac lin 1 12e9 12e9
  let sum_ip = sum_ip + imag(i(vacip) / v(loip)) / omega
  let sum_in = sum_in + imag(i(vacin) / v(loin)) / omega
  destroy all
  alter @vacip[acmag]=0
  alter @vacin[acmag]=0

  * Drive LO-Q differentially
  alter @vacqp[acmag]=1
  alter @vacqn[acmag]=1
  ac lin 1 12e9 12e9
  let sum_qp = sum_qp + imag(i(vacqp) / v(loqp)) / omega
  let sum_qn = sum_qn + imag(i(vacqn) / v(loqn)) / omega
  destroy all
  alter @vacqp[acmag]=0
  alter @vacqn[acmag]=0
  let count = count + 1
end

* Print the mean loads and the pair imbalance in fF
let loip_ff = sum_ip / count * 1e15
let loin_ff = sum_in / count * 1e15
let loqp_ff = sum_qp / count * 1e15
let loqn_ff = sum_qn / count * 1e15
let lo_i_imbalance_ff = loip_ff - loin_ff
let lo_q_imbalance_ff = loqp_ff - loqn_ff
print loip_ff loin_ff loqp_ff loqn_ff lo_i_imbalance_ff lo_q_imbalance_ff
.endc
.end
