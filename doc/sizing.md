# Sizing the ACBC amplifier

The amplifier's device sizes are computed, not typed. `torab size` reads the targets in `designs/targets.toml` and the gm/Id tables in `designs/gmid/`, sizes every device of the signal path, the supply-rejection path (Cx, Mx, Mxs, My, Mys) and the three bias diodes (MBP on pbias, MBN on nbias, MBC on ncas) with their feeds, copies the bias reference and its start-up leg from the targets, and writes the sizing record `designs/acbc.toml`. Every cell is drawn from that record. `make` runs `torab size` before it builds the views, and a test fails when the committed record differs from what the procedure writes, so after a change to the targets, the tables or the procedure you run `make record` and commit the record with it.

## How the procedure works

Each device group has a length and a gm/Id in the targets. The procedure looks up the current density of that gm/Id at tt and 27 C in the tables and divides the group's current by it. Mirrors share one finger and carry a whole number of fingers, so their ratios are exact:

| family | finger current | members |
|---|---|---|
| pbias, L = 4 um | 0.125 uA | MBP (8 fingers), M10 (14), M20 (12), Ma0 (6) |
| nbias, L = 8 um | 0.2 uA | MBN and its copy MFP (5 each), M13 and M14 (8 each), Mxs and Mys (1 each) |
| second stage, L = 2 um | 0.5 uA | Mi0 (2), M2 (3), Ma (2) |
| inverter, L = 1 um | 1 uA | Mi (1), M30 (33) |

A group whose size is set only by its current can repeat another group's finger (`finger_of` in the targets) and takes as many of those fingers as its width at its own gm/Id asks for. The load mirror M17 and M18 (7 fingers each) and the ac-path diode Ma1 (1 finger) repeat the pbias finger of 5.58/4 um, the injection devices Mx and My repeat the cascode finger of 3.14/1 um, and the reference's nfets MN1, MN2 and MPD are given at the second stage's finger of 3.795/2 um. The record then holds 12 distinct finger sizes instead of 16, and `torab check` refuses more than 12, because each finger size costs a finger cell of about 1 KB in the amplifier's GDS.

The currents that follow from the finger counts are written into the record (`id_ua`), together with each device's nets. The folding current is then 0.725 uA, the inverter current 1 uA, the second stage's 1.5 uA, the output current 33 uA and the current of Ma1 0.25 uA, so A2h is close to the current ratio (I2 + Ia) / Ia1.

The input pair takes the fewest 10 um fingers per side that bring the offset estimate to 2 mV, and then gives fingers back until the cascode bias can hold every saturated device 0.1 V over its Vdsat at all 18 points (tt, ss and ff, -40 C, 27 C and 125 C, 1.2 V and 1.08 V), as long as the offset stays under 2.4 mV. A wide pair sits low at ff and 125 C and squeezes the pair and its sink (design review S16). The current of the ncas diode is given (1.75 uA), because the gate of the reference's resistor MRC hangs on ncas and that current therefore takes part in setting the reference's. Cm and Cx then take the unit count that gives the GBW target of 0.88 MHz at tt, the point is checked against the bound (17), and units are added until the node model with the wiring budget shows 60 degrees at tt and 55 degrees at ss and ff, 4 dB of gain margin, and a closed loop that settles. That gives 17 units.

## Unity-gain frequency at the low supply

Row low_supply_yield asks for 0.5 MHz of unity-gain frequency at ss, 27 C and 1.08 V in 38 of 40 mismatch samples, and the reference current there was 0.80 times its value at 1.2 V, mostly because the triode resistor MR had its gate on VDD. With a GBW target of 0.74 MHz (19 Cm units) and the reference at the study's 4/2.5 um pfets, the schematic gave 0.41 to 0.55 MHz over the 40 samples (2 of 40 met, `signoff sim signoff/acbc.toml loop --schematic --corner ss`). The GBW target is now 0.88 MHz, and the reference's pfets MP1, MP2 and the nbias feed MFN are 8 fingers of 4/2.5 um each. Sixteen fingers cut the spread further, but at ff and 125 C they left MP2 so little Vsd in weak inversion that the mirror MP1 to MP2 lost its ratio and Iq rose by 6 uA.

