FIGDUO core at frozen LO phases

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

* Average the core current and output level over four LO phases
let core_sum = 0
let level_sum = 0
foreach angle 0 30 60 90
  alterparam phase=$angle
  reset
  tran 10p 6n
  let level = (v(outp) + v(outn)) / 2
  meas tran core_a$angle avg i(vcore) from=4n to=6n
  meas tran level_v$angle avg level from=4n to=6n
  let core_sum = core_sum + core_a$angle
  let level_sum = level_sum + level_v$angle
end
let core_ma = core_sum / 4 * 1e3
let out_level_v = level_sum / 4
print core_ma out_level_v
.endc
.end
