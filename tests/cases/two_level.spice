* Two-level netlist for the device walk
.subckt core tank en gnd
Xq tank base tail gnd npn13G2 Nx=8
Xr base gnd gnd rppd w=1u l=2u
Xsw tail en gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
.ends core

.subckt bias feed gnd
Xdiode feed feed emitter gnd npn13G2 Nx=1
.ends bias

.subckt vco vcc vddd gnd iref en band3 band2 band1 band0 amp2 amp1 amp0 vtune outp outn
Xcore tankp en 0 core
Xbias iref 0 bias
.ends vco
