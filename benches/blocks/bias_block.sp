Viecol bias block, trim law, mid rail and buffer bias

.param bit0=0 bit1=0 bit2=0 vb_load=0 vmid_load=0

* Supplies
Vcc vcc 0 {vdd}
Vddd vddd 0 {vddd}

* Reference mirror on vcc
Iref_source pref 0 100u
Xmirror_in pref pref vcc vcc sg13_lv_pmos w=100u l=1u ng=10 as=19p ad=19p ps=126u pd=126u
Xmirror_out iref_mirror pref vcc vcc sg13_lv_pmos w=100u l=1u ng=10 as=19p ad=19p ps=126u pd=126u
Viref_sense iref_mirror iref 0

* Trim code through 1 kohm
Vamp0 amp0_drive 0 {vddd*bit0}
Vamp1 amp1_drive 0 {vddd*bit1}
Vamp2 amp2_drive 0 {vddd*bit2}
Ramp0 amp0_drive amp0 1k
Ramp1 amp1_drive amp1 1k
Ramp2 amp2_drive amp2 1k

* Core and mid-rail loads
Ivb_load vb 0 {vb_load}
Ivmid_load vmid 0 {vmid_load}

Xdut iref amp2 amp1 amp0 vb vbuf vmid vhigh vddd 0 vco_bias

.control
set num_threads=1
let trim_law = vector(8)
let code = 0
while code < 8
  let high_bit = floor(code/4)
  let middle_bit = floor((code - 4*high_bit)/2)
  let low_bit = code - 4*high_bit - 2*middle_bit
  alterparam bit0 = $&low_bit
  alterparam bit1 = $&middle_bit
  alterparam bit2 = $&high_bit
  reset
  op
  let vb_now = v(vb)
  let trim_voltage_now = v(xdut.emitter)
  let trim_law[code] = trim_voltage_now*100u/i(viref_sense)
  echo "vb_code$&code = $&vb_now"
  echo "trim_voltage_code$&code = $&trim_voltage_now"
  let code = code + 1
end

* Law and steps
* The law is iref x Rtrim with iref at its nominal 100 uA, so the bench mirror's own
* error is divided out of the steps and the offset.
let step = trim_law[1,7] - trim_law[0,6]
let step_error = abs(step - 0.025)/0.025*100
let step_error_pct = vecmax(step_error)
let smallest_step_mv = vecmin(step)*1000
let step_mean = mean(step)
let step_dnl = abs(step - step_mean)/step_mean*100
let step_dnl_pct = vecmax(step_dnl)
let offset_mv = trim_law[0]*1000
echo "step_error_pct = $&step_error_pct"
echo "step_dnl_pct = $&step_dnl_pct"
echo "smallest_step_mv = $&smallest_step_mv"
echo "offset_mv = $&offset_mv"

* Code 7 compliance
let iref_code7_ua = i(viref_sense)*1e6
let compliance_code7_mv = (v(vcc) - 0.25 - v(iref))*1000
echo "iref_code7_ua = $&iref_code7_ua"
echo "compliance_code7_mv = $&compliance_code7_mv"
set vb_free = $&v(vb)
set trim_voltage_free = $&v(xdut.emitter)
alterparam vb_load = 15u
reset
op
let vb_shift_code7_mv = (v(vb) - $vb_free)*1000
let trim_voltage_shift_code7_mv = (v(xdut.emitter) - $trim_voltage_free)*1000
echo "vb_shift_code7_mv = $&vb_shift_code7_mv"
echo "trim_voltage_shift_code7_mv = $&trim_voltage_shift_code7_mv"

* Code 4 rails
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 1
alterparam vb_load = 0
reset
op
set vb_free = $&v(vb)
set trim_voltage_free = $&v(xdut.emitter)
set vmid_free = $&v(vmid)
let vmid_now = v(vmid)
let vbuf_now = v(vbuf)
echo "vmid = $&vmid_now"
let vhigh_now = v(vhigh)
echo "vhigh = $&vhigh_now"
echo "vbuf = $&vbuf_now"
alterparam vb_load = 15u
alterparam vmid_load = 1u
reset
op
let vb_shift_code4_mv = (v(vb) - $vb_free)*1000
let trim_voltage_shift_code4_mv = (v(xdut.emitter) - $trim_voltage_free)*1000
let vmid_shift_mv = (v(vmid) - $vmid_free)*1000
echo "vb_shift_code4_mv = $&vb_shift_code4_mv"
echo "trim_voltage_shift_code4_mv = $&trim_voltage_shift_code4_mv"
echo "vmid_shift_mv = $&vmid_shift_mv"
.endc
.end
