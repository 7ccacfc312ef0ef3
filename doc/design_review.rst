Design review
=============

The plan was reviewed before design work by reading and hand calculation. The table keeps each fault that held for the plan, what was done about it, and the run that covers it. The state column gives the figures of the sign-off run quoted in the README, where the core and the bank are simulated from their extracted layouts. Every run of ``signoff`` writes them to ``build/signoff/viecol/spec/table.md``.

Faults in the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - Start-up at the hot corners in band 15 at the lowest amplitude code. A 0.95 nH coil gave a loop gain below 1 there.
     - serious
     - The coil is 1.8 nH. C1 and C2 were raised to 2 pF in all, because the emitter's 1/gm shunts C2 and the negative conductance peaks at gm near w (C1 + C2). Start-up is measured at the code that the trim picks.
     - startup row at every corner, bands 0 and 15
     - met; band 15 at vtune 0 reads a loop gain of 1.31 at slow_hot and 1.72 at fast_hot, and every case starts within 13.53 ns
   * - R2
     - Supply current after trim. A resistor tail follows the swing, so the running current is well above the start-up current, and with no knee the 1 dB rule climbs to code 6.
     - serious
     - Budgets use the running current. Rct (150 ohm) drops vcc at the center tap so that the knee falls inside the trim range.
     - supply_current row; the amplitude bench prints swing and current at all 8 codes
     - met, 6.79 mA at code 0 at tt, where the swing clamps in band 3 (W3)
   * - R3
     - sg13_lv stress at fast_cold, band 0, code 7. Without a placed limit an off switch drain or a varactor gate sees 1.4 V or more.
     - serious
     - A knee placed by Rct, and in the one-ratio core by clamps from vcc. The bank and the varactor reach the tank through a capacitive divider, so that about 0.77 of the swing reaches an sg13_lv node.
     - mos_stress row; stress bench at the worst cases of a sweep at fast_cold
     - met, 1.296 V at fast_cold on the band3 gate; the swing clamps hold the tank, and an open bank switch sees at most 1.27 V (W1)
   * - R4
     - Vce peak at the fast corners. With the emitters at 0.1 to 0.2 V the plan's 1.5 V target could not be met.
     - serious
     - Rct lowers every Vce. n is 0.35, so the swing adds only (1 - 2n) of the amplitude.
     - vce_peak row at both fast corners, codes 0 and 7
     - met, 1.506 V at fast_cold in band 0 at code 0 (W1)
   * - R5
     - Low coverage edge at the fast corners. cap_bcs raises every frequency by 5.4 %.
     - serious
     - Band plan of 4.38 to 5.70 GHz at typical.
     - coverage_low and coverage_high at all five corners
     - met at every corner; lowest frequency 4.568 GHz at fast_hot, highest 5.351 GHz at slow_cold
   * - R6
     - Benches pass an oscillator that does not run. A tank below unity loop gain rings down from its initial conditions and still gives zero crossings.
     - serious
     - Every frequency, swing and start-up time counts only with 300 mVpp or more at the buffer in a late window and an envelope steady within 2 %, else the measure fails.
     - the weak-tail fault on the function bench; measurement tests with a decaying sine and a run stuck at the noise level
     - in place; the weak-tail fault fails the oscillates row
   * - R7
     - The startup deck at the cold corners with en low. Open tail switches leave the HBTs at zero current, where self-heating stalls.
     - serious
     - A 50 kohm rppd bleed per emitter keeps 10 to 20 uA in each HBT.
     - startup bench at both cold corners, which prints the disabled emitter voltage
     - in place
   * - R8
     - CI time. About 610 oscillator transients would not fit in the CI limit on 2 cores.
     - serious
     - Drift trims once per corner and reads its four extremes in the same bench. Kicked runs are 9 ns long and read from 4 to 9 ns.
     - CI wall time printed by .ci/run and quoted in the README
     - 3573 s of wall time on 8 cores and 14,781 s of CPU time in signoff; 8,732 ns of simulated transient time, counted by bench in the README
   * - R9
     - Tail current at slow_hot. The core bases take 7 to 14 % of the reference from vb.
     - minor
     - Kept inside the trim's reach. The bias bench prints the shift of vb and of the trim voltage under a 15 uA base load.
     - bias_block bench at tt and slow_hot
     - 15 % of the trim voltage, listed
   * - R10
     - A partial serial load latches a word with the old band bits in en and amp.
     - minor
     - The register copies only after exactly 8 bits.
     - an Icarus case that requires the outputs unchanged
     - met; the logic bench loads 4 bits after reset and finds the reset word kept

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - S1
     - Nothing forces the halves into antiphase. Each half is a whole Colpitts, and a center tap grounded at RF gives the common mode the same tank resistance. Runs started differentially never excite it.
     - serious
     - The inductor model couples its halves with k = 0.5, so the common mode sees a quarter of the differential inductance per side. Rct and a 30 ohm rppd in series with Cct make the common mode's tank resistance a few tens of ohms.
     - startup runs seeded mainly in common mode, bands 0 and 15
     - in place; the common-mode seeded runs settle in antiphase, and band 15 at vtune 0 with the common-mode seed is the slowest case at every corner (8.93 ns at tt)
   * - S2
     - One frame of the wrong length locks the trim register until reset, because the bit count is never cleared after a rejected frame.
     - serious
     - The count clears on every rising sclk with sle high, copied or not. The bench tests a short and a long frame, each followed by a good one.
     - logic bench
     - met; frames of 4, 7, 9, 16 and 24 bits, each followed by a good frame, and the planted fault count_kept_on_refusal is caught
   * - S3
     - A trim that takes the model's parameters from the die's own corner uses data that a tester does not have, and mistrims a cap_wcs die by 1.7 %.
     - serious
     - The model-based trim uses one fixed parameter set for all dies and scales the band step from the measured frequency. The drift bench runs at skewed corners with that set.
     - drift bench with the model-based trim, skewed-corner configuration
     - met; 1.19 to 1.54 % on the four skewed dies, 1.34 % at worst on the five corners
   * - S4
     - The drift row samples a few band-code residuals, not the worst one. A die between the corners can land at +0.9 % and miss.
     - serious
     - drift.error_pct is half the local band step, plus any mapping error, plus the largest shift from the 27 C, 1.5 V frequency.
     - drift row at tt, slow_cold and fast_hot
     - in place

