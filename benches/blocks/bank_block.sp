Viecol band bank alone, per-side capacitance, Q and device stress

Xbank tankp tankn band3 band2 band1 band0 vddd 0 vco_bank

.param c0=0 c1=0 c2=0 c3=0 tamp=0
Vtp tankp 0 dc 1.3 ac 1 sin(1.3 {tamp} 5g)
Vtn tankn 0 dc 1.3 ac 1 180 sin(1.3 {-tamp} 5g)

Vdd vddd 0 {vddd}
Vb0 b0s 0 {c0*vddd}
Vb1 b1s 0 {c1*vddd}
Vb2 b2s 0 {c2*vddd}
Vb3 b3s 0 {c3*vddd}
Rb0 b0s band0 1k
Rb1 b1s band1 1k
Rb2 b2s band2 1k
Rb3 b3s band3 1k

.control
set num_threads=1

* Small signal, per side, codes 0 1 2 4 7 8 15
foreach code 0 1 2 4 7 8 15
  let k = $code
  let b3 = floor(k/8)
  let b2 = floor((k - 8*b3)/4)
  let b1 = floor((k - 8*b3 - 4*b2)/2)
  let b0 = k - 8*b3 - 4*b2 - 2*b1
  set sb0 = $&b0
  set sb1 = $&b1
  set sb2 = $&b2
  set sb3 = $&b3
  alterparam c0=$sb0
  alterparam c1=$sb1
  alterparam c2=$sb2
  alterparam c3=$sb3
  reset
* 13 points, 0.1 GHz apart: index 0 is 4.4 GHz, index 6 is 5 GHz
  ac lin 13 4.4g 5.6g
  let yp = -i(vtp)/v(tankp)
  let yn = -i(vtn)/v(tankn)
  let cp = imag(yp)/(2*pi*frequency)*1e15
  let cn = imag(yn)/(2*pi*frequency)*1e15
  let qp = imag(yp)/real(yp)
  let cp5 = cp[6]
  let cn5 = cn[6]
  let qp5 = qp[6]
  let qp44 = qp[0]
  set c_{$code} = $&cp5
  set cn_{$code} = $&cn5
  set q_{$code} = $&qp5
  set q44_{$code} = $&qp44
  echo "c_code{$code}_ff = $&cp5"
  echo "cn_code{$code}_ff = $&cn5"
  echo "q_code{$code} = $&qp5"
end
echo "q44_code15 = $q44_15"

* Steps and binary weights (per side, tankp)
let c0f = $c_0
let lsb = ($c_15 - c0f)/15
let span = $c_15 - c0f
let s1 = $c_1 - c0f
let s2 = ($c_2 - c0f)/2
let s4 = ($c_4 - c0f)/4
let s8 = ($c_8 - c0f)/8
let s78 = $c_8 - $c_7
let e1 = abs(s1/lsb - 1)
let e2 = abs(s2/lsb - 1)
let e4 = abs(s4/lsb - 1)
let e8 = abs(s8/lsb - 1)
let ebin = e1
if e2 gt ebin
  let ebin = e2
end
if e4 gt ebin
  let ebin = e4
end
if e8 gt ebin
  let ebin = e8
end
let ebin = 100*ebin
let sided = abs($c_0 - $cn_0)
if abs($c_15 - $cn_15) gt sided
  let sided = abs($c_15 - $cn_15)
end
echo "lsb_ff = $&lsb"
echo "span_ff = $&span"
echo "step_b0_ff = $&s1"
echo "step_b1_ff = $&s2"
echo "step_b2_ff = $&s4"
echo "step_b3_ff = $&s8"
echo "step_7_8_ff = $&s78"
echo "binary_error_pct = $&ebin"
echo "side_mismatch_ff = $&sided"

* Stress: 0.8 V peak per side, antiphase, 5 GHz, at code 0 and code 15
alterparam tamp=0.8
foreach code 0 15
  if $code = 0
    alterparam c0=0
    alterparam c1=0
    alterparam c2=0
    alterparam c3=0
  else
    alterparam c0=1
    alterparam c1=1
    alterparam c2=1
    alterparam c3=1
  end
  reset
  tran 1p 3n
  let pk = 0
  let sw = 0
