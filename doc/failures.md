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

## No start-up at slow_hot in band 15

At slow_hot the small-signal tank impedance in band 15 keeps a positive real part at every amplitude code, so the core does not start from noise there. With the core off, the tank reads 175 ohm per side at 4.05 GHz (the coil's loss grows 27 % at 105 C and its Q falls with frequency). The core's negative conductance cannot exceed about w C1 C2 / 2 (C1 + C2), which is 5.9 mS for the 0.46 pF of series divider capacitance that the top band leaves room for, against 5.7 mS of tank loss and 0.6 mS of tail loading. These attempts were simulated with the small-signal tank impedance at slow_hot, band 15, amplitude codes 4, 6 and 7:

| attempt | C1, C2 | tail | real part at code 7 (differential) |
|---|---|---|---|
| 1 | 0.35, 0.65 pF | 105 ohm | not started at codes 0 to 4 in a 20 ns kicked run |
| 2 | 0.7, 1.3 pF | 105 ohm, then 150 ohm | +1560 ohm at code 6 |
| 3 | 0.8, 1.5 pF and 0.86, 1.6 pF | 84 ohm | +2170 ohm and +3080 ohm |

More current moves the real part towards zero but not past it, because the optimum gm of w (C1 + C2) is already reached near code 6. Meeting the start-up row there needs more series divider capacitance, which the top band's 0.87 pF per side does not leave, or a tank with less loss at 105 C. The row stays open with these figures.

## Varactor gate stress at fast_cold

The stress bench read 1.49 V between a varactor's gate and its source and drain at fast_cold, band 0, vtune 1.2 V. A transient there showed the tank swinging 0.93 V per side, well past the 0.8 V that the plan expected, because the base-collector knee is soft: the collector falls to 0.1 V before the amplitude stops growing. It also showed the varactor gate's mean at 0.44 V instead of vmid (0.63 V), because a few uA of gate leakage flowed through the 106 kohm gate bias and the 100 kohm vmid divider, and the gate's lowest point reached -0.16 V. With a 10 kohm gate bias and 10 kohm divider legs, the gate's mean is 0.56 V and its lowest point -0.04 V, 1.26 V from vtune. A firmer amplitude limit at the fast corners is still open.

## Bias legs as RC lines

This one is open. Each 200 kohm rhigh bias leg is 73.5 um of poly with about 7 fF to the substrate, so at 5 GHz it is an RC line many times longer than its decay length (w R C is about 48). Its input admittance is then about 24 uS in phase and as much again in quadrature, where the kit's rhigh model, with its capacitance lumped at the two ends, gives 6 uS and 3.5 fF. We split each leg of the schematic bank into 20 rhigh segments of 3.675 um at tt: at code 0 the per-side Q at 5 GHz falls from 49.7 to 7.6, the per-side loss grows from 53 to 238 uS and the capacitance falls from 83 to 58 fF. Code 7 does not change, since the closed switches hold the drains. The extracted layout does not show it either, because Magic puts each leg's body capacitance on a node of its own. The added 185 uS per side is about 8 % of the tank's loss at 27 C in bands 0 and 8, less in the other bands and nothing in bands 7 and 15. No fix is chosen yet. The loss does not depend on the leg's length while w R C stays well above 1, so a shorter leg of the same width does not help.
