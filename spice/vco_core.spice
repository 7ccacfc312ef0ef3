* vco_core
.subckt vco_core tankp tankn ct vb en band3 vcc vddd gnd

* Common-base pair
* Nx 16 halves the base resistance and the flicker corner of Nx 8, for phase noise at 105 C
Xqp tankp basep emitp gnd npn13G2 Nx=16
Xqn tankn basen emitn gnd npn13G2 Nx=16

* Base feed
* 1 kohm and 2 pF filter the replica noise at 80 MHz and keep the base an RF ground
Xrbp vb basep gnd rppd w=1u l=3.85u b=0
Xrbn vb basen gnd rppd w=1u l=3.85u b=0
Xcbp basep gnd cap_cmim w=36u l=36u
Xcbn basen gnd cap_cmim w=36u l=36u

* Colpitts divider, C1 0.74 pF, C2 0.67 pF
* The negative conductance cannot exceed w Cs / 2, with Cs the divider's series capacitance,
* so band3 adds a C1 and a C2 section in the low bands in place of eight bank units.
* Both sections switch together, so the emitter takes about a third of the tank's swing in all
* 16 bands, where switching C2 alone gave 0.51 and 0.36.
Xc1p tankp emitp cap_cmim w=22u l=22u
Xc1n tankn emitn cap_cmim w=22u l=22u
Xc2p emitp gnd cap_cmim w=21u l=21u
Xc2n emitn gnd cap_cmim w=21u l=21u

* Switched C1 section
* 240 um, because the open switch loads the top band, and 400 um lowered it by 3.8 %
Xc1bp tankp c1_switchp cap_cmim w=20.3u l=20.3u
Xc1bn tankn c1_switchn cap_cmim w=20.3u l=20.3u
* One switch each side, from the section's lower plate to the emitter
* Both gates sit on band3_gate, whose two halves swing in opposite phase, so the gate stays an
* RF ground and never rides the emitter's swing above vddd.
Xswc1p c1_switchp band3_gate emitp gnd sg13_lv_nmos w=240u l=0.13u ng=8 as=54.6p ad=45.6p ps=303.64u pd=243.04u
Xswc1n c1_switchn band3_gate emitn gnd sg13_lv_nmos w=240u l=0.13u ng=8 as=54.6p ad=45.6p ps=303.64u pd=243.04u
Xrc1tp band3_bar c1_switchp gnd rhigh w=0.5u l=73.5u b=0
Xrc1bp c1_switchp emitp gnd rhigh w=0.5u l=44.1u b=0
Xrc1tn band3_bar c1_switchn gnd rhigh w=0.5u l=73.5u b=0
Xrc1bn c1_switchn emitn gnd rhigh w=0.5u l=44.1u b=0

* Switched C2 section
Xc2bp emitp switchp cap_cmim w=27.2u l=27.2u
Xc2bn emitn switchn cap_cmim w=27.2u l=27.2u
* One switch across both sides, so each side sees half of its 6 ohm
Xswc2 switchp band3_gate switchn gnd sg13_lv_nmos w=320u l=0.13u ng=5 as=70.4p ad=70.4p ps=386.2u pd=386.2u
* Switch bias, 0.6 V open, 0.15 V closed
* We end the bottom legs on the emitters, so a closed switch's drains cannot swing below ground.
Xrc2tp band3_bar switchp gnd rhigh w=0.5u l=73.5u b=0
Xrc2bp switchp emitp gnd rhigh w=0.5u l=44.1u b=0
Xrc2tn band3_bar switchn gnd rhigh w=0.5u l=73.5u b=0
Xrc2bn switchn emitn gnd rhigh w=0.5u l=44.1u b=0

* Tail resistors
* 115 ohm, for a start-up loop gain of 1.24 in band 7 at vtune 0 at slow_hot on amplitude code 0
Xrep emitp tailp gnd rppd w=4u l=1.5u b=0
Xren emitn tailn gnd rppd w=4u l=1.5u b=0
Xswp tailp enable_gate gnd gnd sg13_lv_nmos w=48u l=0.13u ng=2 as=16.32p ad=9.12p ps=97.36u pd=48.76u
Xswn tailn enable_gate gnd gnd sg13_lv_nmos w=48u l=0.13u ng=2 as=16.32p ad=9.12p ps=97.36u pd=48.76u

* Emitter bleeds
* 50 kohm keeps 10 to 20 uA in each HBT while disabled, so self-heating cannot stall in the cold
Xbleedp emitp gnd gnd rppd w=0.5u l=96u b=0
Xbleedn emitn gnd gnd rppd w=0.5u l=96u b=0

* Band3 driver on vddd
Xband3n band3_bar band3 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xband3p band3_bar band3 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xband3gn band3_gate band3_bar gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xband3gp band3_gate band3_bar vddd vddd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* 1.5 pF holds the switch gates against the emitters' second harmonic, 40 mV over vddd with 0.9 pF
Xcband3 band3_gate gnd cap_cmim w=40u l=25u

* Enable driver on vddd
Xinv1n en_bar en gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinv1p en_bar en vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xinv2n enable_gate en_bar gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xinv2p enable_gate en_bar vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.76p ad=0.76p ps=5.52u pd=5.52u

* Center tap feed
* 64 ohm keeps the core pair's Vce at 1.5 V or less at fast_cold on amplitude code 0
Xrct vcc ct gnd rppd w=12u l=2.7u b=0
* Rdamp in series with Cct keeps the common mode lossy, so the halves cannot lock in phase
Xrdamp ct ct_decouple gnd rppd w=12u l=1.4u b=0
Xcct ct_decouple gnd cap_cmim w=50u l=50u

* Swing clamps
* A diode from vcc to each side conducts once the tank falls a Vbe below vcc, so the swing
* stops near Vbe - (vcc - ct) per side at every supply. A knee set at the collector alone
* follows vcc and leaves a 0.5 V spread between fast_cold and slow_hot. The clamps conduct
* at the troughs, where the tank's phase is least sensitive to noise.
Xclampp vcc vcc tankp gnd npn13G2 Nx=1
Xclampn vcc vcc tankn gnd npn13G2 Nx=1
.ends vco_core
