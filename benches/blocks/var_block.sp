Viecol varactor alone, capacitance over vtune, Q and device stress

Xvar tankp tankn vtune vmid 0 vco_var

.param vt=0.6 tamp=0
Vtp tankp 0 dc 1.3 ac 1 sin(1.3 {tamp} 5g)
Vtn tankn 0 dc 1.3 ac 1 180 sin(1.3 {-tamp} 5g)
Vtune vts 0 {vt}
Rtune vts vtune 10k
Vmid vmid 0 {vddd/2}

.control
set num_threads=1

* Small signal, per side, over vtune
* tags are tenths of a volt
foreach v 0 3 6 9 12
  let vv = $v/10
  set sv = $&vv
  alterparam vt=$sv
  reset
* three points, 4.9 to 5.1 GHz: index 1 is 5 GHz
  ac lin 3 4.9g 5.1g
  let yp = -i(vtp)/v(tankp)
  let yn = -i(vtn)/v(tankn)
  let cp = imag(yp)/(2*pi*frequency)*1e15
  let cn = imag(yn)/(2*pi*frequency)*1e15
  let qp = imag(yp)/real(yp)
  let cp5 = cp[1]
  let cn5 = cn[1]
  let qp5 = qp[1]
  set c_{$v} = $&cp5
  set cn_{$v} = $&cn5
  set q_{$v} = $&qp5
end
echo "c_vt0_ff = $c_0"
echo "c_vt0p3_ff = $c_3"
echo "c_vt0p6_ff = $c_6"
echo "c_vt0p9_ff = $c_9"
echo "c_vt1p2_ff = $c_12"
echo "q_vt0 = $q_0"
echo "q_vt0p3 = $q_3"
echo "q_vt0p6 = $q_6"
echo "q_vt0p9 = $q_9"
echo "q_vt1p2 = $q_12"
let dvar = $c_0 - $c_12
echo "dvar_ff = $&dvar"
* Smallest Q over the five points, and the smallest step (positive: C falls as vtune rises)
let q = $q_0
let q = $q_3 lt q ? $q_3 : q
let q = $q_6 lt q ? $q_6 : q
let q = $q_9 lt q ? $q_9 : q
let q = $q_12 lt q ? $q_12 : q
echo "q_min = $&q"
let st = $c_0 - $c_3
let st = ($c_3 - $c_6) lt st ? ($c_3 - $c_6) : st
let st = ($c_6 - $c_9) lt st ? ($c_6 - $c_9) : st
let st = ($c_9 - $c_12) lt st ? ($c_9 - $c_12) : st
echo "min_step_ff = $&st"
let sided = abs($c_0 - $cn_0)
let sided = abs($c_12 - $cn_12) gt sided ? abs($c_12 - $cn_12) : sided
echo "side_mismatch_ff = $&sided"

* Stress: 0.8 V peak per side, antiphase, 5 GHz, at vtune 0 and 1.2 V (the extremes), and
* at 0.3, 0.6 and 0.9 V for the large-signal capacitance along the tuning curve
alterparam tamp=0.8
foreach v 0 3 6 9 12
  let vv = $v/10
  set sv = $&vv
  alterparam vt=$sv
  reset
  tran 2p 3n
  let vt = v(vtune)
  let pk = vecmax(abs(vt))
  let sw = 0
  foreach s p n
    let vg = v(xvar.x{$s}.gate)
    let a = vecmax(abs(vg-vt))
    let pk = a gt pk ? a : pk
    let a = vecmax(abs(vg))
    let pk = a gt pk ? a : pk
    let h = (vecmax(vg) - vecmin(vg))/2
    let sw = h gt sw ? h : sw
  end
  set pk_{$v} = $&pk
  set sw_{$v} = $&sw
* Large-signal capacitance of the tankp side: the cosine part of its current at 5 GHz
* over the last 10 periods (1 to 3 ns), on a 2 ps grid
  linearize v(tankp) i(vtp)
  let ip = -i(vtp)
  let cw = cos(2*pi*5e9*time)
  let prod = ip*cw
  let b1 = 2*mean(prod[500,1499])
  let cls = b1/(2*pi*5e9*0.8)*1e15
  set cls_{$v} = $&cls
end
echo "c_ls_vt0_ff = $cls_0"
echo "c_ls_vt0p3_ff = $cls_3"
echo "c_ls_vt0p6_ff = $cls_6"
echo "c_ls_vt0p9_ff = $cls_9"
echo "c_ls_vt1p2_ff = $cls_12"
let dls = $cls_0 - $cls_12
echo "dvar_ls_ff = $&dls"
echo "mos_peak_vt0_v = $pk_0"
echo "mos_peak_vt1p2_v = $pk_12"
echo "node_swing_vt0_v = $sw_0"
echo "node_swing_vt1p2_v = $sw_12"
let pk = $pk_0 gt $pk_12 ? $pk_0 : $pk_12
let pk = $pk_3 gt pk ? $pk_3 : pk
let pk = $pk_6 gt pk ? $pk_6 : pk
let pk = $pk_9 gt pk ? $pk_9 : pk
let sw = $sw_0 gt $sw_12 ? $sw_0 : $sw_12
let sw = $sw_3 gt sw ? $sw_3 : sw
let sw = $sw_6 gt sw ? $sw_6 : sw
let sw = $sw_9 gt sw ? $sw_9 : sw
echo "mos_peak_v = $&pk"
echo "node_swing_v = $&sw"
.endc
.end
