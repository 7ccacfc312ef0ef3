* vco_bias
.subckt vco_bias iref amp2 amp1 amp0 vb vbuf vmid vhigh vddd gnd

* Replica diode
* Nx 1 at 100 uA
Xreplica iref iref emitter gnd npn13G2 Nx=1
* 50 ohm link, under 1 mV of base-current drop
Xrlink iref vb gnd rppd w=4u l=0.5u b=0
* 3.8 pF on vb
Xcvb vb gnd cap_cmim w=50u l=50u
* 250 pF PMOS capacitor on vb, gate to ground
* The reference's noise reaches vb through the replica's 3 kohm, and the core's pushing turns
* it into FM. This capacitor puts the corner near 200 kHz, 13 dB down at 1 MHz. A PMOS gate
* leaks a quarter of what an NMOS gate of the same area does, 0.7 uA at 1 V, and the replica
* gives up that current.
Xcvbmos vb gnd vb vb sg13_lv_pmos w=2000u l=10u ng=40 as=390p ad=390p ps=2116u pd=2116u

* Amplitude trim, 2.57 k + 250 x code ohm
* Each 250 ohm rppd unit is lengthened by its share of the switch that shorts it, so the
* steps stay even at the resistor corners. The fixed segment is rsil, whose +3100 ppm/K
* gives the tail current a PTAT share, so gm holds at 105 C where the coil loses most.
* 185 um, for a start-up loop gain of 1.24 in band 7 at vtune 0 at slow_hot on code 0, the
* least of every band and tuning end there. A longer segment raises the clamped core's
* pushing, and 230 um for a loop gain of 1.3 took the phase noise at slow_cold past -106 dBc/Hz.
Xrfixed emitter trim_lsb gnd rsil w=0.5u l=185u b=0
Xrlsb trim_lsb trim_mid gnd rppd w=2u l=1.78u b=0
Xrmid1 trim_mid mid_unit gnd rppd w=2u l=1.72u b=0
Xrmid2 mid_unit trim_msb gnd rppd w=2u l=1.72u b=0
Xrmsb1 trim_msb msb_unit1 gnd rppd w=2u l=1.69u b=0
Xrmsb2 msb_unit1 msb_unit2 gnd rppd w=2u l=1.69u b=0
Xrmsb3 msb_unit2 msb_unit3 gnd rppd w=2u l=1.69u b=0
Xrmsb4 msb_unit3 gnd gnd rppd w=2u l=1.69u b=0

* Trim switches, 15 ohm each
Xswlsb trim_lsb gate_lsb trim_mid gnd sg13_lv_nmos w=40u l=0.13u ng=8 as=7.6p ad=7.6p ps=50.4u pd=50.4u
Xswmid trim_mid gate_mid trim_msb gnd sg13_lv_nmos w=40u l=0.13u ng=8 as=7.6p ad=7.6p ps=50.4u pd=50.4u
Xswmsb trim_msb gate_msb gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8 as=7.6p ad=7.6p ps=50.4u pd=50.4u

* Gate drivers on vddd
* A set bit opens its switch
Xinvlsbn gate_lsb amp0 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinvlsbp gate_lsb amp0 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xinvmidn gate_mid amp1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinvmidp gate_mid amp1 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xinvmsbn gate_msb amp2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinvmsbp gate_msb amp2 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Varactor gate ladder, vhigh at 0.7 and vmid at 0.5 of vddd
* rppd throughout, since rhigh's flicker noise at the gates was the largest FM term and its
* 5 % sheet spread moved vmid by 22 mV (sigma). 60 uA in 20 kohm.
Xrladdertop vddd vhigh gnd rppd w=1u l=23u b=0
Xrladdermid vhigh vmid gnd rppd w=1u l=15.3u b=0
Xrladderbot vmid gnd gnd rppd w=1u l=38.6u b=0

* 100 pF PMOS filters, gate to ground
* With the ladder's 4 to 5 kohm they put the corner near 350 kHz, 9 dB down at 1 MHz, where
* the gates' noise turns into FM through the tuning gain.
Xcvhighmos vhigh gnd vhigh vhigh sg13_lv_pmos w=800u l=10u ng=16 as=156p ad=156p ps=848u pd=848u
Xcvmidmos vmid gnd vmid vmid sg13_lv_pmos w=800u l=10u ng=16 as=156p ad=156p ps=848u pd=848u
Xcvmid vmid gnd cap_cmim w=30u l=30u

* Buffer bias
* The bottom leg is rhigh on purpose, because its negative tempco and its high wcs value
* offset the swing of vddd - Vbe over temperature and corner.
Xrbuftop vddd vbuf gnd rppd w=1u l=20.6u b=0
Xqbuf vbuf vbuf buf_emitter gnd npn13G2 Nx=1
Xrbufbot buf_emitter gnd gnd rhigh w=1u l=3.8u b=0
Xcvbuf vbuf gnd cap_cmim w=30u l=30u

* Wire loads
Xwire_vb vb gnd cparasitic c=8f
Xwire_emitter emitter gnd cparasitic c=2f
Xwire_trim_lsb trim_lsb gnd cparasitic c=1f
Xwire_trim_mid trim_mid gnd cparasitic c=1f
Xwire_trim_msb trim_msb gnd cparasitic c=1f
Xwire_mid_unit mid_unit gnd cparasitic c=0.5f
Xwire_msb_unit1 msb_unit1 gnd cparasitic c=0.5f
Xwire_msb_unit2 msb_unit2 gnd cparasitic c=0.5f
Xwire_msb_unit3 msb_unit3 gnd cparasitic c=0.5f
Xwire_gate_lsb gate_lsb gnd cparasitic c=2f
Xwire_gate_mid gate_mid gnd cparasitic c=2f
Xwire_gate_msb gate_msb gnd cparasitic c=2f
Xwire_amp0 amp0 gnd cparasitic c=3f
Xwire_amp1 amp1 gnd cparasitic c=3f
Xwire_amp2 amp2 gnd cparasitic c=3f
Xwire_vmid vmid gnd cparasitic c=10f
Xwire_vhigh vhigh gnd cparasitic c=10f
Xwire_vbuf vbuf gnd cparasitic c=8f
Xwire_buffer_emitter buf_emitter gnd cparasitic c=1f
Xwire_iref iref gnd cparasitic c=5f
.ends vco_bias