Once every transistor carries its drain and source areas and the wiring budget is on the nets, the phase margin at ff and the unity-gain frequency at ss and 1.08 V pull against each other, because both follow gm1 / Cm and the two points lie a factor of about 2 apart. The targets are 52 degrees at ff, 0.57 MHz nominal at ss and 1.08 V, and 40 of 40 samples there. These attempts were run with `signoff sim signoff/acbc.toml loop` on copies of the schematic. The first three used the extracted pair, sinks and load (with their own wiring) and a smaller routing estimate of about 250 fF in all, the last the budget of `designs/wiring.toml` (1587 fF).

| attempt | PM at ff (deg) | UGF at ss, 1.08 V (MHz) | what limits it |
|---|---|---|---|
| MR on VDD, Cm 16, 17, 18 units | 48.9, 51.7, 54.1 | 0.554, 0.520, 0.491 | about 3 degrees per unit, and 6 percent of UGF |
| MR on VDD, Ca 12 units instead of 10 | 49.2 | | 0.3 degree |
| MR on VDD, output current 36 uA instead of 33 | 50.5 | 0.552 | Iq 60.0 uA at ff, 27 C, the row's limit |
| MR on ncas alone (0.6/1.5 um), Cm 17 | 51.9 | 0.590 | Iq 70.1 uA at ff, 125 C, 42.7 uA at ff, -40 C |
| MR on VDD (0.6/10 um) beside MRC on ncas (3 fingers of 0.6/10 um), Cm 17 | 51.7 | 0.561 | Iq at most 59.9 uA over the 18 points |
| the same with the budget, Cm 17 | 49.3 | 0.577 | the wiring budget |
| the same with the budget, Cm 18 | 52.4 | 0.543 | 36 of 40 samples on the plain schematic |

The record keeps the split resistor and 17 units. It is the one that meets every binding row on the plain schematic (40 of 40 samples at ss and 1.08 V, 0.561 MHz nominal), and with the budget it misses the phase margin at ff (49.3 degrees). Eighteen units meet 52 degrees with the budget but leave the plain schematic 36 of 40 samples. The study "Wiring budget" gives the figures of the committed record with the budget.

## Bias reference

The reference, its start-up leg and the pfet MFN that feeds the nbias diode are given in the targets (`[fixed]`) from the study "Start-up leg for the bias reference": the native nfet_03v3_nvt MSU at 0.5/0.8 um from pgate to ngate with its gate on kick, three pull-up pfets MPU1 to MPU3 at 0.42/20 um, MP1 and MP2 at 8 fingers of 4/2.5 um, MN1 at 8 and MN2 at 32 fingers of 3.795/2 um, and the pull-down MPD at 4 fingers of 3.795/2 um. The resistor is split. MR (0.6/10 um) has its gate on VDD, and MRC (3 fingers of 0.6/10 um) beside it has its gate on ncas, which the reference itself feeds through MFC. At tt, 27 C and 1.2 V the two carry 0.49 uA each, and at 1.08 V MRC carries 0.43 uA against MR's 0.40 uA, so only part of the resistance follows VDD. A resistor on ncas alone left the branch current 14 percent apart between 1.08 V and 1.2 V instead of 23 percent, but made it rise with temperature, so that Iq reached 70.1 uA at ff, 125 C and 1.2 V. The split keeps Iq between 61.0 uA (ff, -40 C) and 57.4 uA (ff, 125 C) at 1.2 V, and the branch current falls by 15 percent from 1.2 V to 1.08 V at tt. MRC's gate adds a loop of positive feedback through ncas. The operating point holds at all 18 points, and every power-up run of the plain schematic starts. The pbias diode is fed by MFP, a copy of the nbias diode MBN at L = 8 um. The ncas diode is fed by MFC, a pfet on pgate made of MP2's finger, because the kit's models are binned by finger width and a wider finger carries a different current density in weak inversion (one 7 um finger gave 1.49 uA where 1.75 uA was drawn).