Review of the first circuit
---------------------------

The first whole circuit was read block by block, with single runs on the schematic and hand calculation. Each finding below names the run that covers it. The state column gives the figures of the sign-off run quoted in the README, where the core and the bank are simulated from their extracted layouts.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - V1
     - Band 15 does not start at slow_hot and fast_hot (loop gain 0.81 and 0.97), and band 8 at code 4 rings down at slow_hot. The divider is only 0.29 of the tank's capacitance in band 15, the flat tail current lets gm fall at 105 C, the rppd tail costs a fifth of the negative conductance, and ct sits below vb at 1.35 V.
     - serious
     - band3 switches a C2 section in the core in place of eight bank units, so Cs/Ctot reaches about 0.5 in band 15. An rsil segment in the replica's trim string gives the tail current a PTAT share. The tail is 135 ohm with its switch, and Rct is 45 ohm, which keeps ct above vb at slow_hot.
     - startup, oscillates and coverage rows at every corner; the startup bench prints the loop gain of each case
     - met at every corner; band 15 at vtune 0 reads a loop gain of 1.31 at slow_hot and 1.72 at fast_hot, and every start-up case settles within 13.53 ns
   * - V2
     - The tank swings 0.13 V per side at slow_hot, band 8, code 6, which puts the phase-noise row out of reach.
     - serious
     - The PTAT share and the stronger core. The model then found band 7 the worst for phase noise at slow_hot, and the pair went from Nx 8 to Nx 16 for its base resistance and flicker corner.
     - amplitude bench (tank amplitude per side at every code); phase_noise row
     - met; -109.1 dBc/Hz at slow_hot in band 15 (model, Leeson estimate with FM) at the trimmed code 0, with 0.47 V per side in band 1
   * - V3
     - The buffer followers reach a Vce of 1.65 V at fast_cold, band 0, code 7, and the stress bench measured only the core pair.
     - serious
     - A shared 100 ohm collector resistor with decoupling holds the followers' Vce near vcc - 0.2 V even where one side cuts off. The stress bench takes every npn13G2 that is not diode-connected and fails if it finds fewer than four.
     - vce_peak row
     - met, 1.506 V at fast_cold on the core pair in band 0, 1.493 V on the followers
   * - V4
     - The trim finds no knee, so the 1 dB rule returns code 6 on every die.
     - serious
     - The 45 ohm Rct and the larger current moved the onset of limiting to codes 2 and 3 at 27 C and 1.5 V, where the swing flattens. The one-ratio core limits its swing with clamps from vcc instead, and its Rct is 64 ohm.
     - amplitude bench at every corner, swing and mos_stress rows
     - met; the clamps hold the swing on code 0 in the band that the trim picks, so the 1 dB rule returns code 0 on every die (W3)
   * - V5
     - Band 15 at vtune 0 has the least loop gain and no bench started it from noise.
     - serious
     - The start-up cases are band 0 at vtune 0.6, band 15 at vtune 0.6 and band 15 at vtune 0, each with a differential and a common-mode seed.
     - startup row
     - met, 13.53 ns at worst (slow_hot)
   * - V6
     - bank_match read each resonance at the phase wrap, good to half a grid step.
     - minor
     - The probe is reversed, and the resonance is read where the tank's susceptance rises through zero.
     - coverage_mismatch row
     - met at tt, 28.0 MHz; the row now runs at every corner and misses at slow_hot (W2)
   * - V7
     - The drift bench tied vddd to vcc.
     - minor
     - vcc and vddd are crossed at both temperatures, eight extremes.
     - drift row
     - met, 1.34 % at worst (tt)
   * - V8
     - The loop-gain read compared two frequencies.
     - minor
     - Both admittances are read where the enabled tank's susceptance crosses zero.
     - startup bench
     - in place

