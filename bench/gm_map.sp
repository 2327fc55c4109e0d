FIGDUO gm map

.param lsel=0.13u vds=0.6
vdn dn 0 {vds}
vgn gn 0 0
xmn dn gn 0 0 sg13_lv_nmos w=10u l={lsel} ng=2

vsp sp 0 {vdd}
vsd sp dp {vds}
vsg sp gp 0
xmp dp gp sp sp sg13_lv_pmos w=10u l={lsel} ng=2

.control
set num_threads=1
set width=160
echo "gm map: W = 10 um, density ID/W in uA/um, gmw gm/W in uS/um, gmid gm/ID in 1/V"
foreach length 0.13u 0.3u 0.5u 1u 2u
  foreach drain 0.2 0.6
    alterparam lsel=$length
    alterparam vds=$drain
    reset

    * sweep nmos VGS
    dc vgn 0.2 1.0 0.05
    let density = -i(vdn)*1e5
    let gmw = deriv(density)
    let gmid = gmw/density
    echo "nmos L $length VDS $drain"
    print v(gn) density gmw gmid

    * sweep pmos VSG
    dc vsg 0.2 1.0 0.05
    let density = -i(vsd)*1e5
    let gmw = deriv(density)
    let gmid = gmw/density
    echo "pmos L $length VSD $drain"
    print v(sp,gp) density gmw gmid
  end
end

* Find the constant-current thresholds at 1 uA/um, VDS 0.6 V
alterparam lsel=0.13u
alterparam vds=0.6
reset
dc vgn 0.2 1.0 0.005
let density = -i(vdn)*1e5
meas dc vtn_013_v when density=1
dc vsg 0.2 1.0 0.005
let density = -i(vsd)*1e5
meas dc vtp_013_v when density=1
alterparam lsel=0.5u
reset
dc vgn 0.2 1.0 0.005
let density = -i(vdn)*1e5
meas dc vtn_050_v when density=1
dc vsg 0.2 1.0 0.005
let density = -i(vsd)*1e5
meas dc vtp_050_v when density=1
.endc
.end
