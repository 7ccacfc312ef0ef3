* Stress classes, named as in the schematic: the bank's units are subcircuits
.subckt core tankp tankn ct vb en band3 vcc vddd gnd
Xqp tankp basep emitp gnd npn13G2 Nx=16
Xqn tankn basen emitn gnd npn13G2 Nx=16
Xc2bp emitp switchp cap_cmim w=29.5u l=29.5u
Xswc2 switchp band3_gate switchn gnd sg13_lv_nmos w=320u l=0.13u ng=5
Xswp tailp enable_gate gnd gnd sg13_lv_nmos w=48u l=0.13u ng=2
Xband3gp band3_gate band3_bar vddd vddd sg13_lv_pmos w=8u l=0.13u ng=4
.ends core

.subckt unit tankp tankn gate gate_bar lift gnd
Xcp tankp drainp cap_cmim w=5.85u l=5.85u
Xsw drainp gate drainn gnd sg13_lv_nmos w=13.5u l=0.13u ng=5
Xrtopp gate_bar drainp gnd rhigh w=0.5u l=73.5u b=0
.ends unit

.subckt bank tankp tankn band2 band1 band0 vddd gnd
Xi0n nb0 band0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
Xd0p gate0 nb0 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
Xu0_0 tankp tankn gate0 nb0 lift gnd unit
.ends bank

.subckt half tank vtune vmid gnd
Xvaractor vtune gate vtune gnd sg13_lv_nmos w=330u l=0.13u ng=66
.ends half

.subckt var tankp tankn vtune vmid gnd
Xp tankp vtune vmid gnd half
Xn tankn vtune vmid gnd half
.ends var

.subckt bias iref vb gnd
Xreplica iref iref emitter gnd npn13G2 Nx=1
.ends bias

.subckt buf tankp tankn outp outn vcc gnd
Xfollowp collector basep outp gnd npn13G2 Nx=4
Xfollown collector basen outn gnd npn13G2 Nx=4
Xswp tailp en gnd gnd sg13_lv_nmos w=20u l=0.13u ng=4
.ends buf

.subckt vco vcc vddd gnd iref en band3 band2 band1 band0 amp2 amp1 amp0 vtune outp outn
Xcore tankp tankn ct vb en band3 vcc vddd gnd core
Xbank tankp tankn band2 band1 band0 vddd gnd bank
Xvar tankp tankn vtune vmid gnd var
Xbias iref vb gnd bias
Xbuf tankp tankn outp outn vcc gnd buf
.ends vco
