# Design failures

Each entry is a failure we met while building the circuit, with its cause and the fix. Figures are from schematic simulations at tt unless the entry says otherwise.

## Inductor coupled the wrong way

The first whole-core run oscillated at 10.3 GHz instead of about 6 GHz. Both halves of vco_ind were written from the tank node to the tap, so a differential current entered one dotted end and left the other, and the mutual term subtracted. The differential mode then saw 0.3 nH per side. We now write the tankn half from the tap outward, so a current from tankp to tankn enters both dotted ends.

## Initial condition across the tank

A `.ic` of 0.4 V across the tank made the first nanosecond swing by 9 V. The operating point holds the pinned voltages across the coil's 3.8 ohm, so the coil starts with about 100 mA of DC current. The benches now start the tank with a 100 ps current kick of 2 mA across it, about 0.4 V of differential charge, from the normal operating point.

## Too little divider capacitance

With C1 + C2 at 1 pF, the core started at tt but the small-signal tank impedance at slow_hot, band 8, code 4 had a positive real part, so it would not start from noise. The emitter's 1/gm (about 20 ohm) is below the reactance of C2, so the negative conductance gm C1 C2 / ((gm + 1/Re)^2/w^2 + (C1 + C2)^2) had passed its peak at gm = w (C1 + C2). C1 and C2 were raised to 0.6 and 1.1 pF, which puts the peak near 1.4 mA per side.

## Band bank pulled vmid to ground

The varactor's tuning range fell from 4 % at band 0 to 1 % at band 8. Each bank unit biased its drain from vmid through 106 kohm, so every closed switch drew about 6 uA from the 6 uA vmid divider, and vmid fell towards ground. The varactor gates then sat near 0 V and stayed depleted. Each unit now biases its drain from its own inverted gate drive through two 200 kohm legs, so an off drain sits at vddd/2 and an on drain draws nothing. vco_bank no longer takes vmid.

## Varactor RF model too slow for the benches

With 17 to 20 repeated varactor cells in the kit's RF model (rfmode 1), one 25 ns transient of the whole circuit ran for more than 10 minutes, because the non-quasi-static nodes hold the time step near 75 fs. The varactor is now one 240 um device per side in the quasi-static model, and the transient takes about 25 s. That model reads the varactor Q at about 340 where the RF model gives 50 to 60, so the tank Q in the transient benches is about 2.5 % optimistic at band 8. The phase-noise model must take the varactor Q from the RF model's .ac run.

## Buffer drivers without a supply

The first vco_buf used vddd inverters for its enable, but the cell has no vddd pin, so the switch gate floated at 0.56 V and 0.31 mA flowed with en low. en now drives the emitter switches directly, and a resistor-loaded inverter on vbuf makes the inverted enable.

## Buffer current with en low

With the emitter switches open, the 2 kohm prescaler load still drew about 0.1 mA per side, because the bases stayed at vbuf. A switch now pulls the base bias down with en low, and the current is in the pA range.

## Trim steps at the resistor corners

One rppd per trim bit gave step errors of 5 to 8 % at the corners, because the contact resistance is a different share of each bit. The string is now built from equal 250 ohm units with 40 um switches, and the step error is 4 % at most.

## Buffer current grows with swing

The buffer's resistive emitter loads rectify, so the 0.58 mA operating point became 0.76 mA per side with the tank running. The loads are sized from the transient average, not from the operating point.

## No start-up at the hot corners in band 15

In the first circuit band 15 did not start at 105 C. The loop gain there fell from 1.56 at slow_cold to 0.81 at slow_hot, and from 1.76 to 0.97 at the fast corners. Four causes added up. The tail current was flat in temperature, so gm = I/Vt fell by 233/378 from -40 to 105 C while the coil's loss grew 27 % from 27 to 105 C. The rppd tail cost about a fifth of the negative conductance (the same core with its tails AC-isolated read 1.01 instead of 0.81). Code 6 was not the optimum current either (code 7 read 0.85). Most of all, the divider was only 0.29 of the tank's capacitance in band 15 against 0.55 in band 0, and the core's negative conductance cannot exceed w Cs / 2, where Cs is the divider's series capacitance. At slow_hot the collector's DC level also sat 51 mV below vb (0.883 against 0.934 V), because the 150 ohm Rct that placed the knee at 1.5 V left no headroom at 1.35 V.

We read the loop gain as 1 - Re(Y_on)/Re(Y_off) of the differential tank admittance, both at the frequency where the enabled tank's susceptance crosses zero, in small-signal runs of the whole schematic at slow_hot, band 15, vtune 0. The attempts:

| attempt | change | loop gain, code 4 | loop gain, code 6 |
|---|---|---|---|
| first circuit | C1 0.7 pF, C2 1.3 pF, 120 ohm tail, 150 ohm Rct | 0.68 | 0.78 |
| 1 | one switch across both sides in each bank unit, at equal Q | | 0.78 |
| 2 | attempt 1 with C1 up to 1.0 pF and C2 up to 1.9 pF | | 0.76 to 0.83 |
| 3 | C2 section switched by band3 in place of the eight top-bit bank units (C1 1.36 pF, C2 0.87 or 2.2 pF) | 0.92 | 1.09 |
| 4 | attempt 3 with an rsil segment of about 2.5 kohm in the replica's trim string, a 135 ohm tail and a 45 ohm Rct | 1.44 | |

Attempt 1 left band 15 alone, because all of its units are on there, but it raised the top band from 5.80 to 6.01 GHz at typical and so freed about 85 fF of fixed capacitance. Attempt 2 showed why a fixed divider cannot help: Ctot grows with Cs, the frequency falls and the tank's Q falls with it. Attempt 3 raises Cs only where the tank is large. Attempt 4 gives the tail a PTAT share, since rsil has +3100 ppm/K, so gm holds at 105 C. With the smaller switched section that the band overlap later needed, the loop gain in band 15 at vtune 0 reads 1.34 at code 2 and 1.44 at code 4 at slow_hot, and 1.75 and 1.91 at fast_hot. V(ct) then sits 50 to 130 mV above vb at slow_hot over codes 1 to 4.

## Bands 0 to 7 swing less than bands 8 to 15

With C2 switched and C1 fixed, the feedback ratio n = C1/(C1 + C2) is 0.67 in bands 0 to 7 and 0.40 in bands 8 to 15. A Colpitts tank swings about 2 I Rp (1 - n), so the upper bands swing about half as much. At slow_hot band 7 swings 0.16 V per side and about 380 mVpp at the buffer in a kicked run at code 4. It passes the 300 mVpp measure, but with little margin. Switching C1 as well would hold n, but a switch in series with C1 sits in the feedback path. This stays open.

## Buffer follower Vce at the fast corners

In the first circuit the 55 fF coupling passed most of a 1 V tank swing to the follower base, the base rose above vcc and the follower's Vce reached 1.65 V at fast_cold. A capacitive divider at the base halved the buffer swing, which then failed the band 7 swing at slow_hot. A follower that cuts off at the bottom of each cycle lets its emitter fall to ground, so its Vce reaches the collector's voltage whatever the base does. The followers now share a 100 ohm collector resistor with 1.9 pF of decoupling. The sum of both currents flows there even while one side is off, so Vce stays near vcc - 0.2 V. The followers read 1.47 V at most at fast_cold in kicked runs.

