* vco_buf
.subckt vco_buf tankp tankn vbuf en outp outn vcc gnd

* Tank coupling
* 55 fF in series with the base keeps the tank load near 14 fF and still passes most of the swing
Xcouplep tankp basep cap_cmim w=6u l=6u
Xcouplen tankn basen cap_cmim w=6u l=6u

* Base bias
* 15 kohm stays well above the base reactance at 5 GHz and drops about 30 mV of base current at slow_hot
Xrbiasp bias_feed basep gnd rppd w=0.5u l=28.9u b=0
Xrbiasn bias_feed basen gnd rppd w=0.5u l=28.9u b=0

* Emitter followers
* Nx 4 lowers Vbe for emitter headroom and brings the density nearer to the vbuf diode, so the current tracks vbuf
Xfollowp collector basep outp gnd npn13G2 Nx=4
Xfollown collector basen outn gnd npn13G2 Nx=4

* Collector drop
* At the fast corners a follower cuts off at the bottom of each cycle and its emitter falls
* to ground, so its Vce would reach vcc. The shared 100 ohm carries both followers' current,
* which stays near 1.9 mA while either one is off, and holds that Vce near vcc - 0.2 V.
Xrcollector vcc collector gnd rppd w=4u l=1.54u b=0
Xccollector collector gnd cap_cmim w=36u l=36u

* Emitter loads
* 300 ohm plus the 30 ohm switch sets 0.7 mA per side with the tank running, rectified current included
Xrloadp outp tailp gnd rppd w=4u l=4.4u b=0
Xrloadn outn tailn gnd rppd w=4u l=4.4u b=0
* The cell has no vddd pin, so en drives the switch gates directly at vddd levels
Xswp tailp en gnd gnd sg13_lv_nmos w=20u l=0.13u ng=4 as=3.8p ad=3.8p ps=25.2u pd=25.2u
Xswn tailn en gnd gnd sg13_lv_nmos w=20u l=0.13u ng=4 as=3.8p ad=3.8p ps=25.2u pd=25.2u

* Bias switch
* With en low the bases are pulled to ground, because the 2 kohm prescaler load would
* otherwise keep about 0.1 mA flowing in each follower. The inverter that turns the
* pass device off is a resistor-loaded stage on vbuf, since vcc is too high for an
* sg13_lv gate and the cell has no vddd. The switches sit at the far end of the bias
* resistors, so no sg13_lv terminal sees the base swing.
Xinvertn bias_off en gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 500 kohm draws 2 uA from vbuf while enabled and sets a 3 ns turn-off
Xinvertr vbuf bias_off gnd rhigh w=0.5u l=169u b=0
* 4 um holds the drop of both base currents to 3 mV at slow_hot
Xbiason bias_feed bias_off vbuf vbuf sg13_lv_pmos w=4u l=0.13u ng=2 as=0.76p ad=0.76p ps=5.52u pd=5.52u
Xbiasoff bias_feed bias_off gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Wire loads
* 3 fF for the short top-metal tap on each tank node, 5 fF for each output route
Xwtankp tankp gnd cparasitic c=3f
Xwtankn tankn gnd cparasitic c=3f
Xwbasep basep gnd cparasitic c=2f
Xwbasen basen gnd cparasitic c=2f
Xwoutp outp gnd cparasitic c=5f
Xwoutn outn gnd cparasitic c=5f
Xwtailp tailp gnd cparasitic c=1f
Xwtailn tailn gnd cparasitic c=1f
Xwfeed bias_feed gnd cparasitic c=2f
Xwen en gnd cparasitic c=4f
Xwoff bias_off gnd cparasitic c=2f
Xwvbuf vbuf gnd cparasitic c=2f
Xwcollector collector gnd cparasitic c=3f
.ends vco_buf
