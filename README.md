# Viecol

Viecol is a trimmed 5 GHz differential Colpitts VCO hard macro in IHP SG13G2, the local oscillator of a point-to-point radio transceiver. Two npn13G2 transistors in common base drive a center-tapped 1.8 nH tank. A 4-bit MIM band bank sets the coarse frequency and a MOS varactor pair on vtune the fine one. A replica biases the bases, and its 3-bit trim lets the tester set the amplitude just below voltage limiting, which a resistor drop at the center tap places inside the trim range. Emitter followers drive the prescaler input.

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

Each block is one hand-written SPICE subcircuit in `spice/`, and `spice/vco.spice` wires them. The trim register (vco_trim), the Python model and the layouts are not built yet; `signoff/pending` lists them.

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

RESULTS_TABLE

## Use

The tools are the ones on the project's machines: ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool. signoff runs every bench at the five corners and holds each figure to the specification. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Run the whole circuit at typical (band 8, amplitude code 4, vtune 0.6 V), which prints frequency and swing:

    make function

Pass the tests:

    make test

`make signoff` runs signoff on every configuration, and `.ci/run` installs what it needs, runs the tests and signoff, and prints `signoff/pending` and its own wall time. `make blocks` runs the block benches at typical; `make function CORNER=slow_hot` runs another corner.

## Benches

| bench | kind | what it does |
|---|---|---|
| function | deck | whole circuit, band 8, amplitude code 4, vtune 0.6 V, kicked, frequency and swing in 15 to 25 ns |
| startup | command | amplitude trim at 27 C and 1.5 V, then an enable edge with a seeded noise current sized from .noise; bands 0 and 15, seeded differentially and mainly in common mode |
| coverage | deck | 16 band codes at vtune 0 and 1.2 V, kicked, at amplitude code 6 |
| bank_match | deck | small-signal tank resonance per code at the tuning extremes, 16 mismatch samples |
| stress | command | amplitude codes 0 and 7, bands 0 and 15, vtune 0 and 1.2 V; peak Vce of the pair and the largest voltage across any sg13_lv device |
| amplitude | command | amplitude trim at 27 C and 1.5 V, then swing and vcc current at the corner at all 8 codes |
| drift | command | amplitude and band trim at 27 C and 1.5 V, then the mid-tuning frequency at 1.35 V with 1.14 V, 1.65 V with 1.26 V, -40 and 105 C |

A frequency, swing or start-up time counts only where a late window holds at least 300 mVpp at the buffer with an envelope steady within 2 %. Otherwise the measure fails, so a tank that rings down from its kick or a start-up stuck at the noise level cannot pass. The drift figure is half the local band step, plus any part of the trim residual beyond it, plus the largest shift from the 27 C, 1.5 V frequency, so it holds for any die, not only for the residual that this one happens to have.

## Documents

- `doc/design_review.rst`: the faults found in the plan, their fixes and the runs that cover them.
- `doc/failures.md`: design failures met on the way, with cause and fix.
