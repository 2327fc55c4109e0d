FIGDUO merged fingers against single fingers

* Bias eight bottom-quad fingers and one device with m=8
vgn1 gn1 0 dc 0.7 ac 0
vgn2 gn2 0 dc 0.7 ac 0
vdn1 dn1 0 dc 0.3 ac 0
vdn2 dn2 0 dc 0.3 ac 0
xn1 dn1 gn1 0 0 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
xn2 dn1 gn1 0 0 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
xn3 dn1 gn1 0 0 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
xn4 dn1 gn1 0 0 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
xn5 dn1 gn1 0 0 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
xn6 dn1 gn1 0 0 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
xn7 dn1 gn1 0 0 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
xn8 dn1 gn1 0 0 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
xnm dn2 gn2 0 0 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 m=8

* Bias four load fingers and one device with m=4
vgp1 gp1 0 dc {vdd - 0.6} ac 0
vgp2 gp2 0 dc {vdd - 0.6} ac 0
vdp1 dp1 0 dc {vdd - 0.4} ac 0
vdp2 dp2 0 dc {vdd - 0.4} ac 0
vdd vdd 0 {vdd}
xp1 dp1 gp1 vdd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
xp2 dp1 gp1 vdd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
xp3 dp1 gp1 vdd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
xp4 dp1 gp1 vdd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
xpm dp2 gp2 vdd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0 m=4

.control
set num_threads=1

* Compare the drain currents
op
let nerror = abs((i(vdn2) - i(vdn1)) / i(vdn1))
let perror = abs((i(vdp2) - i(vdp1)) / i(vdp1))
let worst = nerror
if perror > worst
  let worst = perror
end
set dc_worst = "$&worst"

* Compare drain and gate currents with the gates driven, 12 and 24 GHz
alter vgn1 ac = 1
alter vgn2 ac = 1
alter vgp1 ac = 1
alter vgp2 ac = 1
ac lin 2 12e9 24e9
let worst = $dc_worst
let error = vecmax(abs((i(vdn2) - i(vdn1)) / i(vdn1)))
if error > worst
  let worst = error
end
let error = vecmax(abs((i(vgn2) - i(vgn1)) / i(vgn1)))
if error > worst
  let worst = error
end
let error = vecmax(abs((i(vdp2) - i(vdp1)) / i(vdp1)))
if error > worst
  let worst = error
end
let error = vecmax(abs((i(vgp2) - i(vgp1)) / i(vgp1)))
if error > worst
  let worst = error
end
set gate_worst = "$&worst"

* Compare drain currents with the drains driven
alter vgn1 ac = 0
alter vgn2 ac = 0
alter vgp1 ac = 0
alter vgp2 ac = 0
alter vdn1 ac = 1
alter vdn2 ac = 1
alter vdp1 ac = 1
alter vdp2 ac = 1
ac lin 2 12e9 24e9
let worst = $gate_worst
let error = vecmax(abs((i(vdn2) - i(vdn1)) / i(vdn1)))
if error > worst
  let worst = error
end
let error = vecmax(abs((i(vgn2) - i(vgn1)) / i(vgn1)))
if error > worst
  let worst = error
end
let error = vecmax(abs((i(vdp2) - i(vdp1)) / i(vdp1)))
if error > worst
  let worst = error
end
let error = vecmax(abs((i(vgp2) - i(vgp1)) / i(vgp1)))
if error > worst
  let worst = error
end

let merge_error_pct = 100 * worst
print merge_error_pct
.endc
.end
