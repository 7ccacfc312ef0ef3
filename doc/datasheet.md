# Viecol datasheet

Viecol is a 5 GHz differential Colpitts VCO for the local oscillator of a radio transceiver, built as a hard macro in IHP SG13G2. It covers 4.7 to 5.3 GHz with 16 band codes and a tuning voltage of 0 to 1.2 V at every corner, and a trim register sets its band, amplitude and enable. After trim at 27 C and 1.5 V, the mid-tuning frequency stays within 2 % of 5.15 GHz over supply and temperature. The model's Leeson estimate of its phase noise is -107.3 dBc/Hz at 1 MHz offset at the worst corner and -111.5 dBc/Hz at typical.

Two npn13G2 transistors in common base drive a center-tapped tank through a C1/C2 divider at their emitters. The coil is outside the macro. band3 switches a section of C2 in the core, and band2 to band0 switch a binary bank of MIM capacitors across the tank. A MOS varactor pair on vtune gives the fine tuning. A replica biases the bases, and amp2 to amp0 trim its current so that the tester can set the amplitude just at the onset of limiting. Emitter followers drive the prescaler.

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
| sdo | output | last bit of the shift register, for a chain |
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

No other coil has been simulated. A coil of lower Q would take first from the phase-noise margin, 1.3 dB at slow_hot, and from the small-signal loop gain of band 15 at slow_hot, 1.42 at vtune 0.

## Trim register

The tester shifts an 8-bit word into sdi, MSB first, on rising sclk while sle is low. A rising sclk with sle high copies the word to the outputs, but only if exactly 8 bits arrived since the previous such edge. The bit count clears on that edge whether the word was copied or not, so a short or long frame leaves the oscillator as it was and the next good frame loads normally.

| bit | 7 | 6 to 4 | 3 to 0 |
|---|---|---|---|
| field | en | amp | band |
| after reset | 0 | 4 | 8 |

Inputs need 8 ns of setup and 2 ns of hold at sclk's rising edge, and sdo is valid 10 ns after it. Synthesis on the kit's standard cells gives 59 cells of 1,470 um2, which the stock flow places and routes on a 140 by 140 um die.

## Trim procedure

The tester trims every part at 27 C, vcc 1.5 V and vddd 1.2 V, with vtune at 0.6 V. The Python procedure in `viecol/trim.py` takes its readings.

1. At band code 8 and amplitude code 4, the register's reset word, read the frequency. The band code is the one that the model puts nearest 5.15 GHz. The model's band frequencies at the typical corner (`viecol/band_table.py`) are scaled by the ratio of this reading to the table's band 8 value, and one table serves every part.
2. At that band code, read the buffer swing at all eight amplitude codes. The amplitude code is the lowest one whose swing is within 1 dB of the largest reading, which is where the swing starts to limit in the band that the part will run in.
3. Load en 1 with the two codes.

The procedure stops with an error on readings of the wrong count, order or unit, on a NaN, and on an amplitude code that does not oscillate. The drift row is tested on the five corners and on four skewed dies (ss and ff transistors against the other passives, and sf and fs) that the table was never fitted to.

## Performance

The figures come from the run of `.ci/run` on a clean clone of commit 1e1c290, on 8 cores, which ended in SIGNOFF PASS on every configuration. Every analog bench simulated the capacitance-only extractions of the drawn core and bank, with the varactor, bias and buffer as schematics with estimated wire loads and the coil as its lumped model. signoff's own table labels these rows "met on the schematic", since not every block is drawn. Each cell gives the worst case at that corner.