## Bank switch drains below ground

With one switch across both sides of a unit, a closed switch's drains are no longer tied to its source at ground. They float on the bias legs and swing about 0.1 V below ground at fast_cold, band 15, code 7, against a gate at 1.26 V. The stress bench read 1.36 V. A lift rail at 0.16 V now ends each unit's bottom leg, with 200 kohm to the inverted gate and 120 kohm to the rail, so a closed switch's drains sit near 0.1 V and an open one's near 0.55 V. The core's switched C2 section takes its bottom legs from the emitters, for the same reason. The stress bench then read 1.288 V at fast_cold, at the core's C2 switch.

## Top-bit step larger in the transient than in small signal

The band3 step of the divider was sized from the small-signal resonance with the core off, which gave 88 MHz of overlap between bands 7 and 8 at typical. In kicked transients at slow_hot the overlap was -11 MHz, because the conducting emitter changes how much of C1 the tank sees. The switched section was cut from 31.5 to 29.5 um square, and the coverage bench then read 11.7 MHz of smallest overlap at slow_hot.

## Larger time steps move the frequency

To save CPU time we compared kicked transients with a 2, 4 and 6 ps maximum step at four corners and bands. Going from 2 to 4 ps moved the frequency by 0.25 to 0.4 %, far more than a tenth of the overlap margin. The benches keep 2 ps.

## Varactor gate stress at fast_cold

The stress bench read 1.49 V between a varactor's gate and its source and drain at fast_cold, band 0, vtune 1.2 V. A transient there showed the tank swinging 0.93 V per side, well past the 0.8 V that the plan expected, because the base-collector knee is soft: the collector falls to 0.1 V before the amplitude stops growing. It also showed the varactor gate's mean at 0.44 V instead of vmid (0.63 V), because a few uA of gate leakage flowed through the 106 kohm gate bias and the 100 kohm vmid divider, and the gate's lowest point reached -0.16 V. With a 10 kohm gate bias and 10 kohm divider legs, the gate's mean is 0.56 V and its lowest point -0.04 V, 1.26 V from vtune. A firmer amplitude limit at the fast corners is still open.

## Bias legs as RC lines

This one is open. Each rhigh bias leg of the bank and of the core's switched C2 section (73.5 um for 200 kohm, 44.1 um for 120 kohm) is poly with about 0.1 fF per um to the substrate, so at 5 GHz it is an RC line many times longer than its decay length (w R C is about 48). Its input admittance is then about 24 uS in phase and as much again in quadrature, where the kit's rhigh model, with its capacitance lumped at the two ends, gives 6 uS and 3.5 fF. We split each leg of the schematic bank into 20 rhigh segments of 3.675 um at tt: at code 0 the per-side Q at 5 GHz falls from 49.7 to 7.6, the per-side loss grows from 53 to 238 uS and the capacitance falls from 83 to 58 fF. Code 7 does not change, since the closed switches hold the drains. The extracted layout does not show it either, because Magic puts each leg's body capacitance on a node of its own. The added 185 uS per side is about 8 % of the tank's loss at 27 C in bands 0 and 8, less in the other bands and nothing in bands 7 and 15. No fix is chosen yet. The loss does not depend on the leg's length while w R C stays well above 1, so a shorter leg of the same width does not help.

## Shorter kicked transients

To bring CI's CPU time down we compared kicked transients of 20 ns (read from 12 to 20 ns) with 14 ns (read from 8 to 14 ns) on the schematic at eight cases over all five corners, bands 0, 7, 8, 14 and 15, both tuning ends and codes 2 and 6. The frequencies agreed within 0.5 MHz and the buffer swings within 4 mV, a tenth of the smallest overlap margin (11.7 MHz at slow_hot) and far inside the swing margin. The function, coverage, amplitude and drift benches now run 14 ns and read from 8 to 14 ns. The stress bench takes its peaks over the whole run, so we compared it alone at fast_cold, where its margins are least. Its peaks read 1.50998 and 1.28759 V over 20 ns against 1.50979 and 1.28759 V over 14 ns, and it now runs 14 ns too.

The model bench and the skewed dies then took CI's CPU time in signoff to 11,696 s, so we cut the kicked runs again, to 10 ns read from 5 to 10 ns, and left the function and stress benches at 14 ns. We compared the two windows on the same traces of a full spec run of the extracted circuit at this revision, since a run cut at 10 ns follows the same path up to its end. Over the 160 coverage traces the frequencies moved by 2.8 MHz at most, always at vtune 0, where the tank is still settling and the later window reads lower. The smallest overlap therefore reads 3.8 MHz at slow_cold from 5 to 10 ns against 5.6 MHz from 8 to 14 ns, and the shorter run errs on the safe side. The lowest and highest frequencies moved by 1.1 and 0.9 MHz. In the amplitude sweeps at the tester's conditions the swings moved by 3.3 mV at most and every corner's trim picked the same code. The model bench's 80 traces had already been compared, with 1.22 MHz, 5.5 mV of buffer swing and 0.07 dB of tank amplitude at most, and a window from 4 to 10 ns was refused because the late-window guard found six of them not yet steady.

The kick of 2 mA left the tank at about half its final swing, and most of the first 5 ns went into growing it. We raised the kick to 8 mA, which starts the tank much nearer its final swing. Kicked runs of 8 ns read from 3 to 8 ns failed at fast_cold in the model bench, where bands 10 to 15 at amplitude code 1 still grew by up to 3.0 % across the window, against the guard's 2 %. The kicked runs are now 9 ns, read from 4 to 9 ns, where the worst of the model bench's traces over all five corners grows by 1.1 %. On the extracted circuit, the smallest overlap reads 3.64 MHz at slow_cold against 3.76 MHz from the 10-ns runs, the model bench reads -107.27 dBc/Hz at slow_hot against -107.3 and a model agreement of 0.887 % at fast_cold against 0.890 %, and the skewed die with fast transistors and slow passives drifts by 1.691 % against 1.69 %. The stress bench takes its peaks over the whole run, so the larger kick reached it directly. With 8 mA it read 1.3045 V across an sg13_lv device at fast_cold, over the specification's 1.3 V, where the tank grown from a 2 mA kick reads 1.291 V. Stress therefore keeps the 2 mA kick, and runs 10 ns, which read 1.52666 V of Vce and 1.29133 V across the MOS at fast_cold against 1.527 and 1.291 V over 14 ns.

## Shorter start-up runs

The start-up bench ran each case for 75 ns, read the final amplitude from 65 to 75 ns and drew its seed every 10 ps. We compared that with 55 ns read from 45 to 55 ns, on the schematic at slow_hot, where start-up is slowest. The six cases read 5.20, 5.78, 8.74, 11.99, 9.87 and 13.23 ns over 75 ns against 5.37, 5.83, 9.86, 11.84, 9.93 and 14.10 ns over 55 ns. A second comparison, after the core's bias legs had changed, set 55 ns with a 10 ps seed against 40 ns read from 32 to 40 ns with a 20 ps seed. It read 5.36, 5.89, 9.51, 11.35, 9.54 and 13.32 ns against 5.85, 6.35, 9.52, 12.78, 10.07 and 12.50 ns, in 229 s of CPU time against 354 s. The seed is drawn for the run's length and step, so the runs see different noise. Its density at 5 GHz is the same, because the rms is scaled with the bandwidth of the step. The largest difference, 1.4 ns, is under a tenth of the 36.7 ns margin, and the bench now runs 40 ns with a 20 ps seed. With the model bench added we cut the runs again, to 30 ns read from 22 to 30 ns. On the traces of a CI run over all five corners, the final amplitude read from 22 to 30 ns moved each start-up time by 0.25 ns at most against the read from 32 to 40 ns. A run of 30 ns draws a shorter seed than one of 40 ns, so its noise differs from the compared one's, with the same density. A start-up slower than 22 ns would leave no steady window and fail, which errs on the safe side of the 50 ns limit. The slowest case at slow_hot took 11.4 ns in that CI run.

