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

The currents that follow from the finger counts are written into the record (`id_ua`), together with each device's nets. The folding current is then 0.725 uA, the inverter current 1 uA, the second stage's 1.5 uA, the output current 33 uA and the current of Ma1 0.25 uA, so A2h is close to the current ratio (I2 + Ia) / Ia1.

The input pair takes the fewest 10 um fingers per side that bring the offset estimate to 2 mV, and then gives fingers back until the cascode bias can hold every saturated device 0.1 V over its Vdsat at all 18 points (tt, ss and ff, -40 C, 27 C and 125 C, 1.2 V and 1.08 V), as long as the offset stays under 2.4 mV. A wide pair sits low at ff and 125 C and squeezes the pair and its sink (design review S16). For each pair width the current of the ncas diode is searched from 0.25 uA to 3 uA for the largest least margin. Cm and Cx then take the unit count that gives the GBW target of 0.88 MHz at tt, the point is checked against the bound (17), and units are added until the node model shows 60 degrees at tt and 55 degrees at ss and ff, 7 dB of gain margin, and a closed loop that settles.

## Unity-gain frequency at the low supply

Row low_supply_yield asks for 0.5 MHz of unity-gain frequency at ss, 27 C and 1.08 V in 38 of 40 mismatch samples, and the reference current there is 0.80 times its value at 1.2 V, mostly because the triode resistor MR has its gate on VDD. With a GBW target of 0.74 MHz (19 Cm units) and the reference at the study's 4/2.5 um pfets, the schematic gave 0.41 to 0.55 MHz over the 40 samples (2 of 40 met, `signoff sim signoff/acbc.toml loop --schematic --corner ss`). The GBW target is now 0.88 MHz (16 Cm units), the gain-margin goal of the node model 7 dB, which the schematic's loop bench reads as 7.9 dB at ff, and the reference's pfets MP1, MP2 and the nbias feed MFN are 8 fingers of 4/2.5 um each, with MN1, MN2 and MPD four times the study's width at the same length. Sixteen fingers cut the spread further, but at ff and 125 C they left MP2 so little Vsd in weak inversion that the mirror MP1 to MP2 lost its ratio and Iq rose by 6 uA. The wider pfets cut the spread of the tail current, which their mismatch set, and the same run gives 0.51 to 0.60 MHz and 40 of 40 samples. Neither a 0.2 V step nor a power-up leaves the schematic in a limit cycle at tt, ss or ff, and every power-up run starts.

## Bias reference

The reference, its start-up leg and the pfet MFN that feeds the nbias diode are given in the targets (`[fixed]`) from the study "Start-up leg for the bias reference": the triode nfet MR at 0.6/5 um with its gate on VDD, the native nfet_03v3_nvt MSU at 0.5/0.8 um from pgate to ngate with its gate on kick, and three pull-up pfets MPU1 to MPU3 at 0.42/20 um, at the study's sizes, and MP1 and MP2 at 8 fingers of 4/2.5 um, MN1 at 8 and MN2 at 32 fingers of 4/1.5 um and the pull-down MPD at 4 fingers of 4/1.5 um, four times the study's widths for MN1, MN2 and MPD and eight times for MP1 and MP2. The pbias diode is fed by MFP, a copy of the nbias diode MBN at L = 8 um. In an operating point of the schematic at tt, 27 C and 1.2 V (`make op-table`), an nfet from ngate at the reference's 1.5 um put 7.6 percent more current into pbias than the reference carries, because its drain sits 0.28 V above that of MN1, and the long copy cuts that to 3.8 percent. The ncas diode is fed by MFC, a pfet on pgate made of MP2's finger, as many as the chosen ncas current needs, because the kit's models are binned by finger width and a wider finger carries a different current density in weak inversion (one 7 um finger gave 1.49 uA where 1.75 uA was drawn).

