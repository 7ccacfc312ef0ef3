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

* Core base current and mid-rail loads
Ivb_load vb 0 {vb_load}
Ivmid_load vmid 0 {vmid_load}

Xdut iref amp2 amp1 amp0 vb vbuf vmid vddd 0 vco_bias

.control
set num_threads=1
let vlaw = vector(8)
let code = 0
while code < 8
  let b2 = floor(code/4)
  let b1 = floor((code - 4*b2)/2)
  let b0 = code - 4*b2 - 2*b1
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  reset
  op
  let vb_now = v(vb)
  let vtrim_now = v(xdut.emitter)
  let vlaw[code] = vtrim_now*100u/i(viref_sense)
  echo "vb_c$&code = $&vb_now"
  echo "vtrim_c$&code = $&vtrim_now"
  let code = code + 1
end

* Law and steps
* The law is iref x Rtrim with iref at its nominal 100 uA, so the bench mirror's own
* error is divided out of the steps and the offset.
let step = vlaw[1,7] - vlaw[0,6]
let step_error = abs(step - 0.025)/0.025*100
let step_error_pct = vecmax(step_error)
let step_min_mv = vecmin(step)*1000
let step_mean = mean(step)
let step_dnl = abs(step - step_mean)/step_mean*100
let step_dnl_pct = vecmax(step_dnl)
let offset_mv = vlaw[0]*1000
echo "step_error_pct = $&step_error_pct"
echo "step_dnl_pct = $&step_dnl_pct"
echo "step_min_mv = $&step_min_mv"
echo "offset_mv = $&offset_mv"

* Code 7, mirror compliance and the core base load
let iref_c7_ua = i(viref_sense)*1e6
let compliance_c7_mv = (v(vcc) - 0.25 - v(iref))*1000
echo "iref_c7_ua = $&iref_c7_ua"
echo "compliance_c7_mv = $&compliance_c7_mv"
set vb_free = $&v(vb)
set vtrim_free = $&v(xdut.emitter)
alterparam vb_load = 15u
reset
op
let vb_shift_c7_mv = (v(vb) - $vb_free)*1000
let vtrim_shift_c7_mv = (v(xdut.emitter) - $vtrim_free)*1000
echo "vb_shift_c7_mv = $&vb_shift_c7_mv"
echo "vtrim_shift_c7_mv = $&vtrim_shift_c7_mv"

* Code 4, rails and the core base load
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 1
alterparam vb_load = 0
reset
op
set vb_free = $&v(vb)
set vtrim_free = $&v(xdut.emitter)
set vmid_free = $&v(vmid)
let vmid_now = v(vmid)
let vbuf_now = v(vbuf)
echo "vmid = $&vmid_now"
echo "vbuf = $&vbuf_now"
alterparam vb_load = 15u
alterparam vmid_load = 1u
reset
op
let vb_shift_c4_mv = (v(vb) - $vb_free)*1000
let vtrim_shift_c4_mv = (v(xdut.emitter) - $vtrim_free)*1000
let vmid_shift_mv = (v(vmid) - $vmid_free)*1000
echo "vb_shift_c4_mv = $&vb_shift_c4_mv"
echo "vtrim_shift_c4_mv = $&vtrim_shift_c4_mv"
echo "vmid_shift_mv = $&vmid_shift_mv"
.endc
.end