We then tried 22 ns read from 16 to 22 ns. On that run's traces no start-up time moved by more than 0.14 ns, but a run of 22 ns draws its own, shorter seed, and at slow_hot band 15 at vtune 0 seeded in common mode still grew by 4.9 % from 16 to 22 ns, so the guard refused it. Runs of 26 ns read from 19 to 26 ns passed at all five corners on the extracted circuit. The slowest case took 12.56 ns at slow_hot, and the worst envelope changed by 1.3 % across the final window.

## Extracted netlists run 2.4 times slower

The first CI run on the extracted core and bank spent 15,059 s of CPU time in signoff, against about 8,800 s that the schematic benches had taken. One kicked function run at tt took 22.8 s on the extracted blocks against 9.5 s on their schematics. The extraction writes every finger of a MOS as a device of its own, so the drawn core and bank carried 98 sg13_lv devices where their schematics had about 30. We drew the static switches with fewer, longer fingers. The core's C2 switch went from 16 to 5 fingers and its tail switches from 8 to 2, which left the function run's CPU time unchanged within its run-to-run spread. The bank's unit switch drawn as one finger cut that run from 24.2 to 18.6 s, but its single drain strip has more junction than five narrow ones, and the top band at slow_cold fell to 5.3017 GHz against the specification's 5.3 GHz minimum. We kept the five-finger bank switch. With the fewer fingers and the shorter start-up runs, the CI run that the README quotes spent 8304 s of CPU time in signoff, under the 9,000 s that lets a 2-core machine finish CI in about 80 minutes. We have not measured how much of the fall from 15,059 s each change gave. The margin is small, since other runs of the same circuits spent from 7543 to 8785 s.

## Via stacks in series with the bank's drains

This one is open. Each bank drain reaches its capacitor's bottom plate through a stack of two vias on each of four levels. At the 9 ohm per via of the kit's extraction rules that is about 18 ohm in series with each drain, against the 24 ohm per side of the switch, so the closed units' Q in the lowest bands may be well below what the benches show. The sign-off extraction carries capacitance only and does not see it. Wider via arrays on each level would bring it under 3 ohm.

## Layout builds racing in the temp folder

The wide_c1 fault failed to build in one CI run while weak_tail built at the same time. The kit's PCell library writes a preprocessed copy of each PCell module to a fixed file name in the temp folder while it loads, and deletes it afterwards, so one KLayout run deleted the copy that the other was reading. `make layout` and `make pictures` now give each KLayout run a temp folder of its own.

## Phase noise at slow_hot with the Nx 8 pair

The first model bench read -104.7 dBc/Hz at slow_hot in band 7, against the specification's -106 dBc/Hz, on the extracted core with the Nx 8 pair. Bands 0 to 7 swing only 0.18 to 0.34 V per side there, because their loop gain is barely above one, and the Leeson estimate rises with the loss over the amplitude squared. The core's own noise sets most of the noise factor, mainly the pair's base resistance and collector shot noise (three quarters of it in .noise at band 7), with the 135 ohm tails the rest. The pair's flicker corner of 607 kHz at 105 C adds 2.1 dB at 1 MHz. We tried three changes at slow_hot, band codes 0, 7 and 8, with the model's block simulations and kicked transients on the extracted netlists:

| attempt | band 7 at slow_hot | what moved |
|---|---|---|
| varactor as eleven 30 um devices | -105.0 dBc/Hz | loss falls 14 %, but the noise factor rises as the loss falls |
| the same, with an Nx 12 pair and C1 of 29.3 um | -107.1 dBc/Hz | base resistance and flicker corner at two thirds |
| the same, with an Nx 16 pair and C1 of 28.5 um | -108.3 dBc/Hz | flicker corner 332 kHz, swing 0.24 V per side |

We took the Nx 16 pair, drawn as sixteen Nx 1 cells in four rows per side. The smaller C1 gives back the top band's frequency that the pair's larger capacitances took. The varactor went back to one device (see below), and the model bench then read -107.25 dBc/Hz at slow_hot.

In the CI run of 02a2311, with the FM of the bases and the varactor gates counted at every band code and tuning point, the small_pair fault (the Nx 8 pair) reads -105.7 dBc/Hz at slow_hot, and the phase_noise row catches it.

## Bank switch stress with the Nx 16 pair

With the Nx 16 pair the off switch of the bank's first unit read 1.304 V from drain to drain at fast_cold, band 0, amplitude code 7, against the specification's 1.3 V. The smaller C1 puts less of the tail's loss on the tank, so the swing grew where it is limited by the knee. Rct went from 45 to 48 ohm, which lowers the knee by about 16 mV. The stress bench then read 1.291 V there, and 1.527 V of Vce on the core pair.

## Bands no longer overlapping at slow_cold

With the Nx 16 pair and the varactor as eleven 30 um devices, bands 0 and 1 missed each other by 2.8 MHz at slow_cold. Eleven devices carry more edge capacitance than one, and their quasi-static range was 4.7 % smaller (55.9 against 58.6 fF per side between vtune 0 and 1.2). The RF gate resistance that they saved changed the phase noise by only 0.2 dB, so the varactor went back to one 330 um device, and the bank's unit capacitors went from 5.95 to 5.85 um, so that a step stays inside the varactor's range. The coverage bench then read an overlap of 5.6 MHz and a top band edge of 5.346 GHz at slow_cold, and a bottom edge of 4.660 GHz at fast_hot.

## The model's tuning range at the ends of vtune

The model takes the varactor's small-signal capacitance at each tuning voltage. At slow_cold it gave band 0 a range of 137.5 MHz from vtune 0 to 1.2, where the kicked transients read 105.6 MHz, because the gate swings a few hundred millivolts and averages the C(V) curve. The model is therefore held to the transients at mid tuning only, as the specification asks, and the datasheet's tuning plot shows the transients' band ends beside the model's curves.

## Wide C1 stops the core

With one feedback ratio the core starts with C1 doubled as well, at a ratio of about 0.43 on the schematic, and band code 8 then runs at 4.53 GHz at tt. The entry names the oscillates_tt row, which holds band code 8 at tt inside 4.7 to 5.3 GHz. The earlier note follows.

The planted fault wide_c1 doubles C1. With the new pair it no longer leaves the core running at a low frequency, as it did before. The core does not start at band 8 at all, neither at tt nor at 27 C on the slow die in the model bench's trim. Its entry now names the oscillates row, which reads 0 mVpp at tt. A dead oscillator is no catch for the model bench, whose run then stops. The model's fault is small_pair, the pair drawn with eight cells per side, which reads -105.4 dBc/Hz at slow_hot.

## CPU time with the model and the skewed dies

