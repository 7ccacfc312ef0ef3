* vco_core
.subckt vco_core tankp tankn ct vb en vcc vddd gnd

* Common-base pair
* Nx 8 keeps the class-C current peaks of about 8 mA below ikf
Xqp tankp basep emitp gnd npn13G2 Nx=8
Xqn tankn basen emitn gnd npn13G2 Nx=8

* Base feed
* 1 kohm and 2 pF filter the replica noise at 80 MHz and keep the base an RF ground
Xrbp vb basep gnd rppd w=1u l=3.85u b=0
Xrbn vb basen gnd rppd w=1u l=3.85u b=0
Xcbp basep gnd cap_cmim w=36u l=36u
Xcbn basen gnd cap_cmim w=36u l=36u

* Colpitts divider
* C1 0.7 pF and C2 1.3 pF give n = 0.35 for the Vce swing. The emitter's 1/gm shunts C2,
* so the negative conductance peaks at gm = w (C1 + C2), near 1.5 mA here, and its peak
* w C1 C2 / 2 (C1 + C2) grows only with the series capacitance. That takes the band's
* whole fixed-capacitance budget.
Xc1p tankp emitp cap_cmim w=21.4u l=21.4u
Xc1n tankn emitn cap_cmim w=21.4u l=21.4u
Xc2p emitp gnd cap_cmim w=29.2u l=29.2u
Xc2n emitn gnd cap_cmim w=29.2u l=29.2u

* Tail resistors
* 105 ohm plus the 15 ohm switch give 1.2 to 1.8 mA per side over trim codes 3 to 6
Xrep emitp tailp gnd rppd w=4u l=1.5u b=0
Xren emitn tailn gnd rppd w=4u l=1.5u b=0
Xswp tailp enable_gate gnd gnd sg13_lv_nmos w=48u l=0.13u ng=8 as=9.12p ad=9.12p ps=60.5u pd=60.5u
Xswn tailn enable_gate gnd gnd sg13_lv_nmos w=48u l=0.13u ng=8 as=9.12p ad=9.12p ps=60.5u pd=60.5u

* Emitter bleeds
* 50 kohm keeps 10 to 20 uA in each HBT while disabled, so self-heating cannot stall in the cold
Xbleedp emitp gnd gnd rppd w=0.5u l=96u b=0
Xbleedn emitn gnd gnd rppd w=0.5u l=96u b=0

* Enable driver on vddd
Xinv1n en_bar en gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinv1p en_bar en vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xinv2n enable_gate en_bar gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xinv2p enable_gate en_bar vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.76p ad=0.76p ps=5.52u pd=5.52u

* Center tap feed
* 150 ohm drops vcc by 0.4 to 0.5 V at the upper codes, which lowers every Vce and the voltage limit
Xrct vcc ct gnd rppd w=12u l=6.9u b=0
* Rdamp in series with Cct keeps the common mode lossy, so the halves cannot lock in phase
Xrdamp ct ct_decouple gnd rppd w=12u l=1.4u b=0
Xcct ct_decouple gnd cap_cmim w=50u l=50u

* Wire loads
Xwire_tankp tankp gnd cparasitic c=8f
Xwire_tankn tankn gnd cparasitic c=8f
Xwire_emitp emitp gnd cparasitic c=4f
Xwire_emitn emitn gnd cparasitic c=4f
Xwire_basep basep gnd cparasitic c=3f
Xwire_basen basen gnd cparasitic c=3f
Xwire_tailp tailp gnd cparasitic c=3f
Xwire_tailn tailn gnd cparasitic c=3f
Xwire_ct ct gnd cparasitic c=6f
Xwire_vb vb gnd cparasitic c=5f
Xwire_en_bar en_bar gnd cparasitic c=1f
Xwire_enable_gate enable_gate gnd cparasitic c=3f
.ends vco_core
