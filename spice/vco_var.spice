* vco_var

* One side
.subckt vco_var_half tank vtune vmid gnd
* 17 um square, 435 fF: passes 0.5 to 0.65 of the tank swing to the gate
Xcs tank gate cap_cmim w=17u l=17u
* 10 kohm from vmid, a gate Q near 250 at 5 GHz; a larger one lets the gate leakage pull the
* gate's DC level down, which adds to the stress against vtune
Xrbias gate vmid gnd rhigh w=0.5u l=3.68u b=0
* 330 um at l = 0.13 um for about 3 % of tuning at band 8. We simulate the quasi-static
* PSP model (rfmode 0), because the RF model slows every tank transient several times;
* it reads the varactor Q high, which the failure notes record.
Xvaractor vtune gate vtune gnd sg13_lv_nmos w=330u l=0.13u ng=66 as=31.4p ad=31.4p ps=412u pd=412u
Xwgate gate gnd cparasitic c=2f
.ends vco_var_half

.subckt vco_var tankp tankn vtune vmid gnd
Xp tankp vtune vmid gnd vco_var_half
Xn tankn vtune vmid gnd vco_var_half

* Wire loads
Xwtankp tankp gnd cparasitic c=3f
Xwtankn tankn gnd cparasitic c=3f
Xwvtune vtune gnd cparasitic c=3f
.ends vco_var