This one is open. The first CI run with the model bench and the skewed configuration spent 11,696 s of CPU time in signoff, against the 9,000 s that lets a 2-core machine finish CI well inside 120 minutes. Its largest shares were coverage (2362 s), startup (1917 s), model (1834 s), the small_pair fault, which runs the model bench at all five corners (1657 s), and amplitude (1062 s). We then shortened the model's and the kicked runs to 10 ns and the start-up runs to 30 ns (see "Shorter kicked transients" and "Shorter start-up runs"). Scaled by the simulated time that each bench lost, that run's shares add up to about 8,600 s.

The CI run of f3141d7 ran on a different machine from the first and spent 23,560 s in signoff, in 4463 s of wall time on 8 cores. Each bench's share was 2.0 to 3.8 times the scaled figure of the first run. We then cut the simulated time again. The kicked runs went from 10 to 9 ns with a larger kick (see "Shorter kicked transients"), the start-up runs from 30 to 26 ns (see "Shorter start-up runs") and the stress runs from 14 to 10 ns. The amplitude bench now runs only the trimmed code at the corners other than typical, where it ran all eight, and bank_match reads its resonances on 401 points in place of 801. Counted over every bench, fault and skewed die, a CI run now simulates 6,817 ns of transients where it simulated 7,980 ns, 15 % less.

The CI run that the README quotes, of commit 1e1c290 on the same machine, still spent 23,869 s in signoff, in 4840 s of wall time. Summed over the run folders, the single-thread runs of each bench took:

| bench | f3141d7, s | 1e1c290, s | simulated time, new against old |
|---|---|---|---|
| coverage | 5554 | 5266 | 0.90 |
| startup | 4577 | 4385 | 0.88 |
| model | 2587 | 3416 | 0.90 |
| small_pair fault (model bench, five corners) | 2339 | 2838 | 0.90 |
| amplitude | 1833 | 1326 | 0.55 |
| stress | 1712 | 1418 | 0.71 |
| drift | 1514 | 1484 | 0.90 |
| skewed drift | 1461 | 1722 | 0.90 |
| bank_match | 818 | 517 | 0.50 of the points |
| function | 217 | 299 | 1.00 |
| weak_tail and wide_c1 faults | 185 | 255 | 1.00 |

The function bench did not change, yet its runs took 38 % longer, and the model bench's took 47 % longer per simulated nanosecond. So the same runs went that much slower on this machine from one CI run to the next, which hides a cut of 15 %. Running on two cores does not help either. We started one CI run with its CPU affinity set to two cores of this machine and stopped it after the skewed configuration, whose runs took 1653 s there against 1722 s with eight at once. The estimate of about 14,000 s on 2 cores that we gave before, from one function run timed alone, was therefore wrong. On this machine a 2-core CI run would take about 24,000 s of CPU time, more than three hours.

The next cuts would change what the benches show, so we have not made them. One amplitude sweep shared by the benches that trim would save about a sixth of the kicked runs, but each bench would no longer stand on its own runs. A maximum step above 2 ps moves the frequency by more than the model agreement's margin (see "Larger time steps move the frequency"). The small_pair fault needs only slow_hot, but a fault runs its row at every corner.

The CI run of a3e132d simulated 8,732 ns, 28 % more than the 6,817 ns above, mostly for the planted fault no_vb_filter, which runs the model bench at five corners. It still took only 3573 s of wall time and 14,781 s of CPU time in signoff on this machine, because the three small configurations now run beside the whole circuit's and because the machine ran faster than in the run of 1e1c290. The README gives the simulated time by bench.

## Stress cases that the bench did not run

The stress bench ran amplitude codes 0 and 7 in bands 0 and 15 at both tuning ends. With the feedback ratio at 0.40 in bands 8 to 15, band 8 swings more than any of those cases at fast_cold, so we swept the extracted circuit at fast_cold once (`make stress-sweep`): bands 0, 7, 8 and 15 at both tuning ends and all eight amplitude codes, then every band code at the code and tuning end that gave the most. The worst case of each device class:

| class | largest voltage | case |
|---|---|---|
| bank switch | 1.585 V, drain to drain of the bit-0 unit | band 8, vtune 1.2 V, amplitude code 2 |
| varactor | 1.339 V, vtune to gate | band 8, vtune 1.2 V, amplitude code 2 (bands 8 to 10 all exceed 1.3 V) |
| divider switch | 1.294 V, gate to bulk | band 8, vtune 1.2 V, amplitude code 7 |
| other sg13_lv (band3 driver) | 1.294 V | band 8, vtune 1.2 V, amplitude code 7 |
| core pair Vce | 1.596 V | band 8, vtune 1.2 V, amplitude code 0 |
| follower Vce | 1.493 V | band 0, vtune 1.2 V, amplitude code 0 |

The swing at the knee grows as the code falls, so neither end of the code range is the worst for the bank switch. The divider switch and its driver read the band3 gate 34 mV above vddd, which the tank swing does not set. The CI cases are these worst cases, four runs where there were eight, and the bench's comment says why. The sweep took 1418 s of CPU time on two workers for its 88 cases. mos_stress then failed at fast_cold until the core had one feedback ratio (see "Stress cases with one feedback ratio").

## Stress cases with one feedback ratio

We swept the extracted circuit with the one-ratio core at fast_cold once more (`make stress-sweep`), with the same 88 cases. The worst case of each device class:

| class | largest voltage | case |
|---|---|---|
| divider switch | 1.302 V, gate to bulk | band 8, vtune 1.2 V, amplitude code 7 |
| other sg13_lv (band3 driver) | 1.302 V | band 8, vtune 1.2 V, amplitude code 7 |
| bank switch | 1.277 V, gate to bulk | band 4, vtune 1.2 V, amplitude code 7 |
| varactor | 1.226 V, vtune to gate | band 7, vtune 1.2 V, amplitude code 7 |
| core pair Vce | 1.511 V | band 0, vtune 1.2 V, amplitude code 0 |
| follower Vce | 1.493 V | band 13, vtune 1.2 V, amplitude code 0 |

The clamps hold the swing alike in every band, so the tank no longer sets the largest MOS voltage. The bank switch's drains see at most 1.27 V, and the largest figures are the gate rails' peaks over vddd (1.26 V at fast_cold), which grow with the tail current. The band3 gate read 1.302 V, over the specification's 1.3 V, with 0.9 pF on it. With 1.5 pF (a 40 by 25 um cmim) the stress bench read 1.296 V in the same case. In kicked runs of the schematic the gate swings only 13 mV either side of vddd between 4 and 9 ns, and a PMOS driver four times as wide left its peak unchanged, so most of the rest comes from the extracted wiring and the start of the run, which we have not separated. The pair's Vce falls as the code rises and is largest on code 0, which the trim picks. The CI cases are these worst cases, five runs, and the bench's comment says why. The sweep took 14 minutes of wall time on two workers.

## One feedback ratio, first attempts

