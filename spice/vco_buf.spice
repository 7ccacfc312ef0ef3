* vco_buf
.subckt vco_buf tankp tankn vbuf en outp outn vcc gnd

* Tank coupling
* 55 fF, tank load near 14 fF
Xcouplep tankp basep cap_cmim w=6u l=6u
Xcouplen tankn basen cap_cmim w=6u l=6u

* Base bias
* 15 kohm, 30 mV of base drop at slow_hot
Xrbiasp bias_feed basep gnd rppd w=0.5u l=28.9u b=0
Xrbiasn bias_feed basen gnd rppd w=0.5u l=28.9u b=0

* Emitter followers
* Nx 4 for emitter headroom
Xfollowp collector basep outp gnd npn13G2 Nx=4
Xfollown collector basen outn gnd npn13G2 Nx=4

* Collector drop
* At the fast corners a follower cuts off at the bottom of each cycle and its emitter falls
* to ground, so its Vce would reach vcc. The shared 100 ohm carries both followers' current,
* which stays near 1.9 mA while either one is off, and holds that Vce near vcc - 0.2 V.
Xrcollector vcc collector gnd rppd w=4u l=1.54u b=0
Xccollector collector gnd cap_cmim w=36u l=36u

* Emitter loads
* 330 ohm with the switch, 0.9 mA per side running
Xrloadp outp tailp gnd rppd w=4u l=4.4u b=0
Xrloadn outn tailn gnd rppd w=4u l=4.4u b=0
* en drives the gates at vddd levels
Xswp tailp en gnd gnd sg13_lv_nmos w=20u l=0.13u ng=4 as=3.8p ad=3.8p ps=25.2u pd=25.2u
Xswn tailn en gnd gnd sg13_lv_nmos w=20u l=0.13u ng=4 as=3.8p ad=3.8p ps=25.2u pd=25.2u

* Bias switch
* We pull the bases to ground with en low, because the 2 kohm prescaler load would keep
* 0.1 mA in each follower. The inverter is resistor-loaded on vbuf, since the cell has no
* vddd and vcc is too high for an sg13_lv gate.
Xinvertn bias_off en gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 500 kohm load, 3 ns turn-off
Xinvertr vbuf bias_off gnd rhigh w=0.5u l=169u b=0
* 3 mV drop at slow_hot
Xbiason bias_feed bias_off vbuf vbuf sg13_lv_pmos w=4u l=0.13u ng=2 as=0.76p ad=0.76p ps=5.52u pd=5.52u
Xbiasoff bias_feed bias_off gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Wire loads
Xwire_tankp tankp gnd cparasitic c=3f
Xwire_tankn tankn gnd cparasitic c=3f
Xwire_basep basep gnd cparasitic c=2f
Xwire_basen basen gnd cparasitic c=2f
Xwire_outp outp gnd cparasitic c=5f
Xwire_outn outn gnd cparasitic c=5f
Xwire_tailp tailp gnd cparasitic c=1f
Xwire_tailn tailn gnd cparasitic c=1f
Xwire_bias_feed bias_feed gnd cparasitic c=2f
Xwire_en en gnd cparasitic c=4f
Xwire_bias_off bias_off gnd cparasitic c=2f
Xwire_vbuf vbuf gnd cparasitic c=2f
Xwire_collector collector gnd cparasitic c=3f
.ends vco_buf
