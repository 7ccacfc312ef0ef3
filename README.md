# Viecol

Viecol is a trimmed 5 GHz differential Colpitts VCO hard macro in IHP SG13G2, the local oscillator of a point-to-point radio transceiver. Two npn13G2 transistors in common base drive a center-tapped 1.8 nH tank through a C1/C2 divider at their emitters. The band code's top bit switches a section of C2, and a 3-bit MIM bank with one switch across both sides of each unit sets the rest of the coarse frequency. A MOS varactor pair on vtune sets the fine one. A replica biases the bases, and its 3-bit trim lets the tester set the amplitude near the onset of voltage limiting. A resistor drop at the center tap places that limit. Emitter followers drive the prescaler input.

```
                 vcc
                  |
                 Rct 48 ohm, Cct with its damping resistor      (vco_core)
                  |
             +----ct----+          vco_ind: lumped, 1.8 nH differential, Q 15 at 5 GHz, k 0.5
             |          |
       tankp +          + tankn
 vco_core  --+----------+--   npn13G2 pair, C1/C2 divider, C2 section switched by band3,
             |          |     rppd tails, enable switches, emitter bleeds
 vco_bank  --+ band2..0 +--   7 cap_cmim unit pairs, one sg13_lv switch across each pair,
             |          |     bias legs to a 0.16 V lift rail
 vco_var   --+  vtune   +--   sg13_lv varactors behind cap_cmim, gate bias from vmid
 vco_buf   --+----------+--   emitter followers --> outp, outn (50 fF and 2 kohm each)
                 vb | vmid | vbuf
 vco_bias  iref, amp2..0 --> replica npn13G2 with rsil and rppd trim string, vmid divider, buffer bias
```

Each block is one hand-written SPICE subcircuit in `spice/`, and `spice/vco.spice` wires them. vco_core and vco_bank are drawn (see Layout), and every bench simulates their extracted netlists. The other blocks are schematics with estimated wire loads. The trim register `rtl/vco_trim.sv` sets band, amp and en, and the Python package `viecol/` holds the measurements, the model with its Leeson phase-noise estimate and the tester's trim. The datasheet is `doc/datasheet.md`.

## How the core starts at 105 C

The core's negative conductance cannot exceed w Cs / 2, where Cs is the divider's series capacitance, so a divider sized for the top band is too small for the bottom one. band3 therefore closes a 29.5 um switched C2 section in bands 8 to 15, which moves Cs from 0.43 to 0.76 pF and takes the place of the bank's eight top-bit units. The fixed part of the replica's trim string is rsil, whose +3100 ppm/K gives the tail current a PTAT share, so gm holds at 105 C where the coil loses most. The tails are 135 ohm rppd, and the 48 ohm center-tap resistor keeps ct above vb at 1.35 V and 105 C. The pair is Nx 16 per side, whose lower base resistance and flicker corner hold the phase noise at 105 C. The design failure notes give the attempts that led here under "No start-up at the hot corners in band 15".

## Ports

| port | direction | level | function |
|---|---|---|---|
| vcc | supply | 1.35 to 1.65 V | core, tank, buffer |
| vddd | supply | 1.14 to 1.26 V | switch gates, drivers, vmid, lift rail |
| gnd | supply | 0 V | |
| iref | input | 100 uA into the macro | replica bias, from a PMOS mirror on vcc |
| en | input | vddd logic | tail switches and buffer on |
| band3..band0 | input | vddd logic | band code, 15 is the lowest frequency; band3 goes to the core, band2..band0 to the bank |
| amp2..amp0 | input | vddd logic | amplitude trim code |
| vtune | input | 0 to 1.2 V | fine tuning, frequency rises with vtune |
| outp, outn | output | 0.8 to 2 Vpp differential | to the prescaler, 50 fF and 2 kohm per side |

## Results

The figures come from the run of `.ci/run` on a clean clone of commit 1e1c290, on 8 cores. Later commits change only documents. It ended in SIGNOFF PASS on all four configurations (viecol, skewed, vco_core and vco_bank), with every planted fault caught and `signoff/pending` empty. Every analog bench simulated the Magic extractions of vco_core and vco_bank, with capacitance only, and the schematics of the other blocks with their estimated wire loads. signoff's own table, which every run writes to `build/signoff/viecol/spec/table.md`, labels these rows "met on the schematic". The netlists it simulated are in `build/signoff/viecol/netlists`. Each cell gives the worst case at that corner.

