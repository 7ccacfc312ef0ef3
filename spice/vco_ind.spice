* vco_ind
.subckt vco_ind tankp tankn ct

* Each half is 0.6 nH with k = 0.5 to its twin, so the differential inductance is
* 2 x 0.6 nH x 1.5 = 1.8 nH while the common mode sees only 0.3 nH per side.
* Lhalfn is written from the tap outward, so that a current through the winding
* from tankp to tankn enters both dotted ends and the mutual term adds.
Lhalfp tankp lossp 0.6n
Lhalfn lossn tankn 0.6n
Kpair Lhalfp Lhalfn 0.5

* Series loss for Q 15 at 5 GHz and 27 C, copper-like tempco
Rlossp lossp ct 1.885 tc1=3.5e-3
Rlossn lossn ct 1.885 tc1=3.5e-3

* Winding capacitance to substrate
Cwindp tankp 0 15f
Cwindn tankn 0 15f
.ends vco_ind
