# Viecol datasheet

Viecol is a 5 GHz differential Colpitts VCO for the local oscillator of a radio transceiver, built as a hard macro in IHP SG13G2. It is built to cover 4.7 to 5.3 GHz with 16 band codes and a tuning voltage of 0 to 1.2 V at every corner, and a trim register sets its band, amplitude and enable. At the trimmed amplitude code the top of the range now reaches only 5.25 GHz at the slow corners, until the band plan is re-centred on the new varactor (see Performance). After trim at 27 C and 1.5 V, the mid-tuning frequency stays within 2 % of 5.15 GHz over supply and temperature. The model's Leeson estimate of its phase noise, with the FM of the bias and varactor-gate noise, is -106.4 dBc/Hz at 1 MHz offset at the worst corner, band code and tuning voltage, and -108.8 dBc/Hz at typical.

Two npn13G2 transistors in common base drive a center-tapped tank through a C1/C2 divider at their emitters. The coil is outside the macro. band3 switches a section of C1 and a section of C2 in the core, and band2 to band0 switch a binary bank of MIM capacitors across the tank. Two slices of MOS varactors per side, with their gates biased at half and at 0.7 of vddd, give the fine tuning. A replica biases the bases, and amp2 to amp0 trim its current so that the tester can set the amplitude just at the onset of limiting. Emitter followers drive the prescaler.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vcc | supply | 1.35 to 1.65 V | core, tank and buffer |
| vddd | supply | 1.14 to 1.26 V | switch gates and their drivers, varactor bias, trim register |
| gnd | supply | 0 V | |
| iref | input | 100 uA into the macro | bias reference, from a PMOS mirror on vcc |
| vtune | input | 0 to 1.2 V | fine tuning, frequency rises with vtune |
| tankp, tankn, ct | inout | | coil ends and center tap, at the core's top edge on TopMetal2 |
| outp, outn | output | 0.3 Vpp differential or more | to the prescaler, 50 fF and 2 kohm per side |
| en, band3..band0, amp2..amp0 | input | vddd logic | from the trim register |

The trim register runs on vddd:

| pin | direction | function |
|---|---|---|
| rst_n | input | asynchronous reset, active low |
| sclk | input | serial clock, 50 MHz at most |
| sdi | input | serial data, taken on rising sclk |
| sle | input | load enable |
| sdo | output | last bit of the shift register |
| en, amp[2:0], band[3:0] | output | to the VCO |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| vcc | 1.35 | 1.5 | 1.65 | V |
| vddd | 1.14 | 1.2 | 1.26 | V |
| temperature | -40 | 27 | 105 | C |
| iref | | 100 | | uA |
| vtune | 0 | 0.6 | 1.2 | V |
| load per output | | 50 fF and 2 kohm | | |

## Inductor

The tank's coil is not part of the macro. The top level `spice/vco.spice` places its lumped model `spice/vco_ind.spice`, and every figure here was simulated with it:

| quantity | value |
|---|---|
| inductance, differential | 1.8 nH (two 0.6 nH halves, coupled with k = 0.5) |
| Q at 5 GHz and 27 C | 15 (1.885 ohm series loss per half) |
| temperature coefficient of the series loss | 3.5e-3 per K, as for copper |
| winding capacitance | 15 fF from each end to the substrate |

No other coil has been simulated. A coil of lower Q would take first from the phase-noise margin, 0.4 dB at fast_hot, and from the small-signal loop gain of band 7 at slow_hot, 1.24 at vtune 0.

## Trim register

The tester shifts an 8-bit word into sdi, MSB first, on rising sclk while sle is low. A rising sclk with sle high copies the word to the outputs, but only if exactly 8 bits arrived since the previous such edge. The bit count clears on that edge whether the word was copied or not, so a short or long frame leaves the oscillator as it was and the next good frame loads normally. Registers cannot be chained on sdo, because each one loads only a frame of exactly 8 bits.

| bit | 7 | 6 to 4 | 3 to 0 |
|---|---|---|---|
| field | en | amp | band |
| after reset | 0 | 4 | 8 |

Inputs need 8 ns of setup and 2 ns of hold at sclk's rising edge, and sdo is valid 10 ns after it. Synthesis on the kit's standard cells gives 59 cells of 1,470 um2, which the stock flow places and routes on a 140 by 140 um die.

## Trim procedure

The tester trims every part at 27 C, vcc 1.5 V and vddd 1.2 V, with vtune at 0.6 V. The Python procedure in `viecol/trim.py` takes its readings.