The core switches only C2 on band3, so bands 0 to 7 run at a feedback ratio of about 0.65 and bands 8 to 15 at about 0.40. We tried a C1 section switched with the C2 section. The C2 section keeps its switch across both sides. The C1 section (tankp to c1_switchp) needs a switch of its own on each side, between its lower plate and the emitter, because the section's two plates carry the tank and the emitter swing. The attempts below are single runs of the schematic with the kicked 9 ns transients of the benches, read from 4 to 9 ns. The ratio n is the emitter's swing over the tank's, the loop gain is read as the start-up bench reads it (band 15, vtune 0, 105 C on the slow die at the trimmed code unless given), Q is that of the tank with the pair off and the tails on, with the varactor on its quasi-static model, and the stress figure is the bit-0 unit's open switch, drain to drain, at fast_cold, band 0, vtune 1.2 V and the amplitude code that gives the most. The runs of the present core use its schematic, so they differ from the extracted figures above.

| attempt | change | n, bands 0 to 7 / 8 to 15 | Q at tt, band 7 | loop gain | tank per side at slow_hot, band 7 | bank switch at fast_cold |
|---|---|---|---|---|---|---|
| present core | C1 28.5 um, C2 21 um, C2 section 29.5 um, Rct 48 ohm | 0.51 / 0.36 | 7.1 | 1.49 (vtune 0.6, code 2) | 0.20 V | 0.80 V (band 8: 1.75 V) |
| 1 | C1 21.5 um and C2 27.3 um fixed, sections of 18.6 and 23.7 um, a 240 um C1 switch with a 110 kohm gate resistor, Rct 48 ohm | 0.31 / 0.34 | 9.8 | 1.32 (vtune 0.6, code 2) | 0.42 V | 1.96 V |
| 2 | sections of 20.5 and 26.1 um, Rct 100 and 120 ohm | 0.31 / 0.34 | | 1.23 (vtune 0.6, code 2) | 0.41 and 0.39 V | 1.70 and 1.61 V |
| 3 | C2 25.5 um, Rct 150 and 180 ohm | 0.32 / 0.35 | | 1.24 and 1.22 (vtune 0.6, code 2) | 0.32 and 0.26 V | 1.43 and 1.32 V |
| 4 | C2 21 um for n near 0.38, sections of 19.6 and 24 um, Rct 150 ohm | 0.36 / 0.39 | 8.7 | 1.31 (vtune 0.6, code 2) | 0.28 V | 1.28 V |
| 5 | fixed divider of 25.3 and 27.6 um for the band plan, Rct 160 and 170 ohm | 0.37 / 0.39 | 9.0 | 1.29 (vtune 0.6, code 2, at 160 ohm) | 0.29 and 0.26 V | 1.28 and 1.23 V |
| 6 | attempt 5 at 170 ohm with 190 and 240 ohm tails | 0.38 / 0.39 | 10.0 (band 3) | 1.07 and 1.02 | 0.22 and 0.20 V | 1.28 and 1.27 V |
| 7 | fixed divider of 23.8 and 25.3 um, a 480 um C1 switch, Rct 180 ohm, 135 and 160 ohm tails | 0.37 / 0.38 | | 1.29 and 1.21 | 0.26 and 0.24 V | 1.20 and 1.24 V |

One ratio does what it should for the tank. The tails' loss on the tank falls with n squared, and the loaded Q in bands 0 to 7 rises from 7.1 to between 8.7 and 10 at tt. With the 48 ohm knee of today, though, bands 0 to 7 then swing like band 8, 1.27 V per side at fast_cold, and every sg13_lv limit is far exceeded. The knee has to come down until the tank swings 0.81 V per side at most at fast_cold, since an open bank unit passes 0.77 of the tank's swing to each drain.

A resistor at the center tap cannot place one knee for both ends of the corners. At fast_cold the collector falls to about 0.09 V before the swing stops growing, so the swing there is about V(ct) - 0.09 V, while at slow_hot it stops near V(ct) - 0.3 V, with 0.3 V less supply. An Rct of 170 ohm or more, which holds fast_cold to 0.8 V, leaves slow_hot at 0.2 to 0.3 V per side. Three further faults showed up on the way.

- With the knee that low, the swing falls as the amplitude code rises at every corner (attempt 5), so the trim's 1 dB rule picks code 0 and has nothing left to trim. At tt, codes 6 and 7 did not settle within the 4 to 9 ns window (2.3 and 2.8 % growth), and the model bench refused that die. The saturating pair draws base current, which flows from vb through the replica's output impedance of about 3 kohm (its 1/gm and its emitter string), with about 8 pF on vb and the bases, so the swing settles with a time constant near 20 ns. With vb held by a stiff source the same case settled within 0.6 %.
- Larger tails move the knee into the code range (attempt 6), but then the trimmed code leaves too little current for start-up in band 15 at slow_hot, where the loop gain falls to about 1.0 and band 15 swings only 206 mVpp.
- A switch of the C1 section whose gate is fed through a large resistor adds little capacitance to bands 0 to 7 when open. When it is closed, its gate follows the emitter's swing on top of vddd and reached 1.69 V against the substrate at fast_cold in band 8. A gate tied to its driver avoids that, but the open switch's capacitance then lowered the top band by 3.6 %.

The next attempt needs a vb that the base current cannot move, so that the knee acts within a nanosecond or two, and a start-up current that does not depend on where the knee sits.

## One feedback ratio with swing clamps

The next attempts set the knee with a diode-connected npn13G2 from vcc to each side of the tank. It conducts once the tank falls about a Vbe below vcc, so the swing per side stops near Vbe - (vcc - ct). That follows the clamp's Vbe and the drop across the center-tap resistor, and no longer vcc, which moved the resistor knee by about 0.5 V between fast_cold and slow_hot. The runs are single kicked transients of the schematic, read as in the table above, with n read at tt in bands 7 and 8, the loop gain at slow_hot in band 7 at vtune 0.6 V and in band 15 at vtune 0 on amplitude code 0, and the largest voltage on each device class over bands 0, 7, 8 and 15, both tuning ends and codes 0, 3 and 7 at fast_cold.

