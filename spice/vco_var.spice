* vco_var

* One side
.subckt vco_var_half tank vtune vmid gnd
* 435 fF coupling, half the swing at the gate
Xcs tank gate cap_cmim w=17u l=17u
* 10 kohm gate bias, gate Q near 250
Xrbias gate vmid gnd rhigh w=0.5u l=3.68u b=0
* 330 um varactor, 3 % tuning at band 8
* One device, since eleven of 30 um lost 5 % of the tuning range to their edges and the bands
* no longer overlapped at slow_cold.
* Quasi-static model (rfmode 0), since the RF model slows every transient several times.
* It reads the varactor Q high, and the model bench takes the Q from the RF model.
Xvaractor vtune gate vtune gnd sg13_lv_nmos w=330u l=0.13u ng=66 as=31.4p ad=31.4p ps=412u pd=412u
Xwire_gate gate gnd cparasitic c=2f
.ends vco_var_half

.subckt vco_var tankp tankn vtune vmid gnd
Xp tankp vtune vmid gnd vco_var_half
Xn tankn vtune vmid gnd vco_var_half

* Wire loads
Xwire_tankp tankp gnd cparasitic c=3f
Xwire_tankn tankn gnd cparasitic c=3f
Xwire_vtune vtune gnd cparasitic c=3f
.ends vco_var
