* Bench fixture around the vco top level
.param bit3={floor(band/8)} bit2={floor(band/4)-2*floor(band/8)}
.param bit1={floor(band/2)-2*floor(band/4)} bit0={band-2*floor(band/2)}
.param abit2={floor(amp/4)} abit1={floor(amp/2)-2*floor(amp/4)} abit0={amp-2*floor(amp/2)}

* Supplies, with an ammeter on the macro's vcc pin
Vvcc vcc 0 {vdd}
Vvddd vddd 0 {vddd}
Vmacro_vcc vcc vcc_macro 0

* Reference current from a PMOS mirror on vcc, so its compliance is real; 100 um keeps
* it in saturation down to about 0.2 V across it
Iref_sink mirror_gate 0 100u
Xmirror_in mirror_gate mirror_gate vcc vcc sg13_lv_pmos w=100u l=1u ng=10 as=19p ad=19p ps=126u pd=126u
Xmirror_out iref mirror_gate vcc vcc sg13_lv_pmos w=100u l=1u ng=10 as=19p ad=19p ps=126u pd=126u

* Static digital inputs at vddd levels through 1 kohm
Vband3 band3_drive 0 {vddd*bit3}
Vband2 band2_drive 0 {vddd*bit2}
Vband1 band1_drive 0 {vddd*bit1}
Vband0 band0_drive 0 {vddd*bit0}
Vamp2 amp2_drive 0 {vddd*abit2}
Vamp1 amp1_drive 0 {vddd*abit1}
Vamp0 amp0_drive 0 {vddd*abit0}
Rband3 band3_drive band3 1k
Rband2 band2_drive band2 1k
Rband1 band1_drive band1 1k
Rband0 band0_drive band0 1k
Ramp2 amp2_drive amp2 1k
Ramp1 amp1_drive amp1 1k
Ramp0 amp0_drive amp0 1k

* Enable through 1 kohm, high from the start or rising in 100 ps at ten
Ven en_drive 0 PWL(0 {vddd*en_start} {ten} {vddd*en_start} {ten+100p} {vddd})
Ren en_drive en 1k

* Tuning voltage from a loop-filter-like source
Vtune vtune_drive 0 {vtune}
Rtune vtune_drive vtune 1k

* Prescaler load
Cloadp outp 0 50f
Cloadn outn 0 50f
Rloadp outp 0 2k
Rloadn outn 0 2k

Xvco vcc_macro vddd 0 iref en band3 band2 band1 band0 amp2 amp1 amp0 vtune outp outn vco
