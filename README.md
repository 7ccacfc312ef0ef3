# Viecol

Viecol is a trimmed 5 GHz differential Colpitts VCO hard macro in IHP SG13G2, the local oscillator of a point-to-point radio transceiver. Two npn13G2 transistors in common base drive a center-tapped 1.8 nH tank. A 4-bit MIM band bank sets the coarse frequency and a MOS varactor pair on vtune the fine one. A replica biases the bases, and its 3-bit trim lets the tester set the amplitude near the onset of voltage limiting. A resistor drop at the center tap lowers every Vce and that limit. Emitter followers drive the prescaler input.

```
                 vcc
                  |
                 Rct + Cct with its damping resistor        (vco_core)
                  |
             +----ct----+          vco_ind: lumped, 1.8 nH differential, Q 15 at 5 GHz, k 0.5
             |          |
       tankp +          + tankn
 vco_core  --+----------+--   npn13G2 pair, C1/C2 divider, rppd tails, enable switches, emitter bleeds
 vco_bank  --+  band3..0   +--   binary cap_cmim units, sg13_lv switches, bias from their own gate drive
 vco_var   --+  vtune      +--   sg13_lv varactors behind cap_cmim, gate bias from vmid
 vco_buf   --+-------------+--   emitter followers --> outp, outn (50 fF and 2 kohm each)
                 vb | vmid | vbuf
 vco_bias  iref, amp2..0 --> replica npn13G2 with rppd trim, vmid divider, buffer bias
```

Each block is one hand-written SPICE subcircuit in `spice/`, and `spice/vco.spice` wires them. The band bank is drawn (see Layout). The trim register (vco_trim), the Python model and the core's layout are not built yet, and `signoff/pending` lists them.
Each block is one hand-written SPICE subcircuit in `spice/`, and `spice/vco.spice` wires them. The core is drawn (see Layout). The trim register (vco_trim), the Python model and the bank's layout are not built yet, and `signoff/pending` lists them.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vcc | supply | 1.35 to 1.65 V | core, tank, buffer |
| vddd | supply | 1.14 to 1.26 V | switch gates, drivers, vmid |
| gnd | supply | 0 V | |
| iref | input | 100 uA into the macro | replica bias, from a PMOS mirror on vcc |
| en | input | vddd logic | tail switches and buffer on |
| band3..band0 | input | vddd logic | band code, 15 is the lowest frequency |
| amp2..amp0 | input | vddd logic | amplitude trim code |
| vtune | input | 0 to 1.2 V | fine tuning, frequency rises with vtune |
| outp, outn | output | about 0.9 Vpp differential | to the prescaler, 50 fF and 2 kohm per side |

## Results

All figures come from the schematic (every block as transistors, estimated wire loads, no layout), in the sign-off run that `.ci/run` made of the circuits before the bank was drawn. The models configuration now simulates the bank's extracted layout, and this table has not been rerun since. The phase-noise and model rows wait for the Python model. signoff's own table is written to `build/signoff/viecol/spec/table.md` by every run.
All figures come from the schematic (every block as transistors, estimated wire loads, no layout), in the last sign-off run that `.ci/run` made before the core was drawn. The next run simulates the extracted core in every bench. The phase-noise and model rows wait for the Python model. signoff's own table is written to `build/signoff/viecol/spec/table.md` by every run.

| row | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | state |
|---|---|---|---|---|---|---|---|
| oscillates_tt, band 8 frequency | 4.7 to 5.3 GHz | 4.841 | | | | | met |
| oscillates, buffer swing | 300 mVpp min | 795 | 916 | 12 | 1400 | 460 | open |
| startup, t90 | 50 ns max | 27.0 | 17.9 | no start | 15.2 | no start | open |
| coverage_low | 4.7 GHz max | 4.383 | 4.191 | not measured | 4.575 | not measured | open |
| coverage_high | 5.3 GHz min | 5.539 | 5.338 | not measured | 5.756 | not measured | open |
| coverage_overlap | 0 MHz min | 30.5 | 6.0 | not measured | 37.5 | not measured | open |
| coverage_mismatch, 16 samples | 0 MHz min | 25.0 | | | | | met |
| drift | 2 % max | 1.08 | 1.15 | | | 1.08 | met |
| vce_peak | 1.6 V max | 1.32 | 1.17 | 1.14 | 1.52 | 1.47 | met |
| mos_stress | 1.3 V max | 1.21 | 1.21 | 1.21 | 1.28 | 1.27 | met |
| swing after trim | 300 mVpp min | 972 | 957 | 306 | 1435 | 741 | met |
| supply_current after trim | 8 mA max | 5.43 | | | | | met |
| phase_noise, phase_noise_stretch, model_agreement | | | | | | | not built |