Review of the whole circuit
---------------------------

Once every row had been signed off on the extracted core and bank, the whole circuit was read again as a designer would, with single runs at one corner to settle doubts. Five findings show a signed-off row resting on cases that are not the worst, or on a netlist that leaves out what sets the figure. Three of them come from one cause: band3 switches only C2, so the core runs at two feedback ratios, about 0.65 in bands 0 to 7 and 0.40 in bands 8 to 15. The state column gives the figures of the sign-off run quoted in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - W1
     - mos_stress and vce_peak in band 8 at fast_cold, which the stress bench never ran. The open switch of the bank's bit-0 unit sees 1.58 V drain to drain and the core pair's Vce reaches 1.58 V.
     - serious
     - One feedback ratio in every band, with a C1 section switched with the C2 section, and swing clamps from vcc that place the knee alike at every corner. The stress bench runs the cases that a recorded sweep at fast_cold found worst for each device class.
     - mos_stress and vce_peak rows, whose descriptions now name every band and amplitude code; ``make stress-sweep``
     - met; the largest sg13_lv voltage is 1.296 V, the band3 gate at fast_cold in band 8 on code 7, with 1.277 V on a bank switch's gate and 1.226 V on a varactor; vce_peak 1.506 V on the core pair at fast_cold in band 0 on code 0 (design failure notes, "Stress cases with one feedback ratio")
   * - W2
     - Coverage under mismatch at slow_cold. Four of the 16 seeds leave gaps, because vmid comes from two small rhigh legs and moves the band ends by about 15 MHz.
     - serious
     - A vmid that mismatch cannot move, and a nominal overlap that leaves room for it at every corner.
     - coverage_mismatch row, now at every corner
     - open, -32.7 MHz at slow_hot (15 of 16 seeds), between bands 7 and 8; met at the other corners, 10.7 MHz at slow_cold. The bench holds the core off, which leaves the closed C1 switches little overdrive at slow_hot, and one seed read with the core on its static bias overlaps by 2.6 MHz (design failure notes, "Mismatch bench with the core held off")
   * - W3
     - The amplitude trim read its knee in band 8 while the part runs in bands 0 to 7, where the swing has no knee.
     - serious
     - The trim reads the band 8 frequency first, picks the band code, and then sweeps the amplitude at that band code, as the specification orders the readings. The clamps give every band its knee.
     - swing and phase_noise rows; the trim's tests
     - met; the clamps limit the swing on code 0 already in every band at 27 C, so the trim picks code 0 on every die
   * - W4
     - The phase-noise estimate leaves out the bias noise that the pushing turns into FM.
     - serious
     - The model adds the FM term from .noise on the bias at vb and the pushing from kicked runs with vb lowered. A 250 pF capacitor on vb filters the reference's noise.
     - phase_noise row
     - phase_noise met with the FM terms of vb, the bases and the varactor gates (Y2, Y4); the clamped core pushes its frequency by 160 to 900 MHz/V at the trimmed code, and the FM of vb comes over the Leeson term at four corners (X5); worst sum -106.37 dBc/Hz at fast_hot in the run of 02a2311
   * - W5
     - The rhigh bias legs are lumped, though at 5 GHz each is an RC line.
     - serious
     - Every long rhigh leg written as a few series segments, and the band plan re-centred against it.
     - coverage rows
     - open
   * - W6
     - The tank is loaded to about half the coil's Q in every band, and the worst Leeson figure sits 1.3 dB from the limit.
     - serious
     - A loss budget by block from the model's own .ac runs, and a divider and tails that hold the loaded Q at 8 or more in every band at tt.
     - phase_noise and phase_noise_stretch rows; the model bench prints the budget
     - met; with the varactor's loss divided among its 22 gate straps per side (Y3), the model bench at tt reads a loaded Q of 8.03 to 9.13 at mid tuning, where it read 6.8 to 7.1
   * - W7
     - Band codes do not fall monotonically in frequency, since band 8 sits above band 7.
     - minor
     - A divider step that equals eight bank steps at mid band.
     - coverage rows; the model bench prints the 16 frequencies
     - met at the trimmed code 0 in single runs of the schematic at every corner and of the extracted core at slow_cold, slow_hot and fast_hot, where band 8 runs 31, 92 and 94 MHz below band 7 at vtune 0; on code 6, where the coverage bench runs, band 8 sits 74 MHz above band 7 at slow_cold (X3)
   * - W8
     - Coverage runs at amplitude code 6, not at the trimmed code.
     - minor
     - The coverage bench runs at the code that the trim picks on that die.
     - coverage rows
     - done by Y5; the coverage bench reads the trimmed code 0

