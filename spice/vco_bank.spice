* vco_bank

* One unit, both sides
.subckt vco_bank_unit tankp tankn gate gate_bar lift gnd
* 52 fF each, about 41 fF on minus off per side
* 5.85 um keeps the step under the varactor's range at slow_cold, with margin for the Nx 16 pair
Xcp tankp drainp cap_cmim w=5.85u l=5.85u
Xcn tankn drainn cap_cmim w=5.85u l=5.85u
* One switch across both sides, 48 ohm, so each side sees 24 ohm and half the drain
* capacitance that a switch to ground of equal Q would add
Xsw drainp gate drainn gnd sg13_lv_nmos w=13.5u l=0.13u ng=5 as=2.97p ad=2.97p ps=18.4u pd=18.4u
* Drain bias, 0.55 V open, 0.1 V closed
* The lift rail keeps a closed switch's drains from dipping below ground against its 1.26 V
* gate. We do not bias from a shared mid-rail, which every closed switch would pull down.
Xrtopp gate_bar drainp gnd rhigh w=0.5u l=73.5u b=0
Xrbottomp drainp lift gnd rhigh w=0.5u l=44.1u b=0
Xrtopn gate_bar drainn gnd rhigh w=0.5u l=73.5u b=0
Xrbottomn drainn lift gnd rhigh w=0.5u l=44.1u b=0
.ends vco_bank_unit

* The band's top bit switches the core's divider section, so the bank holds bits 0 to 2
.subckt vco_bank tankp tankn band2 band1 band0 vddd gnd

* Input inverters
Xi0n nb0 band0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xi0p nb0 band0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xi1n nb1 band1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xi1p nb1 band1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xi2n nb2 band2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xi2p nb2 band2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Gate drivers
Xd0n gate0 nb0 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd0p gate0 nb0 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xd1n gate1 nb1 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
Xd1p gate1 nb1 vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xd2n gate2 nb2 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xd2p gate2 nb2 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* Lift rail
* 25 kohm over 3.85 kohm from vddd gives 0.16 V, stiff against the 14 bottom legs
Xrlifttop vddd lift gnd rhigh w=0.5u l=9.19u b=0
Xrliftbottom lift gnd gnd rhigh w=0.5u l=1.415u b=0
Xclift lift gnd cap_cmim w=20u l=20u

* Units
Xu0_0 tankp tankn gate0 nb0 lift gnd vco_bank_unit
Xu1_0 tankp tankn gate1 nb1 lift gnd vco_bank_unit
Xu1_1 tankp tankn gate1 nb1 lift gnd vco_bank_unit
Xu2_0 tankp tankn gate2 nb2 lift gnd vco_bank_unit
Xu2_1 tankp tankn gate2 nb2 lift gnd vco_bank_unit
Xu2_2 tankp tankn gate2 nb2 lift gnd vco_bank_unit
Xu2_3 tankp tankn gate2 nb2 lift gnd vco_bank_unit

.ends vco_bank