The trim picks amplitude code 6 at every process, because the knee is soft and no code below 6 comes within 1 dB of code 7. "No start" means that band 15 never leaves the noise level: its small-signal loop gain at the trimmed code is 0.81 at slow_hot and 0.97 at fast_hot, while band 0 starts in 8.2 and 7.5 ns. At 105 C the kicked tank also dies in the upper bands, so the coverage measure fails there. The design failure notes give the analysis under "No start-up at slow_hot in band 15": the divider's series capacitance, which the top band's capacitance budget caps, limits the core's negative conductance below the hot tank's loss.

That CI run took 1219 s of wall time on 8 cores, 1186 s of it in signoff (`.ci/run` prints its own wall and CPU time).

## Use

The tools are the ones on the project's machines: ngspice and KLayout with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool. signoff runs every bench at the five corners and holds each figure to the specification. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Run the whole circuit at typical (band 8, amplitude code 4, vtune 0.6 V), which prints frequency and swing:

    make function

Pass the tests:

    make test

`make signoff` runs signoff on every configuration, and `.ci/run` installs what it needs, runs the tests and signoff, and prints `signoff/pending` and its own wall and CPU time. `make blocks` runs the block benches at typical; `make function CORNER=slow_hot` runs another corner.

## Layout

`layout/vco_bank.py` draws vco_bank from the kit's PCells, and `make layout` writes `build/gds/vco_bank.gds`. The seven units stand in a row in the common-centroid order 2 1 2 0 2 1 2. The tankp capacitors lie above the tank axis and the tankn capacitors below it, each under a 5.95 um TopMetal2 bus, and every unit is mirrored about that axis. Each switch sits on the axis between two substrate ties. Its five fingers give drainp and drainn three diffusion strips each, and a half turn maps the switch and its drain wiring onto themselves with the two drains exchanged. The bias legs run away from the axis, the 73.5 um legs to the inverted-gate rails at the top and bottom edges and the 44.1 um legs to a lift rail on each side, about two thirds of the way out. The inverters and gate drivers stand at the west end. The lift divider and its 20 um capacitor stand above them on the tankp side, and a Metal3 spine past the drivers joins the two lift rails. The drawn area is 13,030 um2 (75 by 173 um), most of it the 28 bias legs. `doc/vco_bank.png` is written from the GDS by `make pictures`.

![vco_bank layout](doc/vco_bank.png)

| port | layer | place |
|---|---|---|
| tankp, tankn | TopMetal2 | buses along the row, labelled at the west end |
| band2, band1, band0 | Metal2 | bottom of the driver block |
| vddd, gnd | Metal1 | driver block rails, west end |

The drain nets and the lift rail carry text labels with their schematic names (xu2_0/drainp, lift and so on), so that benches can probe them on the extracted netlist. `signoff/vco_bank.toml` holds the bank's DRC, LVS and the coverage_mismatch row on its extraction, with a planted layout fault.

The bank block bench at typical, schematic against extracted layout:

| figure | schematic | extracted |
|---|---|---|
| capacitance per side, code 0 (tankp, tankn) | 77.8, 77.8 fF | 114.6, 114.6 fF |
| capacitance per side, code 7 | 377.3, 377.3 fF | 392.3, 392.3 fF |
| average step | 42.78 fF | 39.67 fF |
| binary error | 0.08 % | 1.43 % |
| Q per side, code 0 | 39.8, 39.8 | 69.6, 69.7 |
| Q per side, code 7 | 21.2, 21.2 | 21.5, 21.5 |
| largest sg13_lv voltage, 0.8 V per side | 1.28 V | 1.22 V |

The extraction adds about 2.0 fF from each drain to gnd, 1.5 fF between the two drains of a switch, 0.7 fF to the gate rails and 0.7 fF to the drain's own bus, and 4.3 fF from each bus to gnd with 2.7 fF between the buses, so the off capacitance grows by 37 fF per side. The two sides differ by 0.04 fF at code 0. In the bank_match bench at typical this lowers the highest resonance from 5.752 to 5.633 GHz and the lowest from 4.333 to 4.307 GHz. That bench finds each resonance where the tank's phase wraps through 180 degrees between two points of its 5 MHz grid, so its resonances and overlaps are only resolved to that grid. Neither figure shows the loss of the bias legs as RC lines at 5 GHz, which the design failure notes give under "Bias legs as RC lines".
The extraction adds about 1.7 fF from each drain to gnd, 1.5 fF between the two drains of a switch and 0.4 fF to the gate rails, and 4.3 fF from each bus to gnd with 2.7 fF between the buses, so the off capacitance grows by 33 to 40 fF per side. In the bank_match bench at typical this lowers the highest resonance from 5.677 to 5.563 GHz and the lowest from 4.267 to 4.248 GHz. The even finger count of the switch (ng=4) gives drainn three diffusion strips and drainp two, which makes the 6 fF difference between the sides at code 0. Neither figure shows the loss of the bias legs as RC lines at 5 GHz, which the design failure notes give under "Bias legs as RC lines".
`make layout` draws every layout into `build/gds/`, and `make signoff` runs signoff on every configuration. `.ci/run` installs what it needs, runs the tests, draws the layouts and runs signoff, and prints `signoff/pending` and its own wall time. `make blocks` runs the block benches at typical; `make function CORNER=slow_hot` runs another corner.