| row | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | state |
|---|---|---|---|---|---|---|---|
| oscillates_tt, band 8 frequency, GHz | 4.7 to 5.3 at tt | 4.956 | | | | | met |
| oscillates, buffer swing, mVpp | 300 min | 1487 | 1350 | 954 | 1979 | 1498 | met |
| startup, t90, ns | 50 max | 9.09 | 8.84 | 12.56 | 8.70 | 10.67 | met |
| coverage_low, lowest frequency, GHz | 4.7 max | 4.444 | 4.265 | 4.279 | 4.645 | 4.661 | met |
| coverage_high, highest frequency, GHz | 5.3 min | 5.535 | 5.347 | 5.347 | 5.748 | 5.754 | met |
| coverage_overlap, MHz | 0 min | 20.8 | 3.6 | 15.5 | 29.7 | 40.1 | met |
| coverage_mismatch, 16 samples, MHz | 0 min | 10.6 | | | | | met |
| drift, % | 2 max | 1.18 | 1.16 | | | 1.05 | met |
| vce_peak, V | 1.6 max | 1.352 | 1.234 | 1.220 | 1.527 | 1.482 | met |
| mos_stress, V | 1.3 max | 1.224 | 1.219 | 1.216 | 1.291 | 1.285 | met |
| swing after trim, mVpp | 300 min | 1349 | 1330 | 890 | 1959 | 1293 | met |
| supply_current after trim, mA | 8 max at tt | 7.06 | | | | | met |
| phase_noise, Leeson estimate at 1 MHz, dBc/Hz | -106 max | -111.5 | -113.7 | -107.3 | -114.3 | -109.0 | met (model) |
| phase_noise_stretch, dBc/Hz | -112 at tt | -111.5 | | | | | missed, stretch |
| model_agreement, % | 1 max | 0.59 | 0.50 | 0.32 | 0.89 | 0.64 | met |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | | | | met |
| flow_routed, flow_setup, flow_hold | 0 violations, slack 0 min | 0, 3.560 ns, 0.120 ns | | | | | met |

The band 8 frequency is held to the band at typical only, since the trim moves it. The drift bench reads all four supply and temperature extremes itself, so it runs at three corners only. The skewed configuration runs the drift bench on four dies whose transistors and passives are skewed apart. Its trim lands within the drift row on all four: 1.21 % (sf), 1.15 % (fs), 1.04 % (ss transistors, fast passives) and 1.69 % (ff transistors, slow passives). The phase noise is a Leeson estimate, which sits 2 to 5 dB from a Floquet result, and its worst band code is 7 at every corner. The stretch row at typical misses by 0.5 dB.

The run took 4840 s of wall time and 23,916 s of CPU time (user and system, children included), 23,869 s of it in signoff. That is well over the 9,000 s that lets a 2-core machine finish CI in about 80 minutes. The benches simulate 15 % less than in the run before, but the same runs took up to 47 % longer on this machine, and a 2-core run there would need more than three hours. The design failure notes give the shares per bench under "CPU time with the model and the skewed dies".

The start-up bench trims the amplitude at 27 C and 1.5 V on each corner's die, then starts each case from noise. The loop gain is the small-signal one at the enabled tank's resonance, from the same run:

| corner | trim code | loop gain, band 0, 0.6 V | band 15, 0.6 V | band 15, 0 V | slowest case |
|---|---|---|---|---|---|
| tt | 1 | 3.37 | 2.18 | 2.12 | band 15, 0 V, common-mode seed, 9.09 ns |
| slow_cold | 2 | 4.52 | 2.66 | 2.60 | band 15, 0 V, common-mode seed, 8.84 ns |
| slow_hot | 2 | 2.42 | 1.45 | 1.42 | band 15, 0 V, common-mode seed, 12.56 ns |
| fast_cold | 1 | 4.57 | 3.19 | 3.10 | band 15, 0 V, common-mode seed, 8.70 ns |
| fast_hot | 1 | 2.62 | 1.79 | 1.74 | band 15, 0 V, common-mode seed, 10.67 ns |

The amplitude bench runs band 8 at mid tuning. At 27 C and 1.5 V the swing flattens from code 2 on (1349, 1426, 1469, 1486, 1491, 1492 and 1490 mVpp at codes 1 to 7 at tt), so the 1 dB rule picks code 1 there. At slow_hot the trimmed code 2 swings 0.48 V per side on the tank.

Two design aims of the stress rows are not reached, although both rows are met. The largest sg13_lv voltage, 1.291 V at fast_cold, band 0 and amplitude code 7, is on a device of the extracted bank, 9 mV under the specification's 1.3 V and 91 mV over the 1.2 V aim. The largest Vce, 1.527 V at fast_cold, is the core pair's, 27 mV over the 1.5 V aim.

