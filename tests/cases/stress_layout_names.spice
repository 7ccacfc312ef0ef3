* Hand-written test netlist with the naming of a Magic extraction: flat blocks, numbered devices, and the
* layout's labels xu0_0/drainp and c1_switchn written with underscores
.subckt core tankp tankn ct vb en band3 vcc vddd gnd
X0 gnd enable_gate tailn gnd sg13_lv_nmos ad=8.16p pd=48.68u as=4.56p ps=24.38u w=24u l=0.13u
X1 switchn band3_gate switchp gnd sg13_lv_nmos w=64u l=0.13u
X2 c1_switchn band3_gate a_12_40# gnd sg13_lv_nmos w=64u l=0.13u
X3 vddd band3_bar band3_gate vddd sg13_lv_pmos w=2u l=0.13u
X4 emitp switchp gnd rhigh l=44.1u w=0.5u b=0
Xqp tankp basep emitp gnd npn13g2 nx=16
Xqn tankn basen emitn gnd npn13g2 nx=16
.ends core

.subckt bank tankp tankn band2 band1 band0 vddd gnd
X0 xu0_0_drainn gate0 xu0_0_drainp gnd sg13_lv_nmos w=2.7u l=0.13u
X1 xu0_0_drainp gate0 xu0_0_drainn gnd sg13_lv_nmos w=2.7u l=0.13u
X2 gate0 nb0 vddd vddd sg13_lv_pmos w=2u l=0.13u
X3 xu0_0_drainp nb0 gnd rhigh l=73.5u w=0.5u b=0
X4 tankp xu0_0_drainp cap_cmim l=5.85u w=5.85u
.ends bank

.subckt var tankp tankn vtune vmid gnd
X0 vtune gatep vtune gnd sg13_lv_nmos w=330u l=0.13u
X1 vtune gaten vtune gnd sg13_lv_nmos w=330u l=0.13u
.ends var

.subckt bias iref vb gnd
X0 iref iref emitter gnd npn13g2 nx=1
.ends bias

.subckt buf tankp tankn outp outn vcc gnd
X0 collector basep outp gnd npn13g2 nx=4
X1 collector basen outn gnd npn13g2 nx=4
.ends buf

.subckt vco vcc vddd gnd iref en band3 band2 band1 band0 amp2 amp1 amp0 vtune outp outn
Xcore tankp tankn ct vb en band3 vcc vddd gnd core
Xbank tankp tankn band2 band1 band0 vddd gnd bank
Xvar tankp tankn vtune vmid gnd var
Xbias iref vb gnd bias
Xbuf tankp tankn outp outn vcc gnd buf
.ends vco
