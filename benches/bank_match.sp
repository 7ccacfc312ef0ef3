Viecol tank resonance per band code at the tuning extremes
.param band=0 amp=4 vtune=0 en_start=0 ten=1u
* Other blocks
.include ../spice/vco_core.spice
.include ../spice/vco_ind.spice
.include ../spice/vco_var.spice
.include ../spice/vco_bias.spice
.include ../spice/vco_buf.spice
.include ../spice/vco.spice
.include fixture.spice

* Starting guess for the bias nodes
* One mismatch sample's operating point at slow_hot diverged in band 9 from the default
* guess, after every stepping method. With it that sample's other 30 band edges read the
* same to the last digit.
.nodeset v(iref)=1.0 v(mirror_gate)=0.8 v(xvco.vb)=1.0 v(xvco.ct)=1.3

* Core held off
* Differential probe
Iprobe xvco.tankn xvco.tankp dc 0 ac 1

.control
set num_threads=1
* We read the resonance where the susceptance rises through zero, since a falling zero is a pole.
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  alterparam band=$code
  alterparam vtune=0
  reset
  ac lin 401 3g 7g
  let susceptance = imag(1 / (v(xvco.tankp) - v(xvco.tankn)))
  meas ac f_{$code}_lo_hz when susceptance=0 rise=1
  alterparam vtune=1.2
  reset
  ac lin 401 3g 7g
  let susceptance = imag(1 / (v(xvco.tankp) - v(xvco.tankn)))
  meas ac f_{$code}_hi_hz when susceptance=0 rise=1
end
.endc
.end