## Use

The tools are the ones on the project's machines: ngspice and KLayout with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, Yosys and the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with numpy, matplotlib and pytest, and `signoff`, the project's sign-off tool. signoff runs every bench at the five corners and holds each figure to the specification. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Run the whole circuit at typical (band 8, amplitude code 4, vtune 0.6 V), which prints frequency and swing:

    make function

Pass the tests:

    make test

`make layout` draws every layout into `build/gds/`, `make rules` measures LU.b and the wide-line spaces on them with the project's own script, and `make signoff` runs signoff on every configuration. `.ci/run` installs what it needs, runs the tests, draws and measures the layouts, runs signoff, and prints `signoff/pending`, its own wall time and its CPU time. `make blocks` runs the block benches at typical, and `make function CORNER=slow_hot` runs another corner. `make logic` runs the trim register's Icarus benches, `make flow` takes it through the stock flow into `build/flow/`, and `make datasheet` draws the datasheet's plots from the last `make signoff`. `make band-table` runs the model bench at typical and rewrites `viecol/band_table.py`, the one table that the tester's band trim uses. `make stress-sweep` runs the stress bench's sweep at fast_cold, which picks the stress cases that CI runs.

## Layout

Each drawn block has one KLayout script in `layout/`, which places the kit's PCells (cap_cmim, rppd, rhigh, sg13_lv MOS) and the fixed npn13G2 cell of its sg13g2_pr library and wires them with plain rectangles and vias. The device sizes are named constants at the script's top and the placement is a table. `make layout` writes `build/gds/`, and `make pictures` draws the PNGs in `doc/` from the GDS with `layout/picture.py`.

| cell | size | drawn area | configuration |
|---|---|---|---|
| vco_core | 212 by 108 um | 22,854 um2 | `signoff/vco_core.toml` |
| vco_bank | 75 by 173 um | 12,894 um2 | `signoff/vco_bank.toml` |

Each configuration runs signoff's DRC and LVS on its cell and one bench on its extraction, with the other blocks as schematics, and carries a planted layout fault. Both end in SIGNOFF PASS with no DRC error and a matching netlist.

### vco_core

![vco_core layout](doc/vco_core.png)

We draw the tankp half once and mirror it about the tank axis into the tankn half: the pair, its divider, the switched C2 section, the base feed, the tail and the emitter bleed. The shared C2 switch, the center tap and the drivers sit on the axis. The C2 switch has five fingers, so a half turn maps it onto itself with its two drains exchanged. Each npn13G2 of Nx 16 is sixteen fixed Nx 1 cells in four rows of four, which signoff's LVS matches as one device of Nx 16. The rows share their collector bars, and a Metal1 strap joins the base bars of each side. Contacted substrate ties keep every N+ area within 20 um, the collectors included, without counting the npn cells' own rings.

| port | layer | place |
|---|---|---|
| tankp, tankn | TopMetal2 | top edge, 10 um wide buses over C1 and the pair |
| ct | TopMetal2 | top edge on the axis, 28 um wide |
| vcc | Metal3 | below ct |
| vb | Metal3 | track along the bottom |
| en, band3 | Metal1 | driver inputs, bottom center |
| vddd | Metal1 | driver rail |
| gnd | Metal1 | rail along the bottom edge |

### vco_bank

![vco_bank layout](doc/vco_bank.png)

The seven units stand in a row in the common-centroid order 2 1 2 0 2 1 2. The tankp capacitors lie above the tank axis and the tankn capacitors below it, each under a 5.85 um TopMetal2 bus, as wide as the unit capacitors, and every unit is mirrored about that axis. Each switch sits on the axis between two substrate ties, and its five fingers give each drain three diffusion strips. The bias legs run away from the axis, the 73.5 um legs to the inverted-gate rails at the top and bottom edges and the 44.1 um legs to a lift rail on each side. The inverters and gate drivers stand at the west end, with the lift divider and its 20 um capacitor above them, and a Metal3 spine past the drivers joins the two lift rails.

| port | layer | place |
|---|---|---|
| tankp, tankn | TopMetal2 | buses along the row, labelled at the west end |
| band2, band1, band0 | Metal2 | bottom of the driver block |
| vddd, gnd | Metal1 | driver block rails, west end |

The drain nets and the lift rail carry text labels with their schematic names (xu2_0/drainp, lift and so on), so that benches can probe them on the extracted netlist.

### What the extraction adds

The bank block bench at typical, on the bank's schematic and on its extraction:

