* vco_bank

* One unit, one side
.subckt vco_bank_unit tank gate gate_bar gnd
* 53 fF, about 40 fF on minus off; Cs/(Cs + Cdrain) puts three quarters of the tank swing on the drain
Xcs tank drain cap_cmim w=5.95u l=5.95u
* 27 um for about 24 ohm on, a unit Q near 30 at 4.4 GHz; its drain capacitance is the shunt arm
Xsw drain gate gnd gnd sg13_lv_nmos w=27u l=0.13u ng=8 as=6.14p ad=5.13p ps=37.39u pd=30.04u
* The drain is biased from the unit's own inverted gate through two 200 kohm legs, so an off
* drain sits at vddd/2 and an on drain draws no bias current. A bias to a shared vmid would
* pull that node to ground through every closed switch.
Xrtop gate_bar drain gnd rhigh w=0.5u l=73.5u b=0
Xrbottom drain gnd gnd rhigh w=0.5u l=73.5u b=0
Xwdrain drain gnd cparasitic c=0.5f
.ends vco_bank_unit

.subckt vco_bank tankp tankn band3 band2 band1 band0 vddd gnd

* Input inverters
Xi0n nb0 band0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xi0p nb0 band0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xi1n nb1 band1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xi1p nb1 band1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xi2n nb2 band2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xi2p nb2 band2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xi3n nb3 band3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xi3p nb3 band3 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Gate drivers, sized to the bit's switch gate
Xd0n gate0 nb0 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd0p gate0 nb0 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xd1n gate1 nb1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd1p gate1 nb1 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xd2n gate2 nb2 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
Xd2p gate2 nb2 vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xd3n gate3 nb3 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xd3p gate3 nb3 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* Units, tankp side
Xu0p0 tankp gate0 nb0 gnd vco_bank_unit
Xu1p0 tankp gate1 nb1 gnd vco_bank_unit
Xu1p1 tankp gate1 nb1 gnd vco_bank_unit
Xu2p0 tankp gate2 nb2 gnd vco_bank_unit
Xu2p1 tankp gate2 nb2 gnd vco_bank_unit
Xu2p2 tankp gate2 nb2 gnd vco_bank_unit
Xu2p3 tankp gate2 nb2 gnd vco_bank_unit
Xu3p0 tankp gate3 nb3 gnd vco_bank_unit
Xu3p1 tankp gate3 nb3 gnd vco_bank_unit
Xu3p2 tankp gate3 nb3 gnd vco_bank_unit
Xu3p3 tankp gate3 nb3 gnd vco_bank_unit
Xu3p4 tankp gate3 nb3 gnd vco_bank_unit
Xu3p5 tankp gate3 nb3 gnd vco_bank_unit
Xu3p6 tankp gate3 nb3 gnd vco_bank_unit
Xu3p7 tankp gate3 nb3 gnd vco_bank_unit

* Units, tankn side
Xu0n0 tankn gate0 nb0 gnd vco_bank_unit
Xu1n0 tankn gate1 nb1 gnd vco_bank_unit
Xu1n1 tankn gate1 nb1 gnd vco_bank_unit
Xu2n0 tankn gate2 nb2 gnd vco_bank_unit
Xu2n1 tankn gate2 nb2 gnd vco_bank_unit
Xu2n2 tankn gate2 nb2 gnd vco_bank_unit
Xu2n3 tankn gate2 nb2 gnd vco_bank_unit
Xu3n0 tankn gate3 nb3 gnd vco_bank_unit
Xu3n1 tankn gate3 nb3 gnd vco_bank_unit
Xu3n2 tankn gate3 nb3 gnd vco_bank_unit
Xu3n3 tankn gate3 nb3 gnd vco_bank_unit
Xu3n4 tankn gate3 nb3 gnd vco_bank_unit
Xu3n5 tankn gate3 nb3 gnd vco_bank_unit
Xu3n6 tankn gate3 nb3 gnd vco_bank_unit
Xu3n7 tankn gate3 nb3 gnd vco_bank_unit

* Wire loads
Xwnb0 nb0 gnd cparasitic c=1f
Xwgate0 gate0 gnd cparasitic c=2f
Xwnb1 nb1 gnd cparasitic c=2f
Xwgate1 gate1 gnd cparasitic c=4f
Xwnb2 nb2 gnd cparasitic c=3f
Xwgate2 gate2 gnd cparasitic c=8f
Xwnb3 nb3 gnd cparasitic c=4f
Xwgate3 gate3 gnd cparasitic c=16f
Xwtankp tankp gnd cparasitic c=6f
Xwtankn tankn gnd cparasitic c=6f
.ends vco_bank