The node model leaves the reference out, and the reference current at each of the 18 points is scaled by the ratio that the study "Start-up leg for the bias reference" measured for its beta multiplier, from 0.644 (ss, 125 C, 1.08 V) to 1.367 (ff, -40 C, 1.2 V). Every current of the amplifier is taken to follow that ratio.

## Node model

The node model is a linear network of every device's gm, gds, gate capacitance (cgg and cgd from the tables) and an estimated drain junction capacitance, with the MIM arrays, their bottom-plate capacitance and the wiring. The wiring is read from the budget `designs/wiring.toml` (or the file that `--wiring` names), which gives a capacitance to ground for every signal and bias net, and each inner node of the network gets its net's value. An inner node that the budget does not name is an error. The bias nets are ac ground in the network, so their values do not enter it. The study "Wiring budget" explains the values and sets the budget against a copy of the schematic. The loop is broken at the gate of M11, whose gate capacitance is copied onto OUT, and the phase margin is the smallest over every downward 0 dB crossing. The same network is written as an ngspice deck, and a test requires both to agree within 2 percent and 2 degrees at tt, ss and ff.

Without Ca the second stage is an integrator, and the node model of the committed record crosses 0 dB twice at tt, at 0.87 MHz with 77 degrees and at 3.9 MHz with -130 degrees, so the margin over every crossing fails it. A margin read at the input can still miss a pole pair in the right half-plane of an inner loop: with the second stage at L = 4 um the same model crossed only once, at 0.73 MHz with 79 degrees, while the closed buffer grew without bound. The procedure therefore also steps the supply of the closed buffer for 20 us and refuses a record whose ripple on OUT grows.

## Gain margin

The first schematic had its second stage (Mi0, M2, Ma) at L = 4 um. Their gates load vi, whose only conductance is the diode Mi0 at 1 uA, and put a pole near 2.5 MHz inside the loop. The node model and an ac run of the schematic both showed a phase margin of 58 to 72 degrees but only 2.5 to 6 dB of gain margin, and the schematic, once started from a VDD ramp or stepped by 0.2 V, fell into a limit cycle near 1 MHz in which v2 swung between 0 V and 0.8 V. The second stage now runs at L = 2 um, which puts the vi pole near 10 MHz, and at 1.5 uA, which keeps R2 over 2 MOhm at that length. `torab size` requires 8 dB of gain margin at tt, ss and ff, read where the phase first falls through -180 degrees above the unity-gain frequency. On the schematic, ac runs of the loop broken by a large inductor give 9.5 to 13.2 dB at tt, ss and ff at 27 C and 1.2 V and at ss, -40 C and 125 C at 1.08 V, and every run of `signoff sim signoff/acbc.toml powerup --schematic` settles.

## Predicted figures of the committed record

These figures were printed by `make record` (`torab size`) from the committed targets and tables with 2 fF of wiring on every inner node, before the node model read the wiring budget. They are predictions of the node model, not measurements. With the budget, `torab check` refuses this record (59.7 degrees at tt and 52.2 degrees at ff, under their goals, and 3.9 to 6.8 dB of gain margin at the three corners, under 7 dB), and `torab size` closes the margins with 24 Cm units instead of 16, which puts the node model's unity-gain frequency at 0.46 MHz at ss. The transistor benches of the schematic will replace them in the datasheet.

| figure | tt | ss | ff |
|---|---|---|---|
| GBW = gm1 / (2 pi Cm) | 0.895 MHz | 0.689 MHz | 1.160 MHz |
| unity-gain frequency of the loop | 0.891 MHz | 0.684 MHz | 1.159 MHz |
| p_nd2 = (Ai A2h gm3 + gmf) / (2 pi CL) | 4.32 MHz | 3.83 MHz | 4.83 MHz |
| p_nd3 = 1 / (2 pi Ra C2) | 6.25 MHz | 5.70 MHz | 6.76 MHz |
| phase margin, node model | 63.9 deg | 68.1 deg | 58.5 deg |
| phase margin, equation (25) | 78.3 deg | 79.8 deg | 76.5 deg |
| gain margin, node model | 8.7 dB | 10.1 dB | 7.2 dB |
| DC loop gain | 114.4 dB | 114.2 dB | 114.6 dB |
| supply rejection at 10 kHz | 65.9 dB | 61.9 dB | 69.4 dB |
| Iq | 45.9 uA | 39.3 uA | 53.3 uA |
| Ai = gm(Mi) / gm(Mi0) | 0.523 | 0.551 | 0.492 |
| A2h | 14.6 | 14.1 | 15.3 |

