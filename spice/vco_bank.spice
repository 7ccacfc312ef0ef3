* vco_bank
* 4-bit binary switched-capacitor band bank, one side per unit: 1, 2, 4 and 8 units
* per side for band0..band3. A band bit of 1 closes the switches: more capacitance,
* lower frequency.

* One unit, one side. Off: the tank sees Cs in series with the drain node's own
* capacitance (about 17 fF: switch junction and overlap, bias resistor, wire), 12.8 fF;
* on: Cs through about 24 ohm, 48.9 fF. No extra divider cap is needed.
.subckt vco_bank_unit tank gate vmid gnd
* Cs 5.66 um square, 49 fF: on minus off is 36 fF per unit. Cs/(Cs + Cd) is 0.74,
* so 0.8 V peak on the tank puts 0.59 V peak on the drain, around vmid
Xcs tank drain cap_cmim w=5.66u l=5.66u
* Switch 27 um, 8 fingers of 3.375 um at l = 0.13 um: about 24 ohm on (680 ohm um at 1.2 V),
* Q 31 at 4.4 GHz; its drain capacitance is the whole shunt arm of the divider
Xsw drain gate gnd gnd sg13_lv_nmos w=27u l=0.13u ng=8 as=6.14p ad=5.13p ps=37.39u pd=30.04u
* Drain bias 106 kohm (rhigh 0.5 um by 2 x 16 um, one bend): holds the off drain at vmid,
* and loads the off unit to a Q of about 70 at 5 GHz
Xrb drain vmid gnd rhigh w=0.5u l=16u b=1
* Wire load of the drain node
Xwd drain gnd cparasitic c=0.3f
.ends vco_bank_unit

.subckt vco_bank tankp tankn band3 band2 band1 band0 vmid vddd gnd

* Gate drivers on vddd, two inverters a bit (non-inverting). The first is small and is the
* only load on the band input; the second drives the switch gates of both sides, whose
* antiphase drain couplings cancel on the shared gate net. Its size follows the bit
* (gate load 54 um of switch per unit pair), so every bit settles in a few ns.
Xi0n nb0 band0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xi0p nb0 band0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xi1n nb1 band1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xi1p nb1 band1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xi2n nb2 band2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xi2p nb2 band2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xi3n nb3 band3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xi3p nb3 band3 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Second stage: 1 um / 2 um for bits 0 and 1 (54 and 108 um of gate), 2 / 4 um for bit 2
* (216 um), 4 / 8 um for bit 3 (432 um)
Xd0n gate0 nb0 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd0p gate0 nb0 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xd1n gate1 nb1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd1p gate1 nb1 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xd2n gate2 nb2 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
Xd2p gate2 nb2 vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xd3n gate3 nb3 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xd3p gate3 nb3 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* Units, tankp side
Xu0p0 tankp gate0 vmid gnd vco_bank_unit
Xu1p0 tankp gate1 vmid gnd vco_bank_unit
Xu1p1 tankp gate1 vmid gnd vco_bank_unit
Xu2p0 tankp gate2 vmid gnd vco_bank_unit
Xu2p1 tankp gate2 vmid gnd vco_bank_unit
Xu2p2 tankp gate2 vmid gnd vco_bank_unit
Xu2p3 tankp gate2 vmid gnd vco_bank_unit
Xu3p0 tankp gate3 vmid gnd vco_bank_unit
Xu3p1 tankp gate3 vmid gnd vco_bank_unit
Xu3p2 tankp gate3 vmid gnd vco_bank_unit
Xu3p3 tankp gate3 vmid gnd vco_bank_unit
Xu3p4 tankp gate3 vmid gnd vco_bank_unit
Xu3p5 tankp gate3 vmid gnd vco_bank_unit
Xu3p6 tankp gate3 vmid gnd vco_bank_unit
Xu3p7 tankp gate3 vmid gnd vco_bank_unit

* Units, tankn side
Xu0n0 tankn gate0 vmid gnd vco_bank_unit
Xu1n0 tankn gate1 vmid gnd vco_bank_unit
Xu1n1 tankn gate1 vmid gnd vco_bank_unit
Xu2n0 tankn gate2 vmid gnd vco_bank_unit
Xu2n1 tankn gate2 vmid gnd vco_bank_unit
Xu2n2 tankn gate2 vmid gnd vco_bank_unit
Xu2n3 tankn gate2 vmid gnd vco_bank_unit
Xu3n0 tankn gate3 vmid gnd vco_bank_unit
Xu3n1 tankn gate3 vmid gnd vco_bank_unit
Xu3n2 tankn gate3 vmid gnd vco_bank_unit
Xu3n3 tankn gate3 vmid gnd vco_bank_unit
Xu3n4 tankn gate3 vmid gnd vco_bank_unit
Xu3n5 tankn gate3 vmid gnd vco_bank_unit
Xu3n6 tankn gate3 vmid gnd vco_bank_unit
Xu3n7 tankn gate3 vmid gnd vco_bank_unit

* Wire loads: tank bus along 15 units per side, gate nets
Xwtp tankp gnd cparasitic c=4f
Xwtn tankn gnd cparasitic c=4f
Xwg0 gate0 gnd cparasitic c=1f
Xwg1 gate1 gnd cparasitic c=1.5f
Xwg2 gate2 gnd cparasitic c=2.5f
Xwg3 gate3 gnd cparasitic c=4f
Xwb0 nb0 gnd cparasitic c=0.5f
Xwb1 nb1 gnd cparasitic c=0.5f
Xwb2 nb2 gnd cparasitic c=0.5f
Xwb3 nb3 gnd cparasitic c=0.5f
.ends vco_bank