Review of the one-ratio core
----------------------------

The one-ratio core changes the architecture, so the whole circuit was read again with single runs at one corner, as for the first circuit. The findings below came out of the attempts that the design failure notes give under "One feedback ratio with swing clamps".

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - X1
     - A C1 switch whose gate is fed through a resistor follows the emitter's swing above vddd, to 1.69 V against the substrate at fast_cold in band 8.
     - serious
     - Both C1 switches take their gates from band3_gate itself, where the two sides' swings cancel. Their open capacitance then loads the top band, so the switch is 240 um.
     - mos_stress row, divider switch class
     - met; the divider switch class reads 1.296 V at most, at its gate
   * - X2
     - The band3 gate's ripple over vddd reads 1.302 V at fast_cold in band 8 on code 7, with 0.9 pF on it.
     - serious
     - 1.5 pF on band3_gate. The ripple comes mostly from the extracted wiring and the start of the run, and a wider driver does not lower it.
     - mos_stress row, case of code 7 in band 8
     - met with 4 mV to spare, 1.296 V
   * - X3
     - The closed C1 switch has its source on the emitter. At slow_cold on code 7 its overdrive falls to 0.13 V at the emitter's peak, and band 8 rises above band 7 from code 3 up.
     - minor
     - None in the core. The trim picks code 0, where the frequency still falls with the band code. A larger switch would lower the top band, and a gate above vddd would exceed the sg13_lv limit at fast_cold.
     - coverage rows at the trimmed code, once the coverage bench runs it (W8)
     - open; band 8 sits 74 MHz above band 7 at slow_cold on code 6 in the coverage bench
   * - X4
     - The model's frequency falls 0.8 to 1.9 % short of the transients at tt, because the clamped core runs with more current than balances the loss and the frequency rises with it.
     - serious
     - The model runs the core on its own bias with an equivalent tank and subtracts the large-signal capacitance that this run gives. The tester's band table takes band 8 at the reading's amplitude code from the same runs.
     - model_agreement row; drift row
     - met; the worst model error is 0.46 % (slow_cold); drift 1.34 % at tt and 1.19 to 1.54 % on the skewed dies
   * - X5
     - The pushing at the trimmed code reaches 500 to 800 MHz/V, so the FM of the noise at vb comes above the Leeson term.
     - serious
     - None that holds. A series resistor between the replica and vb filters the reference but takes up to half of the current at slow_hot through the base current's drop, and less current does not lower the pushing in band 0. Even with a noiseless bias, the base current's shot noise in the 250 pF leaves band 8 at slow_cold at about the budget (design failure notes, "Attempts to bring the FM term 10 dB under the Leeson term").
     - phase_noise row; the model bench prints both terms
     - open; the FM of vb is up to 6.3 dB over the Leeson term (slow_cold, band 8); phase_noise met at every band code and tuning point, -106.37 dBc/Hz at fast_hot in the run of 02a2311

