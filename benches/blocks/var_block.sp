Viecol varactor alone, capacitance over vtune, Q and device stress

Xvar tankp tankn vtune vmid vhigh 0 vco_var

.param tune_voltage=0.6 tank_peak=0
Vtp tankp 0 dc 1.3 ac 1 sin(1.3 {tank_peak} 5g)
Vtn tankn 0 dc 1.3 ac 1 180 sin(1.3 {-tank_peak} 5g)
Vtune vts 0 {tune_voltage}
Rtune vts vtune 10k
Vmid vmid 0 {vddd/2}
Vhigh vhigh 0 {0.7*vddd}

.control
set num_threads=1

* Small signal over vtune
* Tags in tenths of a volt
foreach tenths 0 3 6 9 12
  let volts = $tenths/10
  set volts_text = $&volts
  alterparam tune_voltage=$volts_text
  reset
* Index 1 is 5 GHz
  ac lin 3 4.9g 5.1g
  let admittance_p = -i(vtp)/v(tankp)
  let admittance_n = -i(vtn)/v(tankn)
  let capacitance_p = imag(admittance_p)/(2*pi*frequency)*1e15
  let capacitance_n = imag(admittance_n)/(2*pi*frequency)*1e15
  let quality_p = imag(admittance_p)/real(admittance_p)
  let capacitance_p_5g = capacitance_p[1]
  let capacitance_n_5g = capacitance_n[1]
  let quality_p_5g = quality_p[1]
  set capacitance_{$tenths} = $&capacitance_p_5g
  set capacitance_n_{$tenths} = $&capacitance_n_5g
  set quality_{$tenths} = $&quality_p_5g
end
echo "capacitance_vtune0_ff = $capacitance_0"
echo "capacitance_vtune0p3_ff = $capacitance_3"
echo "capacitance_vtune0p6_ff = $capacitance_6"
echo "capacitance_vtune0p9_ff = $capacitance_9"
echo "capacitance_vtune1p2_ff = $capacitance_12"
echo "q_vtune0 = $quality_0"
echo "q_vtune0p3 = $quality_3"
echo "q_vtune0p6 = $quality_6"
echo "q_vtune0p9 = $quality_9"
echo "q_vtune1p2 = $quality_12"
let tuning_range = $capacitance_0 - $capacitance_12
echo "tuning_range_ff = $&tuning_range"
* Least Q and least step
let quality = $quality_0
let quality = $quality_3 lt quality ? $quality_3 : quality
let quality = $quality_6 lt quality ? $quality_6 : quality
let quality = $quality_9 lt quality ? $quality_9 : quality
let quality = $quality_12 lt quality ? $quality_12 : quality
echo "smallest_q = $&quality"
let step = $capacitance_0 - $capacitance_3
let step = ($capacitance_3 - $capacitance_6) lt step ? ($capacitance_3 - $capacitance_6) : step
let step = ($capacitance_6 - $capacitance_9) lt step ? ($capacitance_6 - $capacitance_9) : step
let step = ($capacitance_9 - $capacitance_12) lt step ? ($capacitance_9 - $capacitance_12) : step
echo "smallest_step_ff = $&step"
let side_mismatch = abs($capacitance_0 - $capacitance_n_0)
let side_mismatch = abs($capacitance_12 - $capacitance_n_12) gt side_mismatch ? abs($capacitance_12 - $capacitance_n_12) : side_mismatch
echo "side_mismatch_ff = $&side_mismatch"

* Large signal over vtune
alterparam tank_peak=0.8
foreach tenths 0 3 6 9 12
  let volts = $tenths/10
  set volts_text = $&volts
  alterparam tune_voltage=$volts_text
  reset
  tran 2p 3n
  let tune = v(vtune)
  let peak = vecmax(abs(tune))
  let swing = 0
  foreach gate_node xp.gate_low xp.gate_high xn.gate_low xn.gate_high
    let gate = v(xvar.{$gate_node})
    let across = vecmax(abs(gate-tune))
    let peak = across gt peak ? across : peak
    let across = vecmax(abs(gate))
    let peak = across gt peak ? across : peak
    let half_swing = (vecmax(gate) - vecmin(gate))/2
    let swing = half_swing gt swing ? half_swing : swing
  end
  set peak_{$tenths} = $&peak
  set swing_{$tenths} = $&swing
* Large-signal capacitance, tankp side
  linearize v(tankp) i(vtp)
  let current = -i(vtp)
  let cosine = cos(2*pi*5e9*time)
  let product = current*cosine
  let fundamental = 2*mean(product[500,1499])
  let large_signal_c = fundamental/(2*pi*5e9*0.8)*1e15
  set large_signal_c_{$tenths} = $&large_signal_c
end
echo "large_signal_capacitance_vtune0_ff = $large_signal_c_0"
echo "large_signal_capacitance_vtune0p3_ff = $large_signal_c_3"
echo "large_signal_capacitance_vtune0p6_ff = $large_signal_c_6"
echo "large_signal_capacitance_vtune0p9_ff = $large_signal_c_9"
echo "large_signal_capacitance_vtune1p2_ff = $large_signal_c_12"
let large_signal_range = $large_signal_c_0 - $large_signal_c_12
echo "large_signal_tuning_range_ff = $&large_signal_range"
echo "mos_peak_vtune0_v = $peak_0"
echo "mos_peak_vtune1p2_v = $peak_12"
echo "node_swing_vtune0_v = $swing_0"
echo "node_swing_vtune1p2_v = $swing_12"
let peak = $peak_0 gt $peak_12 ? $peak_0 : $peak_12
let peak = $peak_3 gt peak ? $peak_3 : peak
let peak = $peak_6 gt peak ? $peak_6 : peak
let peak = $peak_9 gt peak ? $peak_9 : peak
let swing = $swing_0 gt $swing_12 ? $swing_0 : $swing_12
let swing = $swing_3 gt swing ? $swing_3 : swing
let swing = $swing_6 gt swing ? $swing_6 : swing
let swing = $swing_9 gt swing ? $swing_9 : swing
echo "mos_peak_v = $&peak"
echo "node_swing_v = $&swing"
.endc
.end