| row | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | source |
|---|---|---|---|---|---|---|---|
| band 8 frequency, untrimmed, GHz | 4.7 to 5.3 at tt | 4.956 | | | | | extracted |
| buffer swing, untrimmed, band 8, amplitude code 4, mVpp | 300 min | 1487 | 1350 | 954 | 1979 | 1498 | extracted |
| start-up, enable to 90 %, ns | 50 max | 9.09 | 8.84 | 12.56 | 8.70 | 10.67 | extracted |
| lowest frequency, GHz | 4.7 max | 4.444 | 4.265 | 4.279 | 4.645 | 4.661 | extracted |
| highest frequency, GHz | 5.3 min | 5.535 | 5.347 | 5.347 | 5.748 | 5.754 | extracted |
| smallest overlap of adjacent bands, MHz | 0 min | 20.8 | 3.6 | 15.5 | 29.7 | 40.1 | extracted |
| smallest overlap under bank mismatch, 16 samples, MHz | 0 min | 10.6 | | | | | extracted, small-signal resonance |
| drift after trim, % | 2 max | 1.18 | 1.16 | | | 1.05 | extracted |
| peak Vce, V | 1.6 max | 1.352 | 1.234 | 1.220 | 1.527 | 1.482 | extracted |
| largest sg13_lv terminal voltage, V | 1.3 max | 1.224 | 1.219 | 1.216 | 1.291 | 1.285 | extracted |
| buffer swing after trim, mVpp | 300 min | 1349 | 1330 | 890 | 1959 | 1293 | extracted |
| vcc current after trim, mA | 8 max at tt | 7.06 | | | | | extracted |
| phase noise at 1 MHz, worst band code, dBc/Hz | -106 max | -111.5 | -113.7 | -107.3 | -114.3 | -109.0 | model (Leeson), extracted blocks |
| phase noise at 1 MHz at tt, stretch, dBc/Hz | -112 max | -111.5 | | | | | model (Leeson), missed |
| model frequency against the transient, worst band code, % | 1 max | 0.59 | 0.50 | 0.32 | 0.89 | 0.64 | model against extracted |
| trim register bench failures | 0 | 0 | | | | | RTL in Icarus |
| unknown outputs after reset | 0 | 0 | | | | | RTL in Icarus |
| violations after detailed routing | 0 | 0 | | | | | routed layout, stock flow |
| setup slack, slow and fast corners, 5 % derate, ns | 0 min | 3.560 | | | | | routed layout, stock flow |
| hold slack, slow and fast corners, 5 % derate, ns | 0 min | 0.120 | | | | | routed layout, stock flow |

The drift bench reads all four supply and temperature extremes itself, so it runs at three corners. On the four skewed dies of the same run, where the band table was never fitted, the drift after trim reads 1.21 % (sf), 1.15 % (fs), 1.04 % (ss transistors with fast passives) and 1.69 % (ff transistors with slow passives). The last die reads 4.76 GHz at band 8, and its trim lands on band 1 with a mapping error of 0.49 %.

The trim picks amplitude code 1 at tt and at the fast corners and code 2 at the slow ones. At slow_hot the tank then swings 0.48 V per side in band 8 and 0.21 V in band 7, the worst band for phase noise. There the model gives a loaded Q of 5.5, a noise factor of 3.8 dB and a flicker corner of 309 kHz.

## Plots

![Frequency against vtune](tuning.png)

![Phase noise against offset](phase_noise.png)

![Swing and current against the amplitude code](amplitude.png)

`make datasheet` draws these from the figures of the last `make signoff`. The plots above come from the CI run named under Performance.

## Layout and area

| cell | size | drawn area |
|---|---|---|
| vco_core | 212 by 108 um | 22,854 um2 |
| vco_bank | 75 by 173 um | 12,894 um2 |

The varactor, bias and buffer blocks are schematics with estimated wire loads, and have no drawn area yet.

![vco_core layout](vco_core.png)

![vco_bank layout](vco_bank.png)

## Limitations

ngspice has no periodic steady-state or periodic noise analysis, so every phase-noise figure here is a Leeson estimate at 1 MHz offset, which sits 2 to 5 dB from a Floquet result. The estimate takes the tank's loaded Q from .ac with the varactors on the kit's RF model, the signal power from the transient's tank amplitude, and the noise factor from .noise on the running core. The transient benches use the varactor's quasi-static model, since the RF one is too slow for them. The pair's flicker corner comes from .noise on one pair transistor at the core's bias.

The model takes the varactor's small-signal capacitance at each tuning voltage. The gate swings a few hundred millivolts and averages the C(V) curve, so the model overstates each band's tuning range at the ends of vtune (137.5 MHz against 105.6 MHz in band 0 at slow_cold). It is held to the transients at mid tuning only, and the tuning plot shows the transients' band ends beside the model's curves.

The sign-off extraction of the core and the bank carries capacitance only. It misses the loss of the rhigh bias legs, which act as RC lines at 5 GHz and add about 8 % to the tank's loss in bands 0 and 8, and the via stacks in series with the bank's drains, about 18 ohm each. The varactor, bias and buffer blocks are simulated as schematics with estimated wire loads, and the coil as the lumped model above. The design failure notes give these under "Bias legs as RC lines" and "Via stacks in series with the bank's drains".