| attempt | change | n, band 7 / band 8 | loop gain, band 7 / band 15 | tank per side at slow_hot, band 7 | at fast_cold |
|---|---|---|---|---|---|
| 8 | attempt 4's divider and its C1 switch with a gate resistor, Rct 48 ohm, clamps of Nx 1 | 0.37 / 0.40 | 1.38 / 1.25 | 0.28 V | bank switch 1.12 V, but through its gate resistor the C1 switch's gate rode the emitter to 1.69 V (read with attempt 7's divider) |
| 9 | the C1 switch's gate on band3_gate, 480 um | 0.32 / 0.32 | | 0.29 V | the open switches lowered the top band at slow_cold from 5.32 to 5.06 GHz |
| 10 | C1 22 um and C2 21 um fixed, sections of 20.3 and 27.2 um, a 240 um C1 switch, 115 ohm tails, Rct 64 ohm, 0.9 pF on band3_gate | 0.33 / 0.34 | 1.37 / 1.33 | 0.32 V | bank switch 1.09 V, Vce 1.50 V, C1 switch 1.20 V |

Attempt 10 is the core. The two C1 switches share band3_gate, whose two sides swing in opposite phase, so the gate stays an RF ground and never rides the emitter above vddd. Their open capacitance then loads bands 0 to 7, which is why the switch is 240 um and not 480. At tt the swing barely changes with the amplitude code in the trim's band (1046 to 1058 mVpp at the buffer in band 3), so the trim picks code 0 on every die, and the 64 ohm center tap is the smallest that keeps the pair's Vce at 1.5 V on that code at fast_cold, where 48 ohm gave 1.55 V. The loaded Q with the pair off, with the varactor on its quasi-static model, rose to 8.5 to 9.0 at tt in bands 3 and 15, where the earlier core read 7.1 in band 7. The model bench, with the varactor on its RF model, reads 6.8 to 7.1 at tt on the extraction, where it read 5.8 to 7.2, short of the aim of 8, because the coil and the varactor now take most of the loss.

On the extraction the start-up bench read a loop gain of 1.296 in band 15 at vtune 0 at slow_hot on code 0, just under the aim of 1.3 that the 115 ohm tails were sized for on the schematic. The replica's fixed rsil segment went from 180 to 185 um, 2.8 % more resistance, and the start-up bench at slow_hot then read 1.308 on the extraction. The stress bench at fast_cold read 1.296 V on the divider switches and 1.506 V on the pair's Vce, where it read 1.296 V and 1.511 V before.

Three faults came with it.

- The closed C1 switch has its source on the emitter, whose peak rises with the tail current. At slow_cold on code 7 the gate's overdrive over the higher of source and drain fell to 0.13 V at the emitter's peak (0.51 V on code 0), the switch opened for part of each cycle, and band 8 moved from 4.725 GHz on code 0 to 4.935 GHz on code 7, above band 7. The trim picks code 0, where the frequency still falls with the band code, so we leave the switch as it is. A larger switch would lower the top band, and a gate above vddd would exceed the sg13_lv limit at fast_cold.
- The model's frequency fell 0.8 to 1.9 % short of the transients at tt (see "Model frequency with the clamped core").
- The band3 step grows with temperature, since the C1 switch's overdrive does. On the extracted core at code 0, band 7's lowest frequency sits 31 MHz above band 8's at slow_cold and 92 MHz at slow_hot, where band 8 tunes over 87 MHz, so a run of the coverage bench changed to read code 0 left a 5.8 MHz gap between them at slow_hot. The coverage bench still runs code 6 (design review W8), and the band plan is to re-centre the step.

## Model frequency with the clamped core

With the clamps the core runs with more current than it needs to cancel the tank's loss, and the clamps take the rest. The running frequency then rises with that current, by 770 MHz/V of vb in band 0 at tt, while the model's small-signal states give the frequency at the base voltage where the loss is just cancelled. In kicked runs of the schematic with vb lowered by 50, 100 and 130 mV, band 0 at tt fell from 5.818 to 5.780, 5.744 and 5.726 GHz, towards the model's 5.705 GHz. The model's error was -1.95 % in band 0 and -0.79 % in band 15 at tt, over the specification's 1 %.

The model now runs the core on its own bias at the trimmed amplitude code with the coil and an equivalent capacitor and resistor across the tank for bank, varactor and buffer at bank code 3. The kicked run's frequency against the model's for the same equivalent tank gives a capacitance by which the running core departs from its state at balance, one for each divider state. The model subtracts it at every code through the tank's susceptance slope. On the schematic at tt the worst error fell from 1.95 % to 0.22 %, for two more kicked runs of 9 ns at each corner.

## FM of the bias noise

The model now adds the FM that the noise at vb makes through the core's pushing. The reference mirror's noise reaches vb through the replica's output impedance of about 3 kohm, at 24 to 34 nV/rtHz at 1 MHz over the corners. With the trim reading its swings at the band code it picks, the tt die runs at amplitude code 5, where bands 8 to 10 sit at their knee and push the frequency by about 240 MHz/V. The FM term there is 11.8 dB above the Leeson term, and the estimate at tt read -105.4 dBc/Hz, against the specification's -106. A 250 pF PMOS capacitor on vb (2000 by 10 um, gate to ground, attempt 1) puts a corner near 200 kHz and cuts vb's noise by 13 to 15 dB at 1 MHz. A PMOS gate leaks about a quarter of what an NMOS gate of the same area does (0.7 uA at 1 V), and the trim's step error stays at 4.8 % at tt, where an NMOS took it to 19 %. The capacitor takes about 20,000 um2, as much as the drawn core, and makes vb slow. A bias whose output impedance is low enough to keep the knee from pulling vb (see "One feedback ratio, first attempts") would also lower the noise at vb, so the capacitor may go again with that work.

The pushing comes from kicked transients with vb lowered by 10 mV through a source in the bench's own copy of the top level, because the small-signal resonance of the model's core states moves 6 to 60 times as much with vb as the running oscillator does. The pushed runs cover three band codes of each divider state (0, 3 and 7, and 8, 11 and 15), and a parabola through them gives the others, for 6 runs where there were 16. Against pushed runs at all 16 codes at tt and slow_hot at the earlier trim's codes 1 and 2, the parabola came within 5 % (0.43 dB of the FM term). At code 5, which the trim now picks on the tt and slow dies, bands 8 to 10 sit at the knee and the pushing no longer follows a parabola. There the parabola missed single codes' FM terms by up to 4.5 dB at tt, mostly too high, and the power sum by 0.44 dB at most. It read 0.30 dB optimistic in band 10, 2 dB away from the worst code, and the worst code's figure came out the same to 1 mdB at both corners, since the worst codes are measured ones.

### Attempts to bring the FM term 10 dB under the Leeson term

The budget asks for the FM term 10 dB or more under the Leeson term in every band. With the 250 pF capacitor it sits 7.6 dB over it at slow_cold in band 8, 5.5 dB over at fast_cold and 2.7 dB over at tt. The runs below are .noise runs of the bias on its reference mirror with the extracted core at amplitude code 0, read at 1 MHz, and kicked runs of the whole circuit with vb moved through the model bench's pushing source.

The reference dominates. With an ideal 100 uA source in place of the mirror, the noise at vb at tt falls from 5.29 to 1.77 nV/rtHz, so the mirror puts about 8 pA/rtHz into the 250 pF. A quieter reference would not help much, because any 100 uA source with the 0.1 V of compliance that iref has at slow_cold runs near weak inversion and carries at least the shot noise of its current, 5.7 pA/rtHz.

A resistor between the replica and vb, with the capacitor on the vb side, filters the reference (attempt 2). It also carries the pair's base current, and the beta of the npn13G2 ranges from about 290 at slow_hot to 3300 at fast_cold.

| series resistor | noise at vb, tt / fast_cold / slow_cold / slow_hot | pair current per side, same corners |
|---|---|---|
| 50 ohm, today | 5.29 / 4.82 / 4.97 / 5.80 nV/rtHz | 1.80 / 1.48 / 1.51 / 1.95 mA |
| 3 kohm | 2.56 / 2.07 / 1.89 / 3.30 nV/rtHz | 1.67 / 1.42 / 1.39 / 1.70 mA |
| 6 kohm | 1.88 / 1.49 / 1.36 / 2.53 nV/rtHz | 1.57 / 1.37 / 1.29 / 1.52 mA |
| 10 kohm | 1.49 / 1.17 / 1.10 / 2.06 nV/rtHz | 1.46 / 1.31 / 1.18 / 1.34 mA |
| 20 kohm | 1.15 / 0.89 / 0.88 / 1.61 nV/rtHz | 1.24 / 1.18 / 0.97 / 1.03 mA |

The 15.5 and 17.6 dB that fast_cold and slow_cold need take more than 20 kohm, and the drop across 20 kohm already takes 20 % of the current at fast_cold and 47 % at slow_hot, where start-up is tightest. The reference's node also rises by the drop, and its compliance is already short at slow_cold on code 7. A resistor in the replica's base, 36 times the series one, would cancel the drop, but its own noise, about 60 nV/rtHz for a 6 kohm series resistor, lands on the replica's node. We did not take the series resistor.

Less current does not lower the pushing where it is largest (attempt 3). At tt, band 0 pushes by about 660 MHz/V with vb moved from -80 to +20 mV, while its swing falls from 0.603 to 0.572 V per side. At fast_cold band 0 pushes by 808 MHz/V from -50 to +40 mV. Only band 15 pushes less near its knee, 166 MHz/V at tt between -80 and -40 mV, against 384 MHz/V between -20 and +20 mV. Neither the clamps nor the center-tap drop is the main cause. At fast_cold without the clamps, band 0 pushes by 388 MHz/V and band 8 by 689 MHz/V, and with the center tap tied to vcc by 646 and 571 MHz/V. Moving vcc by 50 mV at a fixed vb moves band 0 by only 25 MHz/V.

The pair's base current sets a floor as well. Its shot noise flows into the same 250 pF. Worked out by hand from the base currents that the .noise runs report, it gives 0.34 nV/rtHz at fast_cold and 1.3 nV/rtHz at slow_hot. Band 8 at slow_cold needs 0.66 nV/rtHz at vb for the budget, about what the base current alone gives there. So even a noiseless bias would leave that band near the limit of the budget. The budget stays open, and the way left is a core whose frequency depends less on its current.

## The varactor on the kit's RF model

The model bench charged the varactor its RF model (rfmode 1), with a Q of about 4, while the transients ran the quasi-static model, with a Q of about 137. The RF model adds a gate offset of 40 ohm per instance, and one 330 um device in 66 fingers is one instance. Written as many instances, the offset is divided among them. We read one side's branch (coupling capacitor, 10 kohm gate leg, device) in .ac at 5 GHz at tt, with the gate leg on an ideal 0.6 V.

| varactor per side | Q on rfmode 1 | series resistance that rfmode 1 adds |
|---|---|---|
| one 330 um device, 66 fingers | 3 to 4 | 40.2 to 41.5 ohm |
| 11 instances of 30 um, 6 fingers | 30 to 32 | 3.9 to 4.1 ohm |
| 16 instances of 20 um, 4 fingers | 40 to 41 | 2.8 to 2.9 ohm |
| 22 instances of 15 um, 3 fingers | 49 to 50 | 2.1 to 2.2 ohm |
| 33 instances of 10 um, 2 fingers | 54 to 59 | 1.5 to 1.8 ohm |

We took 22 instances of 15 um per side, in two slices of eleven. With the RF model in the whole circuit, the function bench's transient stopped at its first step (time step too small at 67 fs, at the core pair's VBIC instance). Every bench therefore runs the quasi-static model with a resistor in series with each slice's gate. On one slice with its own coupling capacitor and 4 kohm gate leg, the RF model adds 4.7 to 5.3 ohm over the tuning range at 5 GHz, and we took 5.3 ohm. A first fit of 4.4 ohm, taken from the 22 instances behind one coupling capacitor, read the varactor's loss in band 0 at tt about a quarter under the RF model's in the model bench. The RF model also reads 2 to 5 fF less capacitance per slice than the quasi-static one, which the benches leave out. The 22 instances hold about 15 fF more fixed capacitance per side than the single device, so every band moved down by about 0.7 %.