Review of the varactor and its bias
-----------------------------------

With every locked row but one met, the varactor and its bias were read again at the operating point. Three rows stood on a tank that was not the part's. The state column gives the figures of the CI run of 02a2311 quoted in the README, on the extracted core and bank, where it names no other run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - Y1
     - The tuning curve's edge sits near vtune 0.1 V. In band 3 at tt, 104 of the band's 136 MHz lie below 0.3 V, and a loop that holds the part at 0.6 V can follow 23 MHz upward.
     - serious
     - Two varactor slices per side, with their gates at 0.5 and 0.7 of vddd, put edges near vtune 0.1 and 0.4 V. A gate bias that put an edge at mid tuning would take the gate past 1.3 V to the body at fast_cold, and the gate on vtune with the source and drain biased lost a quarter of the tuning range on the RF model (design failure notes, "Varactor slices").
     - the model bench's tuning gains at five points per band; the stress rows over every band and amplitude code at fast_cold
     - open; band 3 at tt reads 5.039, 5.101, 5.144, 5.152 and 5.162 GHz, 18 MHz above mid tuning; the gain between 0.2 and 1.0 V lies at 0.295 to 1.705 times each band's average, against 0.4 to 2.5; the varactor's largest voltage is 1.224 V
   * - Y2
     - The varactor gates carry 25.5 nV/rtHz at 1 MHz from the rhigh divider and the 10 kohm rhigh gate legs, and the model reads the phase noise at mid tuning only.
     - serious
     - An rppd ladder for vmid and vhigh with a 100 pF PMOS filter on each node, and 4 kohm rppd gate legs. The model reads the noise at each gate from .noise on the running bias, with its slice's gain, at every band code and tuning point.
     - phase_noise and phase_noise_stretch rows; the model bench prints the gates' FM apart
     - partly met; each gate reads 8.8 nV/rtHz, 8.1 of it its own leg's; the gates' FM lies 6.5 dB under the Leeson term at tt and 0.8 dB under it at slow_cold, both in band 0 at vtune 0.3 V, against the budget's 10 dB
   * - Y3
     - The transients run the varactor's quasi-static model (Q about 137) and the model its RF model (Q about 4), so start-up and phase noise stand on two tanks.
     - serious
     - 22 instances of 15 um per side, one gate strap each, with the RF model's loss as a 5.3 ohm resistor in series with each slice in every bench, since the RF model stops the transients at their first step. The start-up bench sweeps the loop gain over every band code and both tuning ends and starts the least case as well, A longer rfixed segment in the replica would lift the least loop gain to 1.3, but it raises the clamped core's pushing, and at 230 um the phase noise at slow_cold read -104.4 dBc/Hz.
     - startup row
     - startup met; the least loop gain at slow_hot is 1.24, in band 7 at vtune 0, against the design's 1.3
   * - Y4
     - Each base carries 6.76 nV/rtHz against vb's 5.30, and the FM term reads vb alone.
     - serious
     - The model reads the noise at each base, splits it into vb's share and the feed's own, and takes half of the pushing for each side's own share, the two sides uncorrelated.
     - phase_noise row
     - met in the model; the bases' own share reads 4.19 nV/rtHz each at tt
   * - Y5
     - The coverage bench reads amplitude code 6 while its rows hold at the trimmed code 0.
     - serious
     - The coverage bench runs code 0, which the amplitude bench prints as the trimmed code at every corner.
     - coverage rows
     - open; in the run of 02a2311 the highest frequency reads 5.248 GHz at slow_cold and 5.268 GHz at slow_hot, and the overlap between bands 7 and 8 -16.1 MHz at slow_hot and -0.2 MHz at fast_hot, until the band plan is re-centred
   * - Y6
     - Enable soon after power-up. iref alone charges the 250 pF on vb.
     - minor
     - The datasheet asks for en 7.5 us after power-up.
     - bias block transients from zero supplies, outside CI
     - in place; vb within 0.1 % after 7.4 us
