* vco_var
* MOS varactor pair for fine tuning. Per side: a series cap_cmim from the tank to the
* varactor gate, the gate held at vmid through rhigh, and sg13_lv nmos varactors with
* source and drain on vtune and bulk on gnd (the p-substrate). vtune 0 V gives Vgs 0.6 V
* (channel inverted, most capacitance); vtune 1.2 V gives Vgs -0.6 V (depleted, least).
* So the capacitance falls and the frequency rises as vtune rises.

* One side
.subckt vco_var_half tank vtune vmid gnd
* Series coupling cap 13 um square, 256 fF. With 140 to 355 fF of varactor behind it, the
* tank sees 93 to 151 fF (tt, small signal), and the gate takes 0.42 to 0.65 of the tank
* swing: 0.52 V peak at most around vmid for 0.8 V on the tank (at vtune 1.2 V)
Xcs tank gate cap_cmim w=13u l=13u
* Gate bias from vmid, 106 kohm (rhigh 0.5 um by 2 x 16 um, one bend): loads the gate to
* a Q of 1000 or more at 5 GHz, and settles a vtune step in 40 to 70 ns
Xrb gate vmid gnd rhigh w=0.5u l=16u b=1
* Varactors: 20 cells of w = 6 um (2 fingers of 3 um) at l = 0.2 um, 120 um in all, sized
* for 59 fF of change at the tank over vtune (1.6 band LSBs). l = 0.2 um rather than the
* least 0.13 um raises the cell's capacitance ratio from 1.9 to 2.6, so the array and the
* series cap can be smaller (less capacitance at the top of the tuning range and less gate
* swing), at a channel resistance that still leaves the path Q at 55 or more over vtune.
* rfmode=1 takes the kit's RF model (non-quasi-static channel, gate, bulk and junction
* resistances): without it the Q would read about 340, which no MOS varactor gives, and
* the change 18 % less.
* Two-finger cells are repeated, each with its own substrate ties, as that model is
* characterised; the model gives one bulk resistance to a device whatever its finger
* count, so a single wide device would read far lossier than it can be drawn.
Xv00 vtune gate vtune gnd sg13_lv_nmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u rfmode=1
Xv01 vtune gate vtune gnd sg13_lv_nmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u rfmode=1
Xv02 vtune gate vtune gnd sg13_lv_nmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u rfmode=1
Xv03 vtune gate vtune gnd sg13_lv_nmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u rfmode=1
Xv04 vtune gate vtune gnd sg13_lv_nmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u rfmode=1
Xv05 vtune gate vtune gnd sg13_lv_nmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u rfmode=1
Xv06 vtune gate vtune gnd sg13_lv_nmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u rfmode=1
Xv07 vtune gate vtune gnd sg13_lv_nmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u rfmode=1
Xv08 vtune gate vtune gnd sg13_lv_nmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u rfmode=1
Xv09 vtune gate vtune gnd sg13_lv_nmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u rfmode=1
Xv10 vtune gate vtune gnd sg13_lv_nmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u rfmode=1
Xv11 vtune gate vtune gnd sg13_lv_nmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u rfmode=1
Xv12 vtune gate vtune gnd sg13_lv_nmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u rfmode=1
Xv13 vtune gate vtune gnd sg13_lv_nmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u rfmode=1
Xv14 vtune gate vtune gnd sg13_lv_nmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u rfmode=1
Xv15 vtune gate vtune gnd sg13_lv_nmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u rfmode=1
Xv16 vtune gate vtune gnd sg13_lv_nmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u rfmode=1
Xv17 vtune gate vtune gnd sg13_lv_nmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u rfmode=1
Xv18 vtune gate vtune gnd sg13_lv_nmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u rfmode=1
Xv19 vtune gate vtune gnd sg13_lv_nmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u rfmode=1
* Wire loads: gate net across the varactor array
Xwg gate gnd cparasitic c=2f
.ends vco_var_half

.subckt vco_var tankp tankn vtune vmid gnd
Xp tankp vtune vmid gnd vco_var_half
Xn tankn vtune vmid gnd vco_var_half
* Wire loads: tank feeds, vtune net
Xwtp tankp gnd cparasitic c=3f
Xwtn tankn gnd cparasitic c=3f
Xwvt vtune gnd cparasitic c=3f
.ends vco_var
