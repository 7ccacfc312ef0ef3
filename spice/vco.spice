* vco
.subckt vco vcc vddd gnd iref en band3 band2 band1 band0 amp2 amp1 amp0 vtune outp outn

Xcore tankp tankn ct vb en band3 vcc vddd gnd vco_core
Xind tankp tankn ct vco_ind
Xbank tankp tankn band2 band1 band0 vddd gnd vco_bank
Xvar tankp tankn vtune vmid vhigh gnd vco_var
Xbias iref amp2 amp1 amp0 vb vbuf vmid vhigh vddd gnd vco_bias
Xbuf tankp tankn vbuf en outp outn vcc gnd vco_buf

* Tank wiring between blocks
* 150 um of bus per side
Xwire_tankp tankp gnd cparasitic c=12f
Xwire_tankn tankn gnd cparasitic c=12f
Xwire_ct ct gnd cparasitic c=4f

* Bias routing
Xwire_vb vb gnd cparasitic c=6f
Xwire_vbuf vbuf gnd cparasitic c=6f
Xwire_vmid vmid gnd cparasitic c=8f
Xwire_vhigh vhigh gnd cparasitic c=8f
Xwire_vtune vtune gnd cparasitic c=5f
.ends vco