* Gate drivers: inverter 1 (band -> nb) and inverter 2 (nb -> gate), each on vddd and gnd
  foreach b 0 1 2 3
    let vin = v(band{$b})
    let vmd = v(xbank.nb{$b})
    let vgt = v(xbank.gate{$b})
    let vs = v(vddd)
    let a = vecmax(abs(vs))
    let a = vecmax(abs(vin-vmd)) gt a ? vecmax(abs(vin-vmd)) : a
    let a = vecmax(abs(vin-vs)) gt a ? vecmax(abs(vin-vs)) : a
    let a = vecmax(abs(vin)) gt a ? vecmax(abs(vin)) : a
    let a = vecmax(abs(vmd-vs)) gt a ? vecmax(abs(vmd-vs)) : a
    let a = vecmax(abs(vmd)) gt a ? vecmax(abs(vmd)) : a
    let a = vecmax(abs(vmd-vgt)) gt a ? vecmax(abs(vmd-vgt)) : a
    let a = vecmax(abs(vgt-vs)) gt a ? vecmax(abs(vgt-vs)) : a
    let a = vecmax(abs(vgt)) gt a ? vecmax(abs(vgt)) : a
    if a gt pk
      let pk = a
    end
  end
* Switches: drain, gate, and source and bulk on gnd
  foreach u 0p0 0n0
    let vd = v(xbank.xu{$u}.drain)
    let vg = v(xbank.gate0)
    let a = vecmax(abs(vd-vg)) gt vecmax(abs(vd)) ? vecmax(abs(vd-vg)) : vecmax(abs(vd))
    let a = vecmax(abs(vg)) gt a ? vecmax(abs(vg)) : a
    let pk = a gt pk ? a : pk
    let h = (vecmax(vd) - vecmin(vd))/2
    let sw = h gt sw ? h : sw
  end
  foreach u 1p0 1p1 1n0 1n1
    let vd = v(xbank.xu{$u}.drain)
    let vg = v(xbank.gate1)
    let a = vecmax(abs(vd-vg)) gt vecmax(abs(vd)) ? vecmax(abs(vd-vg)) : vecmax(abs(vd))
    let a = vecmax(abs(vg)) gt a ? vecmax(abs(vg)) : a
    let pk = a gt pk ? a : pk
    let h = (vecmax(vd) - vecmin(vd))/2
    let sw = h gt sw ? h : sw
  end
  foreach u 2p0 2p1 2p2 2p3 2n0 2n1 2n2 2n3
    let vd = v(xbank.xu{$u}.drain)
    let vg = v(xbank.gate2)
    let a = vecmax(abs(vd-vg)) gt vecmax(abs(vd)) ? vecmax(abs(vd-vg)) : vecmax(abs(vd))
    let a = vecmax(abs(vg)) gt a ? vecmax(abs(vg)) : a
    let pk = a gt pk ? a : pk
    let h = (vecmax(vd) - vecmin(vd))/2
    let sw = h gt sw ? h : sw
  end
  foreach u 3p0 3p1 3p2 3p3 3p4 3p5 3p6 3p7 3n0 3n1 3n2 3n3 3n4 3n5 3n6 3n7
    let vd = v(xbank.xu{$u}.drain)
    let vg = v(xbank.gate3)
    let a = vecmax(abs(vd-vg)) gt vecmax(abs(vd)) ? vecmax(abs(vd-vg)) : vecmax(abs(vd))
    let a = vecmax(abs(vg)) gt a ? vecmax(abs(vg)) : a
    let pk = a gt pk ? a : pk
    let h = (vecmax(vd) - vecmin(vd))/2
    let sw = h gt sw ? h : sw
  end
  echo "mos_peak_code{$code}_v = $&pk"
  echo "node_swing_code{$code}_v = $&sw"
  set pk_{$code} = $&pk
  set sw_{$code} = $&sw
* Large-signal capacitance of the tankp side: the cosine part of its current at 5 GHz
* over the last 10 periods (1 to 3 ns), on a 1 ps grid
  linearize v(tankp) i(vtp)
  let ip = -i(vtp)
  let cw = cos(2*pi*5e9*time)
  let prod = ip*cw
  let b1 = 2*mean(prod[1000,2999])
  let cls = b1/(2*pi*5e9*0.8)*1e15
  echo "c_ls_code{$code}_ff = $&cls"
end
let pk = $pk_0 gt $pk_15 ? $pk_0 : $pk_15
let sw = $sw_0 gt $sw_15 ? $sw_0 : $sw_15
echo "mos_peak_v = $&pk"
echo "node_swing_v = $&sw"
.endc
.end