At tt, gm1 is 18.5 uS, Cm 3.30 pF (16 units of 10 by 10 um), Ca 2.06 pF, C1 0.27 pF, C2 0.096 pF, R2 2.58 MOhm and Ra 266 kOhm. The offset estimate is 2.16 mV (pair 1.06 mV, sinks 0.56 mV, load 0.93 mV, injection sinks 0.20 mV, the root sum of squares times the square root of 2), over the 2 mV design goal and under the 3 mV limit. The least headroom is 0.103 V (M13 at ss, -40 C, 1.08 V), and Iq reaches 62.8 uA at ff, -40 C and 1.2 V, a crossing point outside the locked rows. Mi holds 83 percent of the variance of the output current in the estimate, which counts the output current path alone. The operating-point table of the schematic (note "Operating point of the ACBC amplifier") gives the measured figures beside these, including each device's share of the variance of the whole Iq.

## Limits of the estimate

- A2h comes out at 14.6 rather than 8, because Ma1 at 5.39/4 um runs at a lower gm/Id than M2 and Ma, which keeps Ma0 0.1 V over its Vdsat at ff and 125 C.
- The reference's current at each point is scaled by the study's ratios, which were measured on the study's smaller devices, so the predicted Iq lies 1 to 6 uA from the schematic's (note "Operating point of the ACBC amplifier").
- Cascode body effect enters the node voltages through the tables' 0.2 V body-bias curves, but the node model leaves out gmb.
- The tables are swept at 5 um fingers. The kit's models are binned by width, and ngspice puts the Vsg of the pair's 10 um fingers 10 mV above the table's value at the same current density (test `table_bias_of_the_pair_agrees_with_ngspice`, 0.293 V against 0.283 V). The cascode M16 at 3.14 um agrees within 5 mV.
- Junction capacitance is an estimate from the kit's junction parameters, because the schematic's devices carry no drain area.
- The bound (17) leans on (16), which leaves out the zero that cancels p_nd1, so it is more cautious than (5): at the paper's point with gm1 at twice the bound, (5) still shows 28 degrees.
- Equation (5) reads 2.8 degrees above the exact Fig. 1 circuit at the record's point, because assumptions (2) to (4) hold only loosely there (R2 / Ra about 10, Cm / C1 about 12, Ca / C2 about 21). That comparison is a listed miss (`torab:miss:eq5_at_record`).

## The gm/Id tables

`designs/gmid/sweep.sh` runs one ngspice job at a time over the kit's combined sky130 models and writes one table for each transistor type: nfet_01v8_lvt (L of 0.5, 1, 1.7, 2, 4 and 8 um, with 0.2 V of body bias too at 1 um for the cascodes), pfet_01v8_lvt (L of 1, 4 and 20 um) and nfet_03v3_nvt (L = 0.8 um), each at tt, ss and ff and at -40 C, 27 C and 125 C. The gate sweeps in 25 mV steps at |Vds| = 0.6 V with gmin lowered to 1 fS. Run `make tables` after a change of the kit, then `make record`.

## Paper check

`torab report paper` prints the hand analysis at the paper's design point (Peng and Sansen, Section III) and recomputes FOM_S and IFOM_S for every row of Table II. At that point GBW is 1.830 MHz against 1.89 MHz in Table I, Cm from (26) is 8.71 pF, and p_nd2 is 4.20 MHz. A test runs the exact Fig. 1 circuit in ngspice and finds (5) within 0.7 percent and 0.7 degrees of it.