The node model leaves the reference out, and the reference current at each of the 18 points is scaled by the drain current of MP2 in the schematic's operating point against its value at tt, 27 C and 1.2 V, from 0.741 (ss, 125 C, 1.08 V) to 1.285 (ff, -40 C, 1.2 V). Every current of the amplifier is taken to follow that ratio.

## Node model

The node model is a linear network of every device's gm, gds, gate capacitance (cgg and cgd from the tables) and an estimated drain junction capacitance, with the MIM arrays, their bottom-plate capacitance and the wiring. The wiring is read from the budget `designs/wiring.toml` (or the file that `--wiring` names), which gives a capacitance to ground for every signal and bias net, and each inner node of the network gets its net's value. An inner node that the budget does not name is an error. The bias nets are ac ground in the network, so their values do not enter it. The study "Wiring budget" explains the values and sets the budget against a copy of the schematic. The loop is broken at the gate of M11, whose gate capacitance is copied onto OUT, and the phase margin is the smallest over every downward 0 dB crossing. The same network is written as an ngspice deck, and a test requires both to agree within 2 percent and 2 degrees at tt, ss and ff.

Without Ca the second stage is an integrator, and the node model of the committed record crosses 0 dB twice at tt, at 0.87 MHz with 77 degrees and at 3.9 MHz with -130 degrees, so the margin over every crossing fails it. A margin read at the input can still miss a pole pair in the right half-plane of an inner loop: with the second stage at L = 4 um the same model crossed only once, at 0.73 MHz with 79 degrees, while the closed buffer grew without bound. The procedure therefore also steps the supply of the closed buffer for 20 us and refuses a record whose ripple on OUT grows.

## Gain margin

The first schematic had its second stage (Mi0, M2, Ma) at L = 4 um. Their gates load vi, whose only conductance is the diode Mi0 at 1 uA, and put a pole near 2.5 MHz inside the loop. The node model and an ac run of the schematic both showed a phase margin of 58 to 72 degrees but only 2.5 to 6 dB of gain margin, and the schematic, once started from a VDD ramp or stepped by 0.2 V, fell into a limit cycle near 1 MHz in which v2 swung between 0 V and 0.8 V. The second stage now runs at L = 2 um, which puts the vi pole near 10 MHz, and at 1.5 uA, which keeps R2 over 2 MOhm at that length. `torab size` required 7 dB of gain margin in the node model at tt, ss and ff, read where the phase first falls through -180 degrees above the unity-gain frequency. On the schematic, ac runs of the loop broken by a large inductor give 9.5 to 13.2 dB at tt, ss and ff at 27 C and 1.2 V and at ss, -40 C and 125 C at 1.08 V, and every run of `signoff sim signoff/acbc.toml powerup --schematic` settles.

With the wiring budget no Cm under 24 units leaves 7 dB in the node model, and 24 units put the unity-gain frequency at ss under 0.5 MHz. The goal is therefore 4 dB, which 17 units meet (4.4 dB at ff in the node model). The plain schematic starts at every one of the 18 power-up points and settles after the 0.2 V steps. The study copy with the budget does not. After the 1 us ramp at 9 of the 18 points (every point at -40 C, ss at 27 C, and ff at 27 C and 1.08 V), OUT and Iq swing in a limit cycle near 2.5 MHz, with OUT about 70 mV off INP 100 us after the ramp (`signoff sim signoff/acbc.toml powerup --schematic` on the study copy). The slow ramp starts at every point. That is listed as an open item (`torab:miss:wiring_limit_cycle`) until the extracted amplifier gives the real wiring.

## Predicted figures of the committed record

These figures were printed by `make record` (`torab size`) from the committed targets, tables and wiring budget. They are predictions of the node model, not measurements, and the loop bench of the schematic reads lower phase margins (note "Loop gain of the ACBC amplifier", study "Wiring budget").

