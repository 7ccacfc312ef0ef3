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

* Colpitts divider, C1 1.23 pF, C2 0.67 pF
* C1 is 28.5 um, so the top band keeps its frequency with the larger pair
* The negative conductance cannot exceed w Cs / 2, with Cs the divider's series capacitance,
* so band3 adds a C2 section in the low bands in place of eight bank units.
Xc1p tankp emitp cap_cmim w=28.5u l=28.5u
Xc1n tankn emitn cap_cmim w=28.5u l=28.5u
Xc2p emitp gnd cap_cmim w=21u l=21u
Xc2n emitn gnd cap_cmim w=21u l=21u

* Switched C2 section
Xc2bp emitp switchp cap_cmim w=29.5u l=29.5u
Xc2bn emitn switchn cap_cmim w=29.5u l=29.5u
* One switch across both sides, so each side sees half of its 6 ohm
Xswc2 switchp band3_gate switchn gnd sg13_lv_nmos w=320u l=0.13u ng=5 as=70.4p ad=70.4p ps=386.2u pd=386.2u
* Switch bias, 0.6 V open, 0.15 V closed
* We end the bottom legs on the emitters, so a closed switch's drains cannot swing below ground.
Xrc2tp band3_bar switchp gnd rhigh w=0.5u l=73.5u b=0
Xrc2bp switchp emitp gnd rhigh w=0.5u l=44.1u b=0
Xrc2tn band3_bar switchn gnd rhigh w=0.5u l=73.5u b=0
Xrc2bn switchn emitn gnd rhigh w=0.5u l=44.1u b=0

* Tail resistors
* 135 ohm with the 15 ohm switch loads the emitter with about 7 mS, against 30 mS of gm
Xrep emitp tailp gnd rppd w=4u l=2u b=0
Xren emitn tailn gnd rppd w=4u l=2u b=0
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

* Enable driver on vddd
Xinv1n en_bar en gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinv1p en_bar en vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xinv2n enable_gate en_bar gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xinv2p enable_gate en_bar vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.76p ad=0.76p ps=5.52u pd=5.52u

* Center tap feed
* 48 ohm places the knee near 0.7 V per side at 1.5 V and keeps ct above vb at 1.35 V and 105 C.
* It keeps the off bank switches under 1.3 V at fast_cold with the Nx 16 pair.
Xrct vcc ct gnd rppd w=12u l=2.15u b=0
* Rdamp in series with Cct keeps the common mode lossy, so the halves cannot lock in phase
Xrdamp ct ct_decouple gnd rppd w=12u l=1.4u b=0
Xcct ct_decouple gnd cap_cmim w=50u l=50u
.ends vco_core
