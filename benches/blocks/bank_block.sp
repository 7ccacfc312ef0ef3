Viecol band bank alone, per-side capacitance and Q per code, binary error and device stress

Xbank tankp tankn band2 band1 band0 vddd 0 vco_bank

* Tank DC reference
.param code=0 amplitude=0
.param bit2={floor(code/4)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
Vtankp tankp 0 dc 1.3 ac 1 sin(1.3 {amplitude} 5g)
Vtankn tankn 0 dc 1.3 ac 1 180 sin(1.3 {-amplitude} 5g)

Vsupply vddd 0 {vddd}
Vband2 band2_drive 0 {bit2*vddd}
Vband1 band1_drive 0 {bit1*vddd}
Vband0 band0_drive 0 {bit0*vddd}
Rband2 band2_drive band2 1k
Rband1 band1_drive band1 1k
Rband0 band0_drive band0 1k

.control
set num_threads=1

* Small signal, every code
foreach code 0 1 2 3 4 5 6 7
  alterparam code=$code
  reset
* Index 1 is 5 GHz
  ac lin 3 4.9g 5.1g
  let admittance_p = -i(vtankp)/v(tankp)
  let admittance_n = -i(vtankn)/v(tankn)
  let capacitance_p = imag(admittance_p)/(2*pi*frequency)*1e15
  let capacitance_n = imag(admittance_n)/(2*pi*frequency)*1e15
  let quality_p = imag(admittance_p)/real(admittance_p)
  let quality_n = imag(admittance_n)/real(admittance_n)
  let side_p = capacitance_p[1]
  let side_n = capacitance_n[1]
  let q_p = quality_p[1]
  let q_n = quality_n[1]
  set c_p_{$code} = $&side_p
  set c_n_{$code} = $&side_n
  echo "c_p_code{$code}_ff = $&side_p"
  echo "c_n_code{$code}_ff = $&side_n"
  echo "q_p_code{$code} = $&q_p"
  echo "q_n_code{$code} = $&q_n"
end

* Step error, tankp side
let span = $c_p_7 - $c_p_0
let average_step = span/7
let step_bit0 = $c_p_1 - $c_p_0
let step_bit1 = ($c_p_2 - $c_p_0)/2
let step_bit2 = ($c_p_4 - $c_p_0)/4
let step_3_4 = $c_p_4 - $c_p_3
let binary_error = abs(step_bit0/average_step - 1)
let error = abs(step_bit1/average_step - 1)
let binary_error = error gt binary_error ? error : binary_error
let error = abs(step_bit2/average_step - 1)
let binary_error = error gt binary_error ? error : binary_error
let binary_error = 100*binary_error
let side_difference = abs($c_p_0 - $c_n_0)
let difference = abs($c_p_7 - $c_n_7)
let side_difference = difference gt side_difference ? difference : side_difference
echo "span_ff = $&span"
echo "lsb_ff = $&average_step"
echo "step_bit0_ff = $&step_bit0"
echo "step_bit1_ff = $&step_bit1"
echo "step_bit2_ff = $&step_bit2"
echo "step_3_4_ff = $&step_3_4"
echo "binary_error_pct = $&binary_error"
echo "side_difference_ff = $&side_difference"

* Large signal, codes 0 and 7
alterparam amplitude=0.8
foreach code 0 7
  alterparam code=$code
  reset
  tran 1p 3n
  let peak = 0
  let swing = 0
  let supply = v(vddd)
* We probe the drains by their schematic names, which signoff maps onto the extracted nets.
  let drainp_0_0 = v(xbank.xu0_0.drainp)
  let drainn_0_0 = v(xbank.xu0_0.drainn)
  let drainp_1_0 = v(xbank.xu1_0.drainp)
  let drainn_1_0 = v(xbank.xu1_0.drainn)
  let drainp_1_1 = v(xbank.xu1_1.drainp)
  let drainn_1_1 = v(xbank.xu1_1.drainn)
  let drainp_2_0 = v(xbank.xu2_0.drainp)
  let drainn_2_0 = v(xbank.xu2_0.drainn)
  let drainp_2_1 = v(xbank.xu2_1.drainp)
  let drainn_2_1 = v(xbank.xu2_1.drainn)
  let drainp_2_2 = v(xbank.xu2_2.drainp)
  let drainn_2_2 = v(xbank.xu2_2.drainn)
  let drainp_2_3 = v(xbank.xu2_3.drainp)
  let drainn_2_3 = v(xbank.xu2_3.drainn)

* Bit drivers
  foreach bit 0 1 2
    let input = v(band{$bit})
    let middle = v(xbank.nb{$bit})
    let gate = v(xbank.gate{$bit})
    let across = vecmax(abs(supply))
    let peak = across gt peak ? across : peak
    let across = vecmax(abs(input))
    let peak = across gt peak ? across : peak
    let across = vecmax(abs(input - middle))
    let peak = across gt peak ? across : peak
    let across = vecmax(abs(input - supply))
    let peak = across gt peak ? across : peak
    let across = vecmax(abs(middle))
    let peak = across gt peak ? across : peak
    let across = vecmax(abs(middle - supply))
    let peak = across gt peak ? across : peak
    let across = vecmax(abs(middle - gate))
    let peak = across gt peak ? across : peak
    let across = vecmax(abs(gate))
    let peak = across gt peak ? across : peak
    let across = vecmax(abs(gate - supply))
    let peak = across gt peak ? across : peak

* Switch terminals
    let copies = 2^$bit
    foreach copy 0 1 2 3
      if $copy lt copies
        let drainp = drainp_{$bit}_{$copy}
        let drainn = drainn_{$bit}_{$copy}
        let across = vecmax(abs(drainp - drainn))
        let peak = across gt peak ? across : peak
        let across = vecmax(abs(drainp - gate))
        let peak = across gt peak ? across : peak
        let across = vecmax(abs(drainn - gate))
        let peak = across gt peak ? across : peak
        let across = vecmax(abs(drainp))
        let peak = across gt peak ? across : peak
        let across = vecmax(abs(drainn))
        let peak = across gt peak ? across : peak
        let half_swing = (vecmax(drainp) - vecmin(drainp))/2
        let swing = half_swing gt swing ? half_swing : swing
        let half_swing = (vecmax(drainn) - vecmin(drainn))/2
        let swing = half_swing gt swing ? half_swing : swing
      end
    end
  end
  echo "mos_peak_code{$code}_v = $&peak"
  echo "drain_swing_code{$code}_v = $&swing"
  set peak_{$code} = $&peak
  set swing_{$code} = $&swing

* Large-signal capacitance, tankp side
  linearize v(tankp) i(vtankp)
  let current = -i(vtankp)
  let product = current*cos(2*pi*5e9*time)
  let fundamental = 2*mean(product[1000,2999])
  let large_signal_c = fundamental/(2*pi*5e9*0.8)*1e15
  echo "large_signal_c_code{$code}_ff = $&large_signal_c"
end
let peak = $peak_0 gt $peak_7 ? $peak_0 : $peak_7
let swing = $swing_0 gt $swing_7 ? $swing_0 : $swing_7
echo "mos_peak_v = $&peak"
echo "drain_swing_v = $&swing"
.endc
.end