The varactor's Q rose from about 4 to 22 to 31 in .ac of the varactor block at tt, with the legs' loss, while the transients' tank lost the quasi-static model's Q of 137, so the small-signal loop gain in the transients fell. The start-up bench's sweep of every band and tuning end at slow_hot found the least loop gain in band 7 at vtune 0, 1.247 with a 4.4 ohm fit and 1.241 with 5.3 ohm, where the design aims for 1.3. A longer rfixed segment in the replica raises the tail current on every code. With 5.3 ohm, 220 um gave 1.301 and 230 um 1.314, and at 230 um the stress bench at fast_cold read 1.295 V on the divider switches and the vcc current at tt rose from 6.79 to 7.22 mA on code 0. But the clamped core's pushing rose with the current, to 1445 MHz/V in band 8 at slow_cold, and the model bench read the phase noise at -104.4 dBc/Hz at slow_cold (band 8, FM of vb -105.9) and -105.8 at fast_hot (band 0, vtune 0.3 V), over the specification's -106. The segment stays at 185 um, and the start-up row, which is met, stands on a loop gain of 1.24 at slow_hot.

## Varactor slices

With its source and drain on vtune and its gate at vmid, the varactor's edge sat near vtune 0.1 V, and 104 of band 3's 136 MHz at tt lay below 0.3 V. The edge sits about 0.5 V under the gate's bias, and the gate's bias plus its swing, about half the tank's, must stay under 1.3 V to the body. A single gate bias can therefore move the edge no higher than about vtune 0.4 V. We tried three ways to spread the tuning towards mid tuning, in .ac runs of one side's branch at tt.

Attempt 1 put the gate on vtune, and the source and drain behind the coupling capacitor on a bias of their own, so that the gate carries no swing.

| device | bias of source and drain | edge | tuning range per side, quasi-static / RF model | frequency with vtune |
|---|---|---|---|---|
| 12 sg13_lv_pmos of 15 um, well on the bias | 0.9 V | vtune 0.5 V | 60 / 44 fF | rises |
| 22 sg13_lv_nmos of 15 um | 0.3 V | vtune 0.75 V | 49 / 43 fF | falls |

The edge moves to mid tuning within the stress rows, but the junctions of the source and drain now hang on the tank side. The RF model then reads about a quarter less tuning range than the quasi-static one, short of the band plan's 1.5 band steps. With the NMOS the frequency also falls with vtune, which the ports and the trim do not expect. We did not take it.

Attempt 2 raised the one gate bias to 0.85 V. On the RF model the edge moved to vtune 0.35 V (228 to 200 fF between 0.2 and 0.4 V), and the whole tuning gain sat in those 0.2 V.

Attempt 3, which we took, has two slices per side of eleven instances each, with their gates at 0.5 and 0.7 of vddd, 0.6 and 0.84 V. The two edges sit near vtune 0.1 and 0.4 V. The stress sweep at fast_cold (88 cases and its second stage, 12 minutes on two workers, with the 185 um rfixed segment) read the varactor's largest voltage as 1.224 V, vtune to body in band 6 at vtune 1.2 V on code 7. The upper slice's gate stays under that.

| class | largest voltage | case |
|---|---|---|
| divider switch | 1.294 V, gate to bulk | band 8, vtune 1.2 V, amplitude code 7 |
| other sg13_lv (band3 driver) | 1.294 V | band 8, vtune 1.2 V, amplitude code 7 |
| bank switch | 1.276 V, gate to bulk | band 4, vtune 1.2 V, amplitude code 7 |
| varactor | 1.224 V, vtune to body | band 6, vtune 1.2 V, amplitude code 7 |
| core pair Vce | 1.495 V | band 0, vtune 1.2 V, amplitude code 0 |
| follower Vce | 1.493 V | band 12, vtune 1.2 V, amplitude code 0 |