1. At band code 8 and amplitude code 4, the register's reset word, read the frequency. The band code is the one that the model puts nearest 5.15 GHz. The model's band frequencies at the typical corner (`viecol/band_table.py`), at the amplitude code that the trim picks there, are scaled by the ratio of this reading to the model's band 8 frequency at amplitude code 4, and one table serves every part. The model puts band 8 1.2 % higher at code 4 than at code 0 at tt, because the clamped core runs faster with more current, so the table keeps both.
2. At that band code, read the buffer swing at all eight amplitude codes. The amplitude code is the lowest one whose swing is within 1 dB of the largest reading, which is where the swing starts to limit in the band that the part will run in.
3. Load en 1 with the two codes, once vb has settled after power-up (see Performance).

The procedure stops with an error on readings of the wrong count, order or unit, on a NaN, and on an amplitude code that does not oscillate. The drift row is tested on the five corners and on four skewed dies (ss and ff transistors against the other passives, and sf and fs) that the table was never fitted to.

## Performance

The figures come from the run of `.ci/run` on a clean clone of commit 02a2311, on 8 cores, which ended in SIGNOFF PASS on the skewed, vco_core and vco_bank configurations and in SIGNOFF FAIL on the whole circuit's, whose only unlisted failure was a pending row for the small_pair fault, which is now caught. The rows missed are marked below and stand on the pending list. Every analog bench simulated the capacitance-only extractions of the drawn core and bank, with the varactor, bias and buffer blocks as schematics with estimated wire loads, so "extracted" below means extracted core and bank.

| row | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | source |
|---|---|---|---|---|---|---|---|
| band 8 frequency, untrimmed, GHz | 4.7 to 5.3 at tt | 4.816 | | | | | extracted |
| buffer swing, untrimmed, band 8, amplitude code 4, mVpp | 300 min | 1093 | 1125 | 799 | 1301 | 1044 | extracted |
| start-up, enable to 90 %, ns | 50 max | 12.17 | 11.99 | 20.86 | 10.64 | 16.78 | extracted |
| lowest frequency, amplitude code 0, GHz | 4.7 max | 4.279 | 4.110 | 4.134 | 4.461 | 4.485 | extracted |
| highest frequency, amplitude code 0, GHz | 5.3 min | 5.440 | 5.248, missed | 5.268, missed | 5.615 | 5.655 | extracted |
| smallest overlap of adjacent bands, amplitude code 0, MHz | 0 min | 16.9 | 14.9 | -16.1, missed | 31.7 | -0.2, missed | extracted |
| smallest overlap under mismatch, 16 samples, MHz | 0 min | 25.6 | 18.9 | -26.1, missed | 32.2 | 30.3 | extracted, small-signal resonance, core held off |
| drift after trim, % | 2 max | 1.34 | 1.31 | | | 1.56 | extracted |
| peak Vce, V | 1.6 max | 1.352 | 1.233 | 1.218 | 1.494 | 1.480 | extracted |
| largest sg13_lv terminal voltage, V | 1.3 max | 1.225 | 1.219 | 1.212 | 1.294 | 1.280 | extracted |
| buffer swing after trim, mVpp | 300 min | 1025 | 1097 | 835 | 1160 | 887 | extracted |
| vcc current after trim, mA | 8 max at tt | 6.65 | | | | | extracted |
| phase noise at 1 MHz, worst band code and tuning point, dBc/Hz | -106 max | -108.8 | -108.1 | -108.5 | -109.1 | -106.4 | model (Leeson with FM), extracted blocks |
| phase noise at 1 MHz at tt, stretch, dBc/Hz | -112 max | -108.8, missed | | | | | model (Leeson with FM) |
| model frequency against the transient, worst band code, % | 1 max | 0.19 | 0.35 | 0.29 | 0.27 | 0.40 | model against extracted |
| trim register bench failures | 0 | 0 | | | | | RTL in Icarus |
| unknown outputs after reset | 0 | 0 | | | | | RTL in Icarus |
| violations after detailed routing | 0 | 0 | | | | | routed layout, stock flow |
| setup slack, slow and fast corners, 5 % derate, ns | 0 min | 3.560 | | | | | routed layout, stock flow |
| hold slack, slow and fast corners, 5 % derate, ns | 0 min | 0.120 | | | | | routed layout, stock flow |

The start-up time counts from the enable edge with the bias settled, where the start-up bench begins. The bias block is not switched by en, and iref alone charges the 250 pF capacitor on vb, so vb settles only some microseconds after power-up. Transients of the bias block's schematic at commit e3efa84, run outside CI at the five corners on amplitude codes 0, 4 and 7, stepped vcc, vddd and iref from zero in 10 ns. vb settled slowest at fast_hot on code 7, where it came within 1 % of its final value after 5.0 us and within 0.1 % after 7.4 us. Assert en no sooner than 7.5 us after vcc, vddd and iref are all present. An enable asserted sooner is outside the start-up row. The core starts only as vb comes up, so while vb is still far from its value an enable does not start the core within 50 ns.

