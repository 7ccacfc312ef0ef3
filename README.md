# Viecol

Viecol is a trimmed 5 GHz differential Colpitts VCO hard macro in IHP SG13G2, the local oscillator of a point-to-point radio transceiver. Two npn13G2 transistors in common base drive a center-tapped 1.8 nH tank through a C1/C2 divider at their emitters. The band code's top bit switches a section of C1 and a section of C2 together, so the divider keeps one feedback ratio in all 16 bands, and a 3-bit MIM bank with one switch across both sides of each unit sets the rest of the coarse frequency. A MOS varactor pair on vtune sets the fine one. A replica biases the bases, and its 3-bit trim lets the tester set the amplitude near the onset of voltage limiting. A diode from vcc to each side of the tank places that limit. Emitter followers drive the prescaler input.

```
                 vcc
                  |
                 Rct 64 ohm, Cct with its damping resistor      (vco_core)
                  |
             +----ct----+          vco_ind: lumped, 1.8 nH differential, Q 15 at 5 GHz, k 0.5
             |          |
       tankp +          + tankn
 vco_core  --+----------+--   npn13G2 pair, C1/C2 divider, C1 and C2 sections switched by band3,
             |          |     rppd tails, enable switches, emitter bleeds, clamps from vcc
 vco_bank  --+ band2..0 +--   7 cap_cmim unit pairs, one sg13_lv switch across each pair,
             |          |     bias legs to a 0.16 V lift rail
 vco_var   --+  vtune   +--   two sg13_lv varactor slices behind cap_cmim, gates on vmid and vhigh
 vco_buf   --+----------+--   emitter followers --> outp, outn (50 fF and 2 kohm each)
                 vb | vmid | vhigh | vbuf
 vco_bias  iref, amp2..0 --> replica npn13G2 with rsil and rppd trim string, 250 pF on vb,
                             rppd gate ladder with 100 pF filters, buffer bias
```

Each block is one hand-written SPICE subcircuit in `spice/`, and `spice/vco.spice` wires them. vco_core and vco_bank are drawn (see Layout), and every bench simulates their extracted netlists. The other blocks are schematics with estimated wire loads. The trim register `rtl/vco_trim.sv` sets band, amp and en, and the Python package `viecol/` holds the measurements, the model with its Leeson phase-noise estimate and the tester's trim. The datasheet is `doc/datasheet.md`.

## How the core starts at 105 C

The core's negative conductance cannot exceed w Cs / 2, where Cs is the divider's series capacitance, so a divider sized for the top band is too small for the bottom one. band3 therefore closes a 20.3 um C1 section and a 27.2 um C2 section in bands 8 to 15, which take the place of the bank's eight top-bit units. Switching both keeps the emitter's share of the tank swing near a third in every band, where switching C2 alone gave 0.51 in bands 0 to 7 and 0.36 in bands 8 to 15. The fixed part of the replica's trim string is rsil, whose +3100 ppm/K gives the tail current a PTAT share, so gm holds at 105 C where the coil loses most. The tails are 115 ohm rppd, sized for a start-up loop gain of 1.3 in band 7 at slow_hot on amplitude code 0 with the varactor on its quasi-static model. With the varactor's RF loss in every bench the least loop gain there reads 1.24, in band 7 at vtune 0, and a longer replica segment that would restore 1.3 raises the pushing past what the phase noise at slow_cold allows. The pair is Nx 16 per side, whose lower base resistance and flicker corner hold the phase noise at 105 C. The design failure notes give the attempts that led here under "No start-up at the hot corners in band 15".

## How the swing is limited

