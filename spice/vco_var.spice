* vco_var

* One side
* Two slices whose gates sit at vmid and vhigh put two edges in the tuning range, near
* vtune 0.1 and 0.4 V. A gate bias high enough to put one edge at mid tuning would take the
* gate past 1.3 V to the body at the top of the swing.
.subckt vco_var_half tank vtune vmid vhigh gnd

* Lower slice on vmid
* 220 fF coupling, half the swing at the gate
Xcs_low tank gate_low cap_cmim w=12u l=12u
* 4 kohm rppd gate leg
* The leg's own noise reaches the gate unfiltered, so it is kept low. Its loss at the tank
* is 4 kohm over the square of the gate's share of the swing, about 16 kohm per slice.
Xrbias_low gate_low vmid gnd rppd w=0.5u l=7.6u b=0
* Eleven 15 um instances, one gate strap each
* Quasi-static model with the RF model's loss as a series resistor, in every bench
* The RF model (rfmode 1) stops the transients at their first step, so we fitted its loss
* instead. On one slice at 5 GHz it adds 4.7 to 5.3 ohm over the tuning range, and we take
* the largest, so that no bench reads the loss low.
Rgate_low gate_low varactor_low 5.3
Xvaractor_low vtune varactor_low vtune gnd sg13_lv_nmos w=15u l=0.13u ng=3 m=11
Xwire_gate_low gate_low gnd cparasitic c=1f

* Upper slice on vhigh
Xcs_high tank gate_high cap_cmim w=12u l=12u
Xrbias_high gate_high vhigh gnd rppd w=0.5u l=7.6u b=0
* Same instances and loss
Rgate_high gate_high varactor_high 5.3
Xvaractor_high vtune varactor_high vtune gnd sg13_lv_nmos w=15u l=0.13u ng=3 m=11
Xwire_gate_high gate_high gnd cparasitic c=1f
.ends vco_var_half

.subckt vco_var tankp tankn vtune vmid vhigh gnd
Xp tankp vtune vmid vhigh gnd vco_var_half
Xn tankn vtune vmid vhigh gnd vco_var_half

* Wire loads
Xwire_tankp tankp gnd cparasitic c=3f
Xwire_tankn tankn gnd cparasitic c=3f
Xwire_vtune vtune gnd cparasitic c=3f
.ends vco_var