The drift bench reads all four supply and temperature extremes itself, so it runs at three corners. On the four skewed dies of the same run, where the band table was never fitted, the drift after trim reads 1.52 % (sf), 1.24 % (fs), 1.74 % (ss transistors with fast passives) and 1.43 % (ff transistors with slow passives).

The coverage rows hold at amplitude code 0, the code that the trim picks. The varactor's 22 instances per side moved every band down by about 0.7 %, and the band plan has not yet been re-centred on the new tank, so the highest frequency misses 5.3 GHz at both slow corners and bands 7 and 8 leave a gap at slow_hot, and by 0.2 MHz at fast_hot.

The largest sg13_lv voltage is on the band3 gate, 1.294 V against the substrate, at fast_cold in band 8 at vtune 1.2 V on amplitude code 7. A varactor sees at most 1.224 V, vtune to body. The core pair's Vce peaks at 1.494 V at fast_cold.

The trim picks band 3 at tt, band 1 on the slow dies and band 6 on the fast ones, and amplitude code 0 on every die, since the clamps already hold the swing on code 0. The model gives a loaded Q of 8.03 to 9.13 over all bands at tt and 6.8 to 8.4 at slow_hot, at mid tuning.

### Tuning

Each side carries two varactor slices whose gates sit at half and at 0.7 of vddd, with edges near vtune 0.1 and 0.4 V. The frequency rises with vtune, steeply below mid tuning and slowly above it. In band 3 at tt the model reads:

| vtune, V | 0 | 0.3 | 0.6 | 0.9 | 1.2 |
|---|---|---|---|---|---|
| frequency, GHz | 5.039 | 5.101 | 5.144 | 5.152 | 5.162 |
| tuning gain, MHz/V | 207 | 175 | 86 | 31 | 33 |

The band's average gain over 0 to 1.2 V is 103 MHz/V. Between 0.2 and 1.0 V the gain lies at 0.295 to 1.705 times each band's average at tt. A loop that holds the trimmed part at 0.6 V can follow 18 MHz upward and 105 MHz downward in band 3.

### Loss budget

The model splits the tank's loss at its resonance by block, from the power that each block takes in its own .ac runs, on the same netlist that the transients run. The blocks add up to the model's loss. In mS, differential:

| band | corner | coil | core, pair off | bank | varactor | buffer | bias legs | total | loaded Q |
|---|---|---|---|---|---|---|---|---|---|
| 0 | tt | 1.002 | 0.696 | 0.000 | 0.141 | 0.012 | 0.029 | 1.880 | 9.1 |
| 3 | tt | 1.109 | 0.687 | 0.137 | 0.135 | 0.013 | 0.017 | 2.099 | 8.6 |
| 7 | tt | 1.246 | 0.678 | 0.250 | 0.129 | 0.014 | 0.003 | 2.320 | 8.3 |
| 8 | tt | 1.296 | 0.769 | 0.000 | 0.127 | 0.014 | 0.026 | 2.232 | 8.6 |
| 15 | tt | 1.552 | 0.729 | 0.201 | 0.119 | 0.016 | 0.001 | 2.618 | 8.0 |
| 0 | slow_hot | 1.361 | 0.542 | 0.000 | 0.139 | 0.007 | 0.028 | 2.078 | 8.4 |
| 3 | slow_hot | 1.503 | 0.533 | 0.208 | 0.134 | 0.009 | 0.017 | 2.403 | 7.7 |
| 7 | slow_hot | 1.681 | 0.523 | 0.378 | 0.128 | 0.010 | 0.003 | 2.723 | 7.2 |
| 8 | slow_hot | 1.766 | 0.701 | 0.000 | 0.125 | 0.011 | 0.025 | 2.629 | 7.5 |
| 15 | slow_hot | 2.113 | 0.647 | 0.301 | 0.118 | 0.013 | 0.001 | 3.192 | 6.8 |

With one feedback ratio the core with its pair off takes 0.68 to 0.77 mS in every band at tt, and the coil takes most of the rest. The varactor takes 0.12 to 0.14 mS, where the single 330 um device on the RF model took 0.51 to 0.76 mS, since its loss is now divided among 22 gate straps per side. The loaded Q at tt is 8.03 to 9.13, at or over the design's aim of 8. The bias legs read under 0.03 mS because the kit's lumped rhigh model misses their loss as RC lines (see Limitations).

### Phase noise and the bias