A diode-connected npn13G2 from vcc to each side of the tank conducts once the tank falls about a Vbe below vcc. The swing per side then stops near Vbe - (vcc - ct), which follows the clamp's Vbe and the drop across the 64 ohm center-tap resistor, but not vcc. The earlier core limited its swing where the collector's lowest point forward-biased the pair's base-collector junction, a knee that followed ct and so vcc, and it moved by about 0.5 V per side between fast_cold and slow_hot. The clamps conduct at the troughs of the tank voltage, where the phase is least sensitive to what they inject. In the trim's band at 27 C the swing is already limited on amplitude code 0, so the trim picks code 0 on every die, and the clamps absorb the current that the hot corners need for start-up. The center-tap resistor is the smallest that keeps the pair's Vce at 1.5 V on code 0 at fast_cold. The two C1 switches take their gates from band3_gate, where the two sides' swings cancel, so the gates stay an RF ground and never ride the emitters above vddd. The design failure notes give the attempts under "One feedback ratio with swing clamps".

## How the varactor tunes

Each side of the tank carries two varactor slices. A slice is eleven sg13_lv_nmos instances of 15 um with their sources and drains on vtune, behind a 220 fF cap_cmim, with its gates biased through a 4 kohm rppd leg. The lower slice's gates sit at vmid, half of vddd, and the upper slice's at vhigh, 0.7 of vddd, so their edges fall near vtune 0.1 and 0.4 V. A single gate bias high enough to put the edge at mid tuning would take the gate past the sg13_lv limit to the body at the top of its swing, so the curve stays steeper below mid tuning than above it. The bias block makes vmid and vhigh with an rppd ladder on vddd, each node filtered by a 100 pF PMOS capacitor, since the noise at the gates turns into FM through the tuning gain.

Every bench runs one varactor. The kit's RF model stops the transients at their first step, so each slice runs on the quasi-static model with a 5.3 ohm series resistor, the largest loss that the RF model adds over the tuning range at 5 GHz. The model bench takes its tank load from the same netlist. The design failure notes give the attempts under "The varactor on the kit's RF model", "Varactor slices" and "Quiet varactor bias".

## What is open

The core now has one feedback ratio, and the stress rows are met over every band and amplitude code. Several things stay open, each on `signoff/pending` with its figure. The FM of the noise at vb comes above the Leeson term, because the clamped core pushes its frequency by 160 to 900 MHz/V of vb at the trimmed code (design review X5). Three attempts to filter it or to run with less current did not hold. The tuning curve is steeper below mid tuning than above it, and the FM of the varactor gates' noise comes within 0.8 dB of the Leeson term at slow_cold, where the design aims to stay 10 dB under it (design review Y1 and Y2). The coverage bench now reads the trimmed amplitude code, where the slow corners leave gaps at the top of the range and between bands 7 and 8. The band plan still needs the bias legs as RC lines, a vmid that mismatch cannot move, and a mismatch bench that reads the tank with the core biased as it runs (design review W2, W5, X3 and Y5).

## Ports

| port | direction | level | function |
|---|---|---|---|
| vcc | supply | 1.35 to 1.65 V | core, tank, buffer |
| vddd | supply | 1.14 to 1.26 V | switch gates, drivers, varactor gate ladder, lift rail |
| gnd | supply | 0 V | |
| iref | input | 100 uA into the macro | replica bias, from a PMOS mirror on vcc |
| en | input | vddd logic | tail switches and buffer on |
| band3..band0 | input | vddd logic | band code, 15 is the lowest frequency; band3 goes to the core, band2..band0 to the bank |
| amp2..amp0 | input | vddd logic | amplitude trim code |
| vtune | input | 0 to 1.2 V | fine tuning, frequency rises with vtune |
| outp, outn | output | 0.3 Vpp differential or more | to the prescaler, 50 fF and 2 kohm per side |

## Results

The figures come from the run of `.ci/run` on a clean clone of commit 02a2311, on 8 cores. Later commits change only documents, the datasheet's plots and the wording of the pending list. It ended in SIGNOFF PASS on skewed, vco_core and vco_bank, and in SIGNOFF FAIL on viecol. Its spec check was open, with everything that failed on the pending list: coverage_high at both slow corners, coverage_overlap at slow_hot and fast_hot, and coverage_mismatch at slow_hot. Its faults check failed only because the pending list still held the small_pair fault as uncaught, and the fault is now caught, at -105.7 dBc/Hz at slow_hot. A later commit removes that row from the pending list, and `.ci/run` has not been run on it. Every analog bench simulated the Magic extractions of vco_core and vco_bank, with capacitance only, and the schematics of the other blocks with their estimated wire loads. signoff's own table, which every run writes to `build/signoff/viecol/spec/table.md`, labels these rows "met on the schematic". The netlists it simulated are in `build/signoff/viecol/netlists`. Each cell gives the worst case at that corner.