| figure | schematic | extracted |
|---|---|---|
| capacitance per side, code 0 | 77.8 fF | 114.6 fF |
| capacitance per side, code 7 | 377.3 fF | 392.3 fF |
| Q per side, code 0 | 39.8 | 69.6 |
| Q per side, code 7 | 21.2 | 21.5 |

The bank's extraction adds about 2 fF from each drain to gnd, 1.5 fF between the two drains of a switch and 0.7 fF to the gate rails, and 4.3 fF from each bus to gnd with 2.7 fF between the buses, so the off capacitance grows by 37 fF per side. The two sides differ by 0.04 fF at code 0. The core's extraction adds 32 fF on each tank node, 50 fF on each emitter node and 55 fF on each node of the C2 switch.

At typical the function bench reads 5.038 GHz and 1407 mVpp on the schematics and 4.891 GHz and 1376 mVpp with both blocks extracted. At slow_hot it reads 4.849 GHz and 869 mVpp against 4.716 GHz and 843 mVpp. The schematic figures come from `signoff sim signoff/viecol.toml function --schematic` on this revision. Neither extraction carries resistance, so neither shows the loss of the bias legs as RC lines at 5 GHz or the via stacks in series with the bank's drains, which the design failure notes give under "Bias legs as RC lines" and "Via stacks in series with the bank's drains".

## Benches

| bench | kind | what it does |
|---|---|---|
| function | deck | whole circuit, band 8, amplitude code 4, vtune 0.6 V, kicked, frequency and swing read from 8 to 14 ns |
| startup | command | the tester's trim at 27 C and 1.5 V, then an enable edge with a seeded noise current sized from .noise, over 26 ns; band 0 at vtune 0.6 V and band 15 at 0.6 and 0 V, each seeded differentially and mainly in common mode; the small-signal loop gain of each case, with the enabled and disabled tank read at one frequency |
| coverage | deck | 16 band codes at vtune 0 and 1.2 V, kicked, at amplitude code 6, read from 4 to 9 ns |
| bank_match | deck | small-signal tank resonance per code at the tuning extremes, where the tank's susceptance rises through zero, 16 mismatch samples |
| stress | command | the worst case of each device class from a recorded sweep at fast_cold (`make stress-sweep`), over 10 ns from a gentler kick; peak Vce of every npn13G2 that is not diode-connected and the largest voltage between two terminals of any sg13_lv device, also per class (bank switch, divider switch, varactor, other, core pair, follower); it fails if a class is empty |
| amplitude | command | the tester's trim at 27 C and 1.5 V, then swing, tank swing per side and vcc current at the corner at the trimmed band and amplitude code (at typical, all 8 codes of the trim sweep) |
| drift | command | the tester's trim at 27 C and 1.5 V, then the mid-tuning frequency with vcc at 1.35 and 1.65 V and vddd at 1.14 and 1.26 V crossed, at -40 and 105 C (8 extremes) |
| model | command | the tester's trim, then the model's block simulations at the corner (core at 26 base voltages, core .noise with its replica bias for the noise at vb, pair flicker corner, tank load per bank code and vtune and by block, varactor RF model, coil, divider), the model's figures with the Leeson and FM terms and the loss by block, kicked transients of all 16 band codes at mid tuning for the comparison, and of six of them with vb lowered by 10 mV for the pushing |
| logic | command | Icarus bench of vco_trim against a behavioural model, random and directed frames, and the reset test |
| flow | command | the kit's stock OpenROAD flow on vco_trim, then route violations and setup and hold slack at the slow and fast corners |

The tester's trim reads the frequency at band 8, amplitude code 4 (the trim register's reset word) and mid tuning, maps it through the model to the band code nearest 5.15 GHz, and then reads the buffer swing at all eight amplitude codes at that band code and picks the lowest code within 1 dB of the largest, as the specification orders the readings.

A frequency, swing or start-up time counts only where a late window holds at least 300 mVpp at the buffer with an envelope steady within 2 %. Otherwise the measure fails, so a tank that rings down from its kick or a start-up stuck at the noise level cannot pass. The drift figure is half the local band step, plus any part of the trim residual beyond it, plus the largest shift from the 27 C, 1.5 V frequency, so it holds for any die, not only for the residual that this one happens to have. The kicked and start-up runs were shortened after comparison runs, which the design failure notes give under "Shorter kicked transients" and "Shorter start-up runs".

## Documents

- `doc/datasheet.md`: pins, operating conditions, the inductor, the trim register and procedure, and every row at every corner, with plots.
- `doc/design_review.rst`: the faults found in the plan and in the first circuit, their fixes and the runs that cover them.
- `doc/failures.md`: design failures met on the way, with cause and fix.