The model adds to the Leeson term the FM of the noise at vb, at each base and at each varactor gate, as powers, at every band code and tuning point. vb carries 4.8 to 5.8 nV/rtHz at 1 MHz over the corners with the 250 pF capacitor on it, and the reference's PMOS mirror gives most of it. Each base adds 3.5 to 5.1 nV/rtHz of its own from its 1 kohm feed, with half of the pushing on each side. vmid and vhigh read about 3.4 nV/rtHz at tt behind their 100 pF filters, and each gate 8.8 nV/rtHz, most of it its own 4 kohm leg's.

The clamps hold the swing while the core runs with more current than it needs to cancel the loss, and the frequency rises with that current, by 160 to 900 MHz/V of vb at the trimmed code over the corners and bands. The FM of vb therefore comes over the Leeson term at four corners. The worst sum is -106.4 dBc/Hz at fast_hot, in band 0 at vtune 0.3 V, inside the specification's -106. At tt the worst is -108.8 dBc/Hz in band 0 at vtune 0.3 V, from a Leeson term of -114.6 dBc/Hz, the FM of vb at -111.6, of the bases at -116.7 and of the gates at -121.1. The gates' FM sits 6.5 dB under the Leeson term at tt and 0.8 dB under it at slow_cold in band 0 at vtune 0.3 V, where the upper slice's edge is steepest. The design failure notes record the attempts on both FM terms.

## Plots

![Frequency against vtune](tuning.png)

![Phase noise against offset](phase_noise.png)

![Phase noise at 1 MHz against vtune, worst band code of each corner](phase_noise_tuning.png)

![Swing and current against the amplitude code](amplitude.png)

`make datasheet` draws these from the figures of the last `make signoff`. The plots above come from the CI run named under Performance.

## Layout and area

| cell | size | drawn area |
|---|---|---|
| vco_core | 212 by 129 um | 27,306 um2 |
| vco_bank | 75 by 173 um | 12,894 um2 |

The varactor, bias and buffer blocks are schematics with estimated wire loads, and have no drawn area yet. The bias block's 250 pF capacitor on vb alone has 20,000 um2 of gate, about three quarters of the drawn core.

![vco_core layout](vco_core.png)

![vco_bank layout](vco_bank.png)

## Limitations

ngspice has no periodic steady-state or periodic noise analysis, so every phase-noise figure here is a Leeson estimate at 1 MHz offset, which sits 2 to 5 dB from a Floquet result, with the FM of the noise at vb, at the bases and at the varactor gates added as powers. The estimate takes the tank's loaded Q from .ac of the same netlist that the transients run, the signal power from the transient's tank amplitude, and the noise factor from .noise on the running core. Every bench runs the varactor on the kit's quasi-static model with the loss of its RF model as a 5.3 ohm resistor in series with each slice, since the RF model stops the transients at their first step. The pair's flicker corner comes from .noise on one pair transistor at the core's bias. The FM terms take the noise density of each node at 1 MHz from .noise on the whole circuit at its running bias with the bench's reference mirror. Each node is split into a part common to both sides (vb for the bases, vmid or vhigh for the gates) and each side's own part. The pushing comes from kicked transients with vb lowered by 10 mV at three band codes of each divider state, with a parabola between them, and half of it acts on each base. The gates' gain is that of their bias node on the model's frequency, with the node stepped by 10 mV in .ac, and half of it acts on each side's gate.

About nine tenths of the noise at vb comes from the two PMOS devices of the bench's reference mirror (100 um by 1 um each, at 100 uA), not from the macro. A noisier reference raises the FM term in step with its noise current, so the radio's bias generator should be no noisier than that mirror at 1 MHz.

The model's frequency comes from small-signal states of the core at the base voltage where they cancel the tank's loss, moved by a large-signal capacitance that a kicked run of the core on its own bias gives, with an equivalent tank for bank, varactor and buffer at bank code 3. One such run serves each divider state, so the correction does not follow the swing from band to band. The model takes the varactor's small-signal capacitance at each tuning voltage. The gate swings a few hundred millivolts and averages the C(V) curve, so the model overstates each band's tuning range at the ends of vtune (137.5 MHz against 105.6 MHz in band 0 at slow_cold). It is held to the transients at mid tuning only, and the tuning plot shows the transients' band ends beside the model's curves.

The sign-off extraction of the core and the bank carries capacitance only. It misses the loss of the rhigh bias legs, which act as RC lines at 5 GHz and add about 8 % to the tank's loss in bands 0 and 8, and the via stacks in series with the bank's drains, about 18 ohm each. The varactor, bias and buffer blocks are simulated as schematics with estimated wire loads, and the coil as the lumped model above. The design failure notes give these under "Bias legs as RC lines" and "Via stacks in series with the bank's drains".