| row | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | state |
|---|---|---|---|---|---|---|---|
| oscillates_tt, band 8 frequency, GHz | 4.7 to 5.3 at tt | 4.816 |  |  |  |  | met |
| oscillates, buffer swing, mVpp | 300 min | 1093 | 1125 | 799 | 1301 | 1044 | met |
| startup, t90, ns | 50 max | 12.17 | 11.99 | 20.86 | 10.64 | 16.78 | met |
| coverage_low, lowest frequency, GHz | 4.7 max | 4.279 | 4.110 | 4.134 | 4.461 | 4.485 | met |
| coverage_high, highest frequency, GHz | 5.3 min | 5.440 | 5.248 | 5.268 | 5.615 | 5.655 | missed at both slow corners |
| coverage_overlap, MHz | 0 min | 16.9 | 14.9 | -16.1 | 31.7 | -0.2 | missed at slow_hot and fast_hot |
| coverage_mismatch, 16 samples, MHz | 0 min | 25.6 | 18.9 | -26.1 | 32.2 | 30.3 | missed at slow_hot |
| drift, % | 2 max | 1.34 | 1.31 |  |  | 1.56 | met |
| vce_peak, V | 1.6 max | 1.352 | 1.233 | 1.218 | 1.494 | 1.480 | met |
| mos_stress, V | 1.3 max | 1.225 | 1.219 | 1.212 | 1.294 | 1.280 | met |
| swing after trim, mVpp | 300 min | 1025 | 1097 | 835 | 1160 | 887 | met |
| supply_current after trim, mA | 8 max at tt | 6.65 |  |  |  |  | met |
| phase_noise, Leeson estimate with FM at 1 MHz, worst band and tuning point, dBc/Hz | -106 max | -108.8 | -108.1 | -108.5 | -109.1 | -106.4 | met (model) |
| phase_noise_stretch, dBc/Hz | -112 at tt | -108.8 |  |  |  |  | missed (model), stretch |
| model_agreement, % | 1 max | 0.19 | 0.35 | 0.29 | 0.27 | 0.40 | met |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | | | | met |
| flow_routed, flow_setup, flow_hold | 0 violations, slack 0 min | 0, 3.560 ns, 0.120 ns | | | | | met |

The band 8 frequency is held to the band at typical only, since the trim moves it. The drift bench reads all four supply and temperature extremes itself, so it runs at three corners only. The skewed configuration runs the drift bench on four dies whose transistors and passives are skewed apart. Its trim lands within the drift row on all four: 1.52 % (sf), 1.24 % (fs), 1.74 % (ss transistors, fast passives) and 1.43 % (ff transistors, slow passives).

The coverage rows now hold at the trimmed amplitude code 0, as their description says, and the varactor's 22 instances moved every band down by about 0.7 %. The highest frequency misses 5.3 GHz at both slow corners and the overlap between bands 7 and 8 misses at slow_hot, and by 0.2 MHz at fast_hot. These rows stand on the pending list until the band plan is re-centred, which is the next piece of work. The mismatch row misses at slow_hot, where all 16 seeds leave a gap. Its bench reads the small-signal resonance with the core held off, which misstates the band3 step there (design failure notes, "Mismatch bench with the core held off").

The stress rows cover every band code, amplitude code and tuning end, and the stress bench runs the worst case of each device class from a sweep at fast_cold (design failure notes, "Varactor slices"). The largest sg13_lv voltage is the band3 gate's ripple over vddd, 1.294 V at fast_cold in band 8 on code 7, and a varactor sees at most 1.224 V, vtune to body.