## Layout

`layout/vco_core.py` draws the core from the kit's PCells and the fixed npn13G2 cell of its sg13g2_pr library, and wires them with plain rectangles and vias. The device sizes are named constants at its top and the placement is a table. `make layout` runs every script in `layout/` into `build/gds/`, `make pictures` draws `doc/vco_core.png` from the GDS with `layout/picture.py`, and `make rules` measures LU.b and the wide-line spaces with the project's own script.

![vco_core layout](doc/vco_core.png)

We draw the tankp half once and mirror it about the tank axis into the tankn half: the pair, its divider, the base feed, the tail and the emitter bleed. The shared C2 switch, the center tap and the drivers sit on the axis. Each npn13G2 of Nx 8 is eight fixed Nx 1 cells in two rows of four, which signoff's LVS matches as one device of Nx 8. Contacted substrate ties keep every N+ area within 20 um, the collectors included, without counting the npn cells' own rings. The cell is 212 by 108 um, 22,854 um2.

| port | layer | place |
|---|---|---|
| tankp, tankn | TopMetal2 | top edge, 10 um wide buses over C1 and the pair |
| ct | TopMetal2 | top edge on the axis, 28 um wide |
| vcc | Metal3 | below ct |
| vb | Metal3 | track along the bottom |
| en, band3 | Metal1 | driver inputs, bottom center |
| vddd | Metal1 | driver rail |
| gnd | Metal1 | rail along the bottom edge |

`signoff/vco_core.toml` runs DRC and LVS on the core and hands the function bench its extracted netlist, with the other blocks as schematics. Its run finds no DRC error, matches the schematic and ends in SIGNOFF PASS, with these figures at band 8 and amplitude code 4:

| corner | frequency, GHz | buffer swing, mVpp |
|---|---|---|
| tt | 4.968 | 1377 |
| slow_cold | 4.776 | 1245 |
| slow_hot | 4.788 | 843 |
| fast_cold | 5.175 | 1921 |
| fast_hot | 5.194 | 1355 |

The core's schematic without wire loads gives 5.042 GHz and 1386 mVpp at tt, and 4.853 GHz and 851 mVpp at slow_hot, so the drawn wiring lowers band 8 by about 70 MHz. Magic extracts 32 fF on each tank node, 50 fF on each emitter node and 55 fF on each switch node, where the schematic had estimated 8, 4 and 3 fF.

## Benches

| bench | kind | what it does |
|---|---|---|
| function | deck | whole circuit, band 8, amplitude code 4, vtune 0.6 V, kicked, frequency and swing in 15 to 25 ns |
| startup | command | amplitude trim at 27 C and 1.5 V, then an enable edge with a seeded noise current sized from .noise; band 0 at vtune 0.6 V and band 15 at 0.6 and 0 V, each seeded differentially and mainly in common mode; the small-signal loop gain of each tank at its enabled resonance |
| coverage | deck | 16 band codes at vtune 0 and 1.2 V, kicked, at amplitude code 6 |
| bank_match | deck | small-signal tank resonance per code at the tuning extremes, where the tank's susceptance rises through zero, 16 mismatch samples |
| stress | command | amplitude codes 0 and 7, bands 0 and 15, vtune 0 and 1.2 V; peak Vce of every npn13G2 that is not diode-connected, also per block, and the largest voltage across any sg13_lv device |
| amplitude | command | amplitude trim at 27 C and 1.5 V, then swing and vcc current at the corner at all 8 codes |
| drift | command | amplitude and band trim at 27 C and 1.5 V, then the mid-tuning frequency with vcc at 1.35 and 1.65 V, vddd at 1.14 and 1.26 V, at -40 and 105 C (8 extremes) |

A frequency, swing or start-up time counts only where a late window holds at least 300 mVpp at the buffer with an envelope steady within 2 %. Otherwise the measure fails, so a tank that rings down from its kick or a start-up stuck at the noise level cannot pass. The drift figure is half the local band step, plus any part of the trim residual beyond it, plus the largest shift from the 27 C, 1.5 V frequency, so it holds for any die, not only for the residual that this one happens to have.

## Documents

- `doc/design_review.rst`: the faults found in the plan, their fixes and the runs that cover them.
- `doc/failures.md`: design failures met on the way, with cause and fix.
