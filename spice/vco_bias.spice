* vco_bias
.subckt vco_bias iref amp2 amp1 amp0 vb vbuf vmid vddd gnd

* Replica diode
* Nx 1 at 100 uA matches the 125 uA per unit of the Nx 8 core pair at 1 mA
Xreplica iref iref emitter gnd npn13G2 Nx=1
* About 50 ohm, so the 15 uA of core base current drops less than 1 mV here
Xrlink iref vb gnd rppd w=4u l=0.5u b=0
* 50 um square, about 3.8 pF, filters the replica noise and holds vb against base-current steps
Xcvb vb gnd cap_cmim w=50u l=50u

* Amplitude trim
* The string reads 700 + 250 x code ohm with the switch resistance included. The steps are
* built from 250 ohm units, so the fixed end resistance scales alike in every step and the
* string stays even at the resistor corners. Each switched unit is lengthened by its share
* of the switch that shorts it, and the fixed segment gives the three switches back.
* The fixed segment is rsil, whose +3100 ppm/K gives the tail current a PTAT share, so
* gm holds at 105 C where the coil loses most
Xrfixed emitter trim_lsb gnd rsil w=0.5u l=180u b=0
Xrlsb trim_lsb trim_mid gnd rppd w=2u l=1.78u b=0
Xrmid1 trim_mid mid_unit gnd rppd w=2u l=1.72u b=0
Xrmid2 mid_unit trim_msb gnd rppd w=2u l=1.72u b=0
Xrmsb1 trim_msb msb_unit1 gnd rppd w=2u l=1.69u b=0
Xrmsb2 msb_unit1 msb_unit2 gnd rppd w=2u l=1.69u b=0
Xrmsb3 msb_unit2 msb_unit3 gnd rppd w=2u l=1.69u b=0
Xrmsb4 msb_unit3 gnd gnd rppd w=2u l=1.69u b=0

* Trim switches
* 40 um gives about 15 ohm, small against the 250 ohm step, so its corner spread stays inside 5 %
Xswlsb trim_lsb gate_lsb trim_mid gnd sg13_lv_nmos w=40u l=0.13u ng=8 as=7.6p ad=7.6p ps=50.4u pd=50.4u
Xswmid trim_mid gate_mid trim_msb gnd sg13_lv_nmos w=40u l=0.13u ng=8 as=7.6p ad=7.6p ps=50.4u pd=50.4u
Xswmsb trim_msb gate_msb gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8 as=7.6p ad=7.6p ps=50.4u pd=50.4u

* Gate drivers on vddd
* A set bit opens its switch, so one inverter per bit gives the polarity and full gate drive
Xinvlsbn gate_lsb amp0 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinvlsbp gate_lsb amp0 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xinvmidn gate_mid amp1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinvmidp gate_mid amp1 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xinvmsbn gate_msb amp2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinvmsbp gate_msb amp2 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Mid-rail divider
* Two 10 kohm rhigh legs draw 60 uA, so the varactors' gate leakage of a few uA at full
* swing moves vmid by only 20 mV
Xrmidtop vddd vmid gnd rhigh w=0.5u l=3.37u b=0
Xrmidbot vmid gnd gnd rhigh w=0.5u l=3.37u b=0
Xcvmid vmid gnd cap_cmim w=30u l=30u

* Buffer bias
* vbuf is a diode Vbe plus a share of vddd - Vbe, so the follower current tracks Vbe.
* The bottom leg is rhigh on purpose, because its negative tempco and its high wcs value
* offset the swing of vddd - Vbe over temperature and corner.
Xrbuftop vddd vbuf gnd rppd w=1u l=20.6u b=0
Xqbuf vbuf vbuf buf_emitter gnd npn13G2 Nx=1
Xrbufbot buf_emitter gnd gnd rhigh w=1u l=3.8u b=0
Xcvbuf vbuf gnd cap_cmim w=30u l=30u

* Wire loads
* vb, vmid and vbuf run across the macro to the core, bank, varactor and buffer
Xwvb vb gnd cparasitic c=8f
Xwemitter emitter gnd cparasitic c=2f
Xwtlsb trim_lsb gnd cparasitic c=1f
Xwtmid trim_mid gnd cparasitic c=1f
Xwtmsb trim_msb gnd cparasitic c=1f
Xwmidunit mid_unit gnd cparasitic c=0.5f
Xwmsbunit1 msb_unit1 gnd cparasitic c=0.5f
Xwmsbunit2 msb_unit2 gnd cparasitic c=0.5f
Xwmsbunit3 msb_unit3 gnd cparasitic c=0.5f
Xwglsb gate_lsb gnd cparasitic c=2f
Xwgmid gate_mid gnd cparasitic c=2f
Xwgmsb gate_msb gnd cparasitic c=2f
Xwamp0 amp0 gnd cparasitic c=3f
Xwamp1 amp1 gnd cparasitic c=3f
Xwamp2 amp2 gnd cparasitic c=3f
Xwvmid vmid gnd cparasitic c=10f
Xwvbuf vbuf gnd cparasitic c=8f
Xwbufe buf_emitter gnd cparasitic c=1f
Xwiref iref gnd cparasitic c=5f
.ends vco_bias