The phase noise is a Leeson estimate, which sits 2 to 5 dB from a Floquet result, with the FM of the noise at vb, at each base and at each varactor gate added as powers. The model reads it at every band code and tuning point, and the row holds the worst. At tt that is band 0 at vtune 0.3 V, -108.8 dBc/Hz, from a Leeson term of -114.6 dBc/Hz, the FM of vb at -111.6, of the bases at -116.7 and of the gates at -121.1. The worst corner is fast_hot, -106.4 dBc/Hz in band 0 at vtune 0.3 V, where the FM of vb reads -109.2 against a Leeson term of -112.2. The clamped core pushes its frequency by 160 to 900 MHz/V of vb at the trimmed code (design review X5), and the FM of vb stays over the Leeson term at four corners. The FM of the gates' noise comes within 6.5 dB of the Leeson term at tt and 0.8 dB at slow_cold, where the design aims for 10 dB (design review Y2).

The model bench prints the tuning gain at five points in every band. In band 3 at tt, where the tt die trims, the model reads 5.039, 5.101, 5.144, 5.152 and 5.162 GHz at vtune 0, 0.3, 0.6, 0.9 and 1.2 V, with gains of 207, 175, 86, 31 and 33 MHz/V. Between 0.2 and 1.0 V the gain lies at 0.295 to 1.705 times each band's average at tt, where the design aims for 0.4 to 2.5 (design review Y1).

The model runs the core on its own bias with an equivalent tank to find how far the running core's capacitance departs from its small-signal state, because the current above balance moves the frequency (design failure notes, "Model frequency with the clamped core"). Without that run the model read 1.9 % low at tt on the schematic.

The run took 4614 s of wall time and 17,826 s of CPU time (user and system, children included), 17,793 s of it in signoff. The faults took 2816 s of the whole circuit's run and its rows 1759 s. On a machine with two cores of this speed the sign-off part alone would take about 150 minutes, over the 120 minutes that CI may take. CPU seconds for the same runs differ about two-fold from one machine to the next, so we count CI's cost in simulated transient time as well, over every bench, corner, fault and skewed die:

| bench | ns a corner or die | runs | ns, this run | ns, run of b7c6d82 |
|---|---|---|---|---|
| function, with the weak_tail and wide_c1 faults | 14 | 15 | 210 | 210 |
| startup | 289, 355 at the hot corners | 5 | 1,577 | 1,185 |
| coverage | 304 | 5 | 1,520 | 1,440 |
| stress | 50 | 5 | 250 | 250 |
| amplitude | 81 at tt, 90 elsewhere | 5 | 441 | 441 |
| drift | 153 | 3 | 459 | 459 |
| drift on the skewed dies | 153 | 4 | 612 | 612 |
| model | 306 at tt, 297 elsewhere | 5 | 1,494 | 1,530 |
| small_pair fault (model bench) | 306 at tt, 342 at slow_hot, 297 elsewhere | 5 | 1,539 | 1,530 |
| no_vb_filter fault (model bench) | 306 at tt, 297 elsewhere | 5 | 1,494 | 1,530 |
| total | | | 9,596 | 9,187 |

The start-up bench now also starts the tank with the least loop gain, 52 ns a corner, and at both hot corners that tank's common-mode case has not settled by 26 ns and runs again to 66 ns. The coverage bench runs 9.5 ns where it ran 9 ns, since band 7 at vtune 0 at slow_hot had not settled to 2 % by the start of its window. The model bench reads band 8 at the reading's amplitude code only at tt, where the band table comes from, and saves 9 ns at every other corner. In the small_pair fault at slow_hot, kicked runs whose envelope still moved ran on, for 45 ns more. The function runs of the vco_core and vco_bank configurations (70 ns each) are in neither total. bank_match runs small-signal analyses only, and its mismatch samples cost CPU time but no transient time.

A simulated nanosecond costs more with the varactor's loss and its 22 instances a side. The function bench at tt, 14 ns, took 20.8 and 21.0 s of CPU time on b18ece6 and 21.3 and 22.5 s on 20f681f, on one machine while other runs shared it, about 5 % more.