The stress bench's CI cases follow these. In the model bench at tt, band 3 now reads 5.039, 5.101, 5.144, 5.152 and 5.162 GHz at vtune 0, 0.3, 0.6, 0.9 and 1.2 V, where the single slice read 5.062, 5.166, 5.175, 5.186 and 5.198 GHz. The largest tuning gain fell from about 3.1 times the band's average to 1.705 times, but mid tuning still sits above both edges. A loop that holds the part at 0.6 V can follow 18 MHz upward in band 3, and the least gain between 0.2 and 1.0 V is 0.295 times the average (band 12 at 0.9 V) against the budget's 0.4. The budget stays open.

## Quiet varactor bias

The rhigh divider of vddd put 21.2 nV/rtHz on vmid at 1 MHz, and the 10 kohm rhigh gate legs 25.5 nV/rtHz on each gate (design review, Y2). The ladder for vmid and vhigh is now rppd, whose flicker coefficient is a tenth of rhigh's, and each of its two nodes has a 100 pF PMOS capacitor. The gate legs are 4 kohm rppd. A larger leg would filter its own noise only above a few MHz, since the gate sees about 0.5 pF, and at 1 MHz the noise of a leg grows with its value up to about 1 Mohm. A smaller one costs Q, since its loss at the tank is the leg's value over the square of the gate's share of the swing. In .noise of the whole circuit's schematic at tt in band 3 on code 0 at vtune 0.6 V, vmid now reads 3.39 nV/rtHz, vhigh 3.29 nV/rtHz and each gate 8.8 nV/rtHz, of which 8.1 nV/rtHz is its own leg's thermal noise.

The budget asks for the FM of the gates' noise 10 dB or more under the Leeson term at every corner, band code and tuning point. The model bench at tt, with the extracted core and bank:

| gate bias | least margin at tt | where | start-up loop gain, slow_hot, band 7, vtune 0 |
|---|---|---|---|
| 4 kohm legs, 100 pF, 4.4 ohm fit | 6.4 dB | band 0, vtune 0.3 V | 1.314 with the 5.3 ohm fit |
| 2 kohm legs, 200 pF, 5.3 ohm fit | 9.8 dB | band 0, vtune 0.3 V | 1.284, and 1.301 with a 245 um segment |

Both rows ran with a 230 um rfixed segment. Halving the legs halves their noise power and doubles their loss, and the loop gain that it costs takes a longer segment still, which raises the pushing and with it the FM of vb (see "The varactor on the kit's RF model"). We kept the 4 kohm legs. With the 5.3 ohm fit and the 185 um segment, the model bench at tt reads the gates' FM 6.5 dB under the Leeson term in band 0 at vtune 0.3 V, -121.1 against -114.6 dBc/Hz. At slow_cold the upper slice's edge is sharper, its gates move band 0 by 312 MHz/V at vtune 0.3 V, and the margin there is 0.8 dB. The budget stays open.

## Coverage window at the trimmed code

At the trimmed code 0 with the new varactor, band 15 at vtune 0 sits near 4.1 GHz at slow_cold and gave 19 whole cycles in the coverage bench's 4 to 9 ns window, where the measure needs 20. A window from 3.5 ns gave 21, but in the first CI run of the new varactor band 7 at vtune 0 at slow_hot, the tank with the least loop gain, still decayed by 2.0 % across it. The runs now last 9.5 ns and the window opens at 4 ns, which gives 22 cycles at slow_cold and keeps the decay at slow_hot under 2 %, for 80 ns more over the five corners.

## Operating point of one mismatch sample

With the replica's fixed segment at 185 um, the mismatch bench's sample 10 at slow_hot found no operating point in band 9 at either tuning end. Gmin stepping, source stepping and the transient operating point all failed, and every node went to NaN. Tighter iteration limits, another integration method and other gmin or pivot settings did not help, and the same sample converged with a 180 um segment. A starting guess for iref, the mirror's gate, vb and the center tap (1.0, 0.8, 1.0 and 1.3 V) lets it converge. The other 30 band edges of that sample, and all 32 of five more samples at the other corners, read the same to the last digit with and without the guess, so the bench keeps it.

## Mismatch bench with the core held off

The 185 um segment raised vb by about 6 mV at slow_hot, and the mismatch row's smallest overlap there fell from -20.4 to -32.7 MHz in the CI run of b7c6d82, with 15 of the 16 seeds below zero where 13 were, although the coverage bench, which runs the oscillator, moved by 0.1 MHz. In the mismatch bench's sample 1 at slow_hot, bands 0 to 7 moved by 0.1 MHz and bands 8 to 15 by 8 to 13 MHz, where sample 1 at tt moved 0.6 MHz at most.

The mismatch bench holds the core off, so only the 50 kohm bleeds run through the pair, about 15 uA, and at slow_hot the emitters sit at 0.60 V, 0.56 V under vb. With the core enabled on its static bias they sit at 0.34 V. In bands 8 to 15 the closed C1 switches have their sources on the emitters and their gates at vddd, 1.14 V there. Their overdrive is then small, and the section's series resistance follows the emitter's voltage. In that state band 8 reads 4.574 to 4.684 GHz at slow_hot, above band 7 at 4.457 to 4.555 GHz. With the core enabled on its static bias, the same sample reads band 7 at 4.808 to 4.921 GHz and band 8 at 4.706 to 4.810 GHz, an overlap of 2.6 MHz that moved by 0.2 MHz with the segment. The held-off tank therefore misstates the band3 step at slow_hot, and the mismatch bench needs a bias like the running one. That belongs to the rework of the band plan, and until then the row stands on the pending list with the held-off figure.

## Loaded Q of 8 at tt

The budget asks for a loaded Q of 8 or more in every band at tt, with the varactor on its RF model. One feedback ratio took the core's share of the loss in band 0 from 1.05 to 0.70 mS (see "One feedback ratio with swing clamps"), and the model bench now reads 6.8 to 7.1. Of the 2.49 mS in band 0, the coil takes 0.99 mS and the varactor 0.76 mS. We ran one varactor half (coupling capacitor, gate bias and device) alone in .ac at tt and 5 GHz, to see what the varactor could give.

| varactor half on the RF model | Q at vtune 0 / 0.6 / 1.2 V |
|---|---|
| 330 um sg13_lv_nmos in 66 fingers, today | 3.5 / 4.1 / 4.3 |
| the same in 4, 8, 16, 33 and 132 fingers, vtune 0.6 V | 2.3, 3.6, 4.1, 4.2 and 3.9 |
| the same device on the quasi-static model, vtune 0.6 V | 137 |
| the kit's sg13_hv_svaricap, 9.74 by 0.8 um, Nx 4 and 10 | 2.2 to 3.1 and 0.9 to 1.1 |

The finger count barely matters. The RF model's body resistance grows with the number of fingers as its gate resistance falls, and the best count, 22 to 33, gains 3 %. The kit's high-voltage varactor is lossier still in this place. What is left is a smaller share of the varactor in the tank, through a smaller coupling capacitor, and that takes tuning range that the band plan needs. So the budget stays open until the band plan is reworked.

Written as 22 instances per side, the varactor's RF loss is divided among its gate straps (see "The varactor on the kit's RF model"). The model bench at tt, in the run that wrote the band table, then reads a loaded Q of 8.03 to 9.13 over the 16 bands at mid tuning, the least in band 15, and the budget is met there.