| figure | tt | ss | ff |
|---|---|---|---|
| GBW = gm1 / (2 pi Cm) | 0.843 MHz | 0.670 MHz | 1.062 MHz |
| unity-gain frequency of the loop | 0.875 MHz | 0.685 MHz | 1.129 MHz |
| p_nd2 = (Ai A2h gm3 + gmf) / (2 pi CL) | 4.30 MHz | 3.92 MHz | 4.68 MHz |
| p_nd3 = 1 / (2 pi Ra C2) | 4.02 MHz | 3.76 MHz | 4.27 MHz |
| phase margin, node model | 62.1 deg | 66.9 deg | 55.5 deg |
| phase margin, equation (25) | 78.9 deg | 80.3 deg | 77.2 deg |
| gain margin, node model | 5.9 dB | 7.2 dB | 4.4 dB |
| DC loop gain | 114.6 dB | 114.4 dB | 114.7 dB |
| supply rejection at 10 kHz | 62.9 dB | 60.0 dB | 65.4 dB |
| Iq | 45.9 uA | 40.7 uA | 51.6 uA |
| Ai = gm(Mi) / gm(Mi0) | 0.523 | 0.550 | 0.495 |
| A2h | 14.5 | 14.0 | 15.2 |

At tt, gm1 is 18.5 uS, Cm 3.50 pF (17 units of 10 by 10 um), Ca 2.06 pF, C1 0.35 pF, C2 0.15 pF with the budget, R2 2.58 MOhm and Ra 264 kOhm. The offset estimate is 2.18 mV (pair 1.06 mV, sinks 0.56 mV, load 0.95 mV, injection sinks 0.20 mV, the root sum of squares times the square root of 2), over the 2 mV design goal and under the 3 mV limit. The least headroom is 0.105 V (M13 at ss, -40 C, 1.08 V). Mi holds 83 percent of the variance of the output current in the estimate, which counts the output current path alone. The operating-point table of the schematic (note "Operating point of the ACBC amplifier") gives the measured figures beside these, including each device's share of the variance of the whole Iq.

## Limits of the estimate

- A2h comes out at 14.5 rather than 8, because Ma1 at 5.58/4 um runs at a lower gm/Id than M2 and Ma, which keeps Ma0 0.1 V over its Vdsat at ff and 125 C.
- The reference's current at each point is scaled by MP2's current in the schematic's operating point, and every other current is taken to follow it (note "Operating point of the ACBC amplifier").
- Cascode body effect enters the node voltages through the tables' 0.2 V body-bias curves, but the node model leaves out gmb.
- The tables are swept at 5 um fingers. The kit's models are binned by width, and ngspice puts the Vsg of the pair's 10 um fingers 10 mV above the table's value at the same current density (test `table_bias_of_the_pair_agrees_with_ngspice`, 0.293 V against 0.283 V). The cascode M16 at 3.14 um agrees within 5 mV.
- The node model's drain junction capacitance is an estimate per um of finger width, while the schematic's transistors carry their drawn drain and source areas.
- The bound (17) leans on (16), which leaves out the zero that cancels p_nd1, so it is more cautious than (5): at the paper's point with gm1 at twice the bound, (5) still shows 28 degrees.
- Equation (5) reads 2.8 degrees above the exact Fig. 1 circuit at the record's point, because assumptions (2) to (4) hold only loosely there (R2 / Ra about 10, Cm / C1 about 12, Ca / C2 about 21). That comparison is a listed miss (`torab:miss:eq5_at_record`).

## The gm/Id tables

`designs/gmid/sweep.sh` runs one ngspice job at a time over the kit's combined sky130 models and writes one table for each transistor type: nfet_01v8_lvt (L of 0.5, 1, 1.7, 2, 4 and 8 um, with 0.2 V of body bias too at 1 um for the cascodes), pfet_01v8_lvt (L of 1, 4 and 20 um) and nfet_03v3_nvt (L = 0.8 um), each at tt, ss and ff and at -40 C, 27 C and 125 C. The gate sweeps in 25 mV steps at |Vds| = 0.6 V with gmin lowered to 1 fS. Run `make tables` after a change of the kit, then `make record`.

## Paper check

`torab report paper` prints the hand analysis at the paper's design point (Peng and Sansen, Section III) and recomputes FOM_S and IFOM_S for every row of Table II. At that point GBW is 1.830 MHz against 1.89 MHz in Table I, Cm from (26) is 8.71 pF, and p_nd2 is 4.20 MHz. A test runs the exact Fig. 1 circuit in ngspice and finds (5) within 0.7 percent and 0.7 degrees of it.