The tester's trim at 27 C and 1.5 V picks band 3 on the tt die, band 1 on the slow dies and band 6 on the fast dies, and amplitude code 0 on every die. In band 3 at tt the swing reads 1025, 1033, 1037, 1038, 1038, 1036, 1033 and 1030 mVpp at codes 0 to 7, so the clamps already hold it on code 0, where the vcc current is 6.65 mA. The start-up bench reads the small-signal loop gain at the enabled tank's resonance at every band code and both tuning ends, and starts each listed tank from noise at the trimmed code:

| corner | trim code | loop gain, band 0, 0.6 V | band 15, 0.6 V | band 15, 0 V | least, band 7, 0 V | slowest case |
|---|---|---|---|---|---|---|
| tt | 0 | 2.73 | 2.02 | 1.97 | 1.67 | band 7, 0 V, common-mode seed, 12.17 ns |
| slow_cold | 0 | 3.43 | 2.27 | 2.24 | 1.97 | band 7, 0 V, common-mode seed, 11.99 ns |
| slow_hot | 0 | 2.07 | 1.28 | 1.26 | 1.24 | band 7, 0 V, common-mode seed, 20.86 ns |
| fast_cold | 0 | 3.35 | 2.89 | 2.83 | 2.11 | band 7, 0 V, common-mode seed, 10.64 ns |
| fast_hot | 0 | 2.14 | 1.68 | 1.64 | 1.36 | band 7, 0 V, common-mode seed, 16.78 ns |

The least loop gain sits in band 7 at vtune 0 at every corner, 1.24 at slow_hot against the design's aim of 1.3. A longer replica segment would lift it, but it raises the clamped core's pushing, and at 230 um the phase noise read -104.4 dBc/Hz at slow_cold (design failure notes, "The varactor on the kit's RF model").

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
| vco_core | 212 by 129 um | 27,306 um2 | `signoff/vco_core.toml` |
| vco_bank | 75 by 173 um | 12,894 um2 | `signoff/vco_bank.toml` |

Each configuration runs signoff's DRC and LVS on its cell and one bench on its extraction, with the other blocks as schematics, and carries a planted layout fault. Both end in SIGNOFF PASS with no DRC error and a matching netlist.

### vco_core

![vco_core layout](doc/vco_core.png)

We draw the tankp half once and mirror it about the tank axis into the tankn half: the pair, its divider with both switched sections and the C1 section's switch, the clamp, the base feed, the tail and the emitter bleed. C1 and the switched C1 section stand in a column above the pair under the tank bus, and the C1 switch lies turned in the gap between their lower plates. The shared C2 switch, the center tap, the band3 gate capacitor and the drivers sit on the axis. The C2 switch has five fingers, so a half turn maps it onto itself with its two drains exchanged. Each npn13G2 of Nx 16 is sixteen fixed Nx 1 cells in four rows of four, which signoff's LVS matches as one device of Nx 16. The rows share their collector bars, and a Metal1 strap joins the base bars of each side. Contacted substrate ties keep every N+ area within 20 um, the collectors included, without counting the npn cells' own rings.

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

The bank's extraction adds about 2 fF from each drain to gnd, 1.5 fF between the two drains of a switch and 0.7 fF to the gate rails, and 4.3 fF from each bus to gnd with 2.7 fF between the buses, so the off capacitance grows by 37 fF per side. The two sides differ by 0.04 fF at code 0. The core's extraction adds 53 fF on each tank node, 108 fF on each emitter node, 51 fF on each node of a C1 switch and 57 fF on each node of the C2 switch. About 38 fF of each emitter's share lies between it and its C1 switch's drain, in the switch's interleaved strips and the Metal2 over them.

At typical the function bench reads 5.012 GHz and 1130 mVpp on the schematics and 4.844 GHz and 1118 mVpp with both blocks extracted. At slow_hot it reads 4.819 GHz and 833 mVpp against 4.663 GHz and 821 mVpp. The schematic figures come from `signoff sim signoff/viecol.toml function --schematic` on commit dd8307e, and the extracted ones from the run under Results. Neither extraction carries resistance, so neither shows the loss of the bias legs as RC lines at 5 GHz or the via stacks in series with the bank's drains, which the design failure notes give under "Bias legs as RC lines" and "Via stacks in series with the bank's drains".

