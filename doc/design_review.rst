Design review
=============

The plan was reviewed before design work by reading and hand calculation. The table keeps each fault that held for the plan, what was done about it, and the run that covers it. The state column says where the covering run stands on the schematic today; figures are in the README's table of results and in ``build/signoff/viecol/spec/table.md`` after a run of ``signoff``.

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
     - open: band 15 loop gain 0.81 at slow_hot and 0.97 at fast_hot
   * - R2
     - Supply current after trim. A resistor tail follows the swing, so the running current is well above the start-up current, and with no knee the 1 dB rule climbs to code 6.
     - serious
     - Budgets use the running current. Rct (150 ohm) drops vcc at the center tap so that the knee falls inside the trim range.
     - supply_current row; the amplitude bench prints swing and current at all 8 codes
     - met, 5.43 mA at code 6; no knee inside the codes at tt
   * - R3
     - sg13_lv stress at fast_cold, band 0, code 7. Without a placed limit an off switch drain or a varactor gate sees 1.4 V or more.
     - serious
     - Rct places the knee. The bank and the varactor reach the tank through a capacitive divider, so that about 0.6 V of the swing reaches an sg13_lv node.
     - mos_stress row; stress bench at codes 0 and 7, bands 0 and 15, vtune 0 and 1.2
     - met, 1.28 V at fast_cold
   * - R4
     - Vce peak at the fast corners. With the emitters at 0.1 to 0.2 V the plan's 1.5 V target could not be met.
     - serious
     - Rct lowers every Vce. n is 0.35, so the swing adds only (1 - 2n) of the amplitude.
     - vce_peak row at both fast corners, codes 0 and 7
     - met, 1.52 V at fast_cold
   * - R5
     - Low coverage edge at the fast corners. cap_bcs raises every frequency by 5.4 %.
     - serious
     - Band plan of 4.38 to 5.70 GHz at typical.
     - coverage_low and coverage_high at all five corners
     - met at tt and the cold corners; not measured at the hot corners, where the upper bands do not oscillate
   * - R6
     - Benches pass an oscillator that does not run. A tank below unity loop gain rings down from its initial conditions and still gives zero crossings.
     - serious
     - Every frequency, swing and start-up time counts only with 300 mVpp or more at the buffer in a late window and an envelope steady within 2 %, else the measure fails.
     - the weak-tail fault on the function bench; measurement tests with a decaying sine and a run stuck at the noise level
     - in place; signoff counts the weak-tail catch only once the oscillates row passes at slow_hot
   * - R7
     - The startup deck at the cold corners with en low. Open tail switches leave the HBTs at zero current, where self-heating stalls.
     - serious
     - A 50 kohm rppd bleed per emitter keeps 10 to 20 uA in each HBT.
     - startup bench at both cold corners, which prints the disabled emitter voltage
     - in place
   * - R8
     - CI time. About 610 oscillator transients would not fit in the CI limit on 2 cores.
     - serious
     - Drift trims once per corner and reads its four extremes in the same bench. Reads are 20 ns from a kick.
     - CI wall time printed by .ci/run and quoted in the README
     - 1219 s on 8 cores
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
     - not built yet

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
     - in place; where the core starts, the common-mode seeded runs settle in antiphase (27.0 ns against 22.9 ns in band 15 at tt)
   * - S2
     - One frame of the wrong length locks the trim register until reset, because the bit count is never cleared after a rejected frame.
     - serious
     - The count clears on every rising sclk with sle high, copied or not. The bench tests a short and a long frame, each followed by a good one.
     - logic bench, when the register is built
     - not built yet
   * - S3
     - A trim that takes the model's parameters from the die's own corner uses data that a tester does not have, and mistrims a cap_wcs die by 1.7 %.
     - serious
     - The model-based trim uses one fixed parameter set for all dies and scales the band step from the measured frequency. The drift bench runs at skewed corners with that set.
     - drift bench with the model-based trim, skewed-corner configuration
     - not built yet
   * - S4
     - The drift row samples a few band-code residuals, not the worst one. A die between the corners can land at +0.9 % and miss.
     - serious
     - drift.error_pct is half the local band step, plus any mapping error, plus the largest shift from the 27 C, 1.5 V frequency.
     - drift row at tt, slow_cold and fast_hot
     - in place