## Benches

| bench | kind | what it does |
|---|---|---|
| function | deck | whole circuit, band 8, amplitude code 4, vtune 0.6 V, kicked, frequency and swing read from 8 to 14 ns |
| startup | command | the tester's trim at 27 C and 1.5 V, then the small-signal loop gain at every band code at vtune 0 and 1.2 V and at the start-up tanks, with the enabled and disabled tank read at one frequency; then an enable edge with a seeded noise current sized from .noise, over 26 ns, in band 0 at vtune 0.6 V, band 15 at 0.6 and 0 V and the tank with the least loop gain, each seeded differentially and mainly in common mode; a case not settled by 26 ns runs on to 66 ns |
| coverage | deck | 16 band codes at vtune 0 and 1.2 V, kicked, at the trimmed amplitude code 0, read from 4 to 9.5 ns |
| bank_match | deck | small-signal tank resonance per code at the tuning extremes, where the tank's susceptance rises through zero, 16 mismatch samples |
| stress | command | the worst case of each device class from a recorded sweep at fast_cold (`make stress-sweep`), over 10 ns from a gentler kick; peak Vce of every npn13G2 that is not diode-connected and the largest voltage between two terminals of any sg13_lv device, also per class (bank switch, divider switch, varactor, other, core pair, follower); it fails if a class is empty |
| amplitude | command | the tester's trim at 27 C and 1.5 V, then swing, tank swing per side and vcc current at the corner at the trimmed band and amplitude code (at typical, all 8 codes of the trim sweep) |
| drift | command | the tester's trim at 27 C and 1.5 V, then the mid-tuning frequency with vcc at 1.35 and 1.65 V and vddd at 1.14 and 1.26 V crossed, at -40 and 105 C (8 extremes) |
| model | command | the tester's trim, then the model's block simulations at the corner (core at 26 base voltages, core .noise, .noise of the whole circuit at its running bias for the noise at vb, the bases, vmid, vhigh and the varactor gates, pair flicker corner, tank load per bank code and vtune and by block, with vmid and vhigh stepped for the gates' gain, coil, divider, kicked runs of the core on its bias with an equivalent tank for its large-signal capacitance, at the trimmed code and at the reading's code 4), the model's figures at every band code and tuning point with the Leeson term and each FM term apart, the tuning gains and the loss by block, kicked transients of all 16 band codes at mid tuning for the comparison, and of six of them with vb lowered by 10 mV for the pushing; band 8 at the reading's code for the tester's band table |
| logic | command | Icarus bench of vco_trim against a behavioural model, random and directed frames, and the reset test |
| flow | command | the kit's stock OpenROAD flow on vco_trim, then route violations and setup and hold slack at the slow and fast corners |

The tester's trim reads the frequency at band 8, amplitude code 4 (the trim register's reset word) and mid tuning, maps it through the model to the band code nearest 5.15 GHz, and then reads the buffer swing at all eight amplitude codes at that band code and picks the lowest code within 1 dB of the largest, as the specification orders the readings.

A frequency, swing or start-up time counts only where a late window holds at least 300 mVpp at the buffer with an envelope steady within 2 %. Otherwise the measure fails, so a tank that rings down from its kick or a start-up stuck at the noise level cannot pass. The drift figure is half the local band step, plus any part of the trim residual beyond it, plus the largest shift from the 27 C, 1.5 V frequency, so it holds for any die, not only for the residual that this one happens to have. The kicked and start-up runs were shortened after comparison runs, which the design failure notes give under "Shorter kicked transients" and "Shorter start-up runs".

## Documents

- `doc/datasheet.md`: pins, operating conditions, the inductor, the trim register and procedure, and every row at every corner, with plots.
- `doc/design_review.rst`: the faults found in the plan and in the first circuit, their fixes and the runs that cover them.
- `doc/failures.md`: design failures met on the way, with cause and fix.
