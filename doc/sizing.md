# Sizing the ACBC amplifier

The amplifier's device sizes are computed, not typed. `torab size` reads the targets in `designs/targets.toml` and the gm/Id tables in `designs/gmid/`, sizes every device of the signal path, the supply-rejection path (Cx, Mx, Mxs, My, Mys) and the three bias diodes (MBP on pbias, MBN on nbias, MBC on ncas) with their feeds, copies the bias reference and its start-up leg from the targets, and writes the sizing record `designs/acbc.toml`. Every cell is drawn from that record. `make` runs `torab size` before it builds the views, and a test fails when the committed record differs from what the procedure writes, so after a change to the targets, the tables or the procedure you run `make record` and commit the record with it.

The figures that this note gives for the present sizing were run on the schematic of commit eba25f6, before the schematic was built from group cells. The note "Schematic of the amplifier from group cells" gives how far that change moved them, and the study "Wiring budget" gives the figures with the wiring budget on the present schematic.

## How the procedure works

Each device group has a length and a gm/Id in the targets. The procedure looks up the current density of that gm/Id at tt and 27 C in the tables and divides the group's current by it. Mirrors share one finger and carry a whole number of fingers, so their ratios are exact:

| family | finger current | members |
|---|---|---|
| pbias, L = 4 um | 0.125 uA | MBP (8 fingers), M10 (14), M20 (12), Ma0 (4) |
| nbias, L = 8 um | 0.2 uA | MBN and its copy MFP (5 each), M13 and M14 (8 each), Mxs and Mys (1 each) |
| second stage, L = 2 um | 0.5 uA | Mi0 (2), M2 (3), Ma (2) |
| inverter, L = 1 um | 1 uA | Mi (1), M30 (33) |

A group whose size is set only by its current can repeat another group's finger (`finger_of` in the targets). It takes as many of those fingers as its width at its own gm/Id asks for, or the count that the targets give (`fingers`). The load mirror M17 and M18 repeat the reference's pfet finger of 4/2.5 um with 13 fingers each, the fewest that keep the offset estimate under its 2.4 mV maximum. The injection devices Mx and My repeat the cascode finger of 3.14/1 um, and the reference's nfets MN1, MN2 and MPD are given at the second stage's finger of 3.795/2 um. The ac-path diode Ma1 is a single narrow finger of 0.42/1 um of its own (`w` in the targets). The record then holds 13 distinct finger sizes instead of 16, and `torab check` refuses more than 13, because each finger size costs a finger cell of about 1 KB in the amplifier's GDS. The thirteenth is Ma1's, which no other device can share (section "Limit cycle with the wiring budget"). The output device M3 is 2 fingers of 5.47/0.15 um, at the kit's shortest length.

The currents that follow from the finger counts are written into the record (`id_ua`), together with each device's nets. The folding current is then 0.725 uA, the inverter current 1 uA, the second stage's 1.5 uA and the output current 33 uA. Ma1 carries 0.5 uA, half of Ma's current, which the targets give (`boost_diode_ua`), and Ma0 the rest. At its narrow finger Ma1 runs near a gm/Id of 8 rather than in weak inversion, so A2h is a ratio of gm rather than of currents, and it stays near 12 at tt.

The input pair takes the fewest 10 um fingers per side that bring the offset estimate to 2 mV, and then gives fingers back until the cascode bias can hold every saturated device 0.1 V over its Vdsat at all 18 points (tt, ss and ff, -40 C, 27 C and 125 C, 1.2 V and 1.08 V), as long as the offset stays under 2.4 mV. A wide pair sits low at ff and 125 C and squeezes the pair and its sink (design review S16). The current of the ncas diode is given (1.75 uA), because the gate of the reference's resistor MRC hangs on ncas and that current therefore takes part in setting the reference's. Cm and Cx then take the unit count that gives the GBW target of 0.88 MHz at tt, the point is checked against the bound (17), and units are added until the node model with the wiring budget shows 60 degrees at tt and 59 degrees at ss and ff, and a closed loop that settles. The node model must also show 7 dB of gain margin at each of the 18 points. That gives 17 units. The corner goal of 59 degrees is above the specification's 50 because the node model from the tables reads about 4 to 7 degrees above the loop bench at ff with the budget (59.1 against 54.8 degrees now), and the study copy must keep 52 degrees there.

## Unity-gain frequency at the low supply

Row low_supply_yield asks for 0.5 MHz of unity-gain frequency at ss, 27 C and 1.08 V in 38 of 40 mismatch samples, and the reference current there was 0.80 times its value at 1.2 V, mostly because the triode resistor MR had its gate on VDD. With a GBW target of 0.74 MHz (19 Cm units) and the reference at the study's 4/2.5 um pfets, the schematic gave 0.41 to 0.55 MHz over the 40 samples (2 of 40 met, `signoff sim signoff/acbc.toml loop --schematic --corner ss`). The GBW target is now 0.88 MHz, and the reference's pfets MP1, MP2 and the nbias feed MFN are 8 fingers of 4/2.5 um each. Sixteen fingers cut the spread further, but at ff and 125 C they left MP2 so little Vsd in weak inversion that the mirror MP1 to MP2 lost its ratio and Iq rose by 6 uA.

Once every transistor carries its drain and source areas and the wiring budget is on the nets, the phase margin at ff and the unity-gain frequency at ss and 1.08 V pull against each other, because both follow gm1 / Cm and the two points lie a factor of about 2 apart. The targets with the budget are 52 degrees at ff, 0.57 MHz nominal at ss and 1.08 V, 40 of 40 samples there with a sigma of 0.025 MHz or less over 300 samples, and a factor of 1.75 or less between the unity-gain frequencies at ff and 1.2 V and at ss and 1.08 V. These attempts on Cm, Ca and the resistor were run with `signoff sim signoff/acbc.toml loop` on copies of the schematic before the limit cycle was found. The first three used the extracted pair, sinks and load (with their own wiring) and a smaller routing estimate of about 250 fF in all, the last the budget of `designs/wiring.toml` (1587 fF).

| attempt | PM at ff (deg) | UGF at ss, 1.08 V (MHz) | what limits it |
|---|---|---|---|
| MR on VDD, Cm 16, 17, 18 units | 48.9, 51.7, 54.1 | 0.554, 0.520, 0.491 | about 3 degrees per unit, and 6 percent of UGF |
| MR on VDD, Ca 12 units instead of 10 | 49.2 | | 0.3 degree |
| MR on VDD, output current 36 uA instead of 33 | 50.5 | 0.552 | Iq 60.0 uA at ff, 27 C, the row's limit |
| MR on ncas alone (0.6/1.5 um), Cm 17 | 51.9 | 0.590 | Iq 70.1 uA at ff, 125 C, 42.7 uA at ff, -40 C |
| MR on VDD (0.6/10 um) beside MRC on ncas (3 fingers of 0.6/10 um), Cm 17 | 51.7 | 0.561 | Iq at most 59.9 uA over the 18 points |
| the same with the budget, Cm 17 | 49.3 | 0.577 | the wiring budget |
| the same with the budget, Cm 18 | 52.4 | 0.543 | 36 of 40 samples on the plain schematic |

The record keeps the split resistor and 17 units. The changes that removed the limit cycle (section "Limit cycle with the wiring budget") also moved the mirror pole of n1a and the output pole up, and with them the study copy keeps 54.8 degrees at ff. The low-supply figures with the budget moved little with those changes, and the table gives them for each sizing (study "Wiring budget", section "Low supply", and `make wiring-mc300`). The open items carry the present figures.

| sizing | nominal UGF at ss, 1.08 V | samples meeting rows 1 to 4 | sigma over 40 samples | over 300 samples |
|---|---|---|---|---|
| c3f94b2 | 0.577 MHz | 40 of 40 | 0.0296 MHz | |
| smaller M3 and Ma1, shorter load (0335860) | 0.566 MHz | 39 of 40 | 0.0324 MHz | 292 of 300, 0.0329 MHz |
| Ma1 at half of Ma's current (present) | 0.568 MHz | 39 of 40 | 0.0318 MHz | 294 of 300, 0.0326 MHz |

The sample that misses at ss and 1.08 V is sample 28 in both later sizings, at 0.462 and 0.465 MHz under the row's 0.5 MHz.

## Corner spread of the unity-gain frequency

The unity-gain frequency is gm1 / (2 pi Cm) times a factor of the loop's shape, and gm1 is the tail current times the pair's share and its gm/Id. The table splits the ratio between ff at 1.2 V and ss at 1.08 V (both 27 C) into those steps. The currents and gm come from `signoff sim signoff/acbc.toml op --schematic` on the study copy with the budget, Cm from an ac run of the `mim_cm` cell with the models of each corner, and the unity-gain frequency from the loop bench on the same copy (study "Wiring budget"). The product of the factors is the ratio of the unity-gain frequencies.

| step | figure | c3f94b2, ss 1.08 V | c3f94b2, ff 1.2 V | factor | now, ss 1.08 V | now, ff 1.2 V | factor |
|---|---|---|---|---|---|---|---|
| reference branch | Id(MP2) | 0.735 uA | 1.105 uA | 1.503 | 0.735 uA | 1.105 uA | 1.503 |
| mirror chain to the tail | Id(M10) / Id(MP2) | 1.773 | 1.938 | 1.093 | 1.773 | 1.938 | 1.093 |
| pair gm/Id | gm(M12) / Id(M12) | 21.48 /V | 19.99 /V | 0.930 | 21.49 /V | 20.00 /V | 0.930 |
| pair current share | Id(M12) / Id(M10) | 0.498 | 0.498 | 1.000 | 0.495 | 0.495 | 0.999 |
| MIM corner | Cm at ss over Cm at ff | 3.979 pF | 3.059 pF | 1.301 | 3.979 pF | 3.059 pF | 1.301 |
| loop shape | UGF / (gm1 / (2 pi Cm)) | 1.035 | 1.071 | 1.035 | 1.024 | 1.025 | 1.001 |
| product | UGF | 0.577 MHz | 1.187 MHz | 2.056 | 0.568 MHz | 1.130 MHz | 1.989 |

The c3f94b2 columns come from the study "Wiring budget" run on that commit's schematic and record, kept beside the study under the commit's name, and the present ones from the study itself.

The reference branch gives the largest share. MP2's current moves with the kit's corner through the threshold of the reference's nfets and with the supply through MR's gate on VDD, which alone gives about 1.18 of the 1.50 (the reference's scale between 1.08 V and 1.2 V at one corner in the targets). Each mirror step from MP2 to the tail (MFN, MBN and MFP, MBP to M10) adds about 3 percent, from channel-length modulation at Vds that differ between the diode and its copy. Cm is 30 percent larger at ss than at ff in the kit's models, and that part cannot be narrowed by the bias. The smaller gates on v2 and va, the shorter load and Ma1's narrow finger took the loop-shape factor from 1.035 to 1.001, so the factor fell from 2.056 to 1.989. Ma1's gm varies less over the corners at a gm/Id near 8 than in weak inversion (from 3.4 uS at ss and 1.08 V to 4.8 uS at ff and 1.2 V in the op runs of the study copy, against 2.8 to 5.3 uS with the quarter share of 0335860), and with it A2h. Three attempts to narrow the reference's share were run on copies of the schematic with the budget (`signoff sim signoff/acbc.toml loop` and `op` at ff and 1.2 V and at ss and 1.08 V, and 40 and 300 samples at ss and 1.08 V).

| attempt | factor | UGF at ss, 1.08 V (MHz) | what limits it |
|---|---|---|---|
| resistor on ncas alone (MR removed, MRC 5 fingers of 0.6/8 um) | 1.68 | | a sigma of 0.060 MHz over 40 samples, Iq 66 uA at ff and 125 C, and the current steps through the positive feedback of ncas, whose loop gain is about 0.65 |
| MR's gate on a clamped node (MFR 2 fingers of 4/2.5 um from pgate into two stacked diodes of 3.795/2 um), MR 0.6/20 um, MRC 5 fingers of 0.6/10 um, MBC 4 fingers of 0.42/6.8 um, load 11 fingers, Cm 17 | 1.74 | 0.585 | 40 of 40, 53.6 degrees at ff and Iq at most 54.6 uA, but a sigma of 0.043 MHz over 300 samples (294 met), 0.107 V of headroom in the schematic where the node model predicts 0.066 to 0.087 V at -40 C, so `torab size` refuses it, and 4 more devices. A wide MBC (2/8 um) gave 1.82, because the narrow diode's threshold lies 52 mV off the wide table |
| longer mirrors, the reference's pfets at 4/5 um, and the pbias family at L = 8 um besides | 1.949, 1.927 | 0.551 | the load can no longer share the reference's finger within 12 finger sizes, and Ma0 keeps 0.088 V at ff, 125 C and 1.08 V |

For the sigma over 300 samples the reference's pfets twice as wide gave 0.0356 MHz with Iq 61.4 uA at ff and 125 C, and the reference's pfets at L = 5 um 0.0365 MHz. An MBC of 16 times the area gave 0.0278 MHz but a nominal 0.545 MHz. The present sizing gives 0.0326 MHz. None meets 0.025 MHz. The spread factor, the sigma, the nominal unity-gain frequency at ss and 1.08 V and the yield with the budget therefore stay listed in `signoff/pending` with their best figures.

## Bias reference

The reference, its start-up leg and the pfet MFN that feeds the nbias diode are given in the targets (`[fixed]`) from the study "Start-up leg for the bias reference": the native nfet_03v3_nvt MSU at 0.5/0.8 um from pgate to ngate with its gate on kick, three pull-up pfets MPU1 to MPU3 at 0.42/20 um, MP1 and MP2 at 8 fingers of 4/2.5 um, MN1 at 8 and MN2 at 32 fingers of 3.795/2 um, and the pull-down MPD at 4 fingers of 3.795/2 um. The resistor is split. MR (0.6/10 um) has its gate on VDD, and MRC (3 fingers of 0.6/10 um) beside it has its gate on ncas, which the reference itself feeds through MFC. At tt, 27 C and 1.2 V the two carry 0.49 uA each, and at 1.08 V MRC carries 0.43 uA against MR's 0.40 uA, so only part of the resistance follows VDD. A resistor on ncas alone left the branch current 14 percent apart between 1.08 V and 1.2 V instead of 23 percent, but made it rise with temperature, so that Iq reached 70.1 uA at ff, 125 C and 1.2 V. The split keeps Iq between 60.3 uA (ff, -40 C) and 56.9 uA (ff, 125 C) at 1.2 V, and the branch current falls by 15 percent from 1.2 V to 1.08 V at tt. MRC's gate adds a loop of positive feedback through ncas. The operating point holds at all 18 points, and every power-up run of the plain schematic starts. The pbias diode is fed by MFP, a copy of the nbias diode MBN at L = 8 um. The ncas diode is fed by MFC, a pfet on pgate made of MP2's finger, because the kit's models are binned by finger width and a wider finger carries a different current density in weak inversion (one 7 um finger gave 1.49 uA where 1.75 uA was drawn).

The node model leaves the reference out, and the reference current at each of the 18 points is scaled by the drain current of MP2 in the schematic's operating point against its value at tt, 27 C and 1.2 V, from 0.741 (ss, 125 C, 1.08 V) to 1.285 (ff, -40 C, 1.2 V). Every current of the amplifier is taken to follow that ratio.

## Node model

The node model is a linear network of every device's gm, gds, gate capacitance (cgg and cgd from the tables) and an estimated drain junction capacitance, with the MIM arrays, their bottom-plate capacitance and the wiring. The wiring is read from the budget `designs/wiring.toml` (or the file that `--wiring` names), which gives a capacitance to ground for every signal and bias net, and each inner node of the network gets its net's value. An inner node that the budget does not name is an error. The bias nets are ac ground in the network, so their values do not enter it. The study "Wiring budget" explains the values and sets the budget against a copy of the schematic. The loop is broken at the gate of M11, whose gate capacitance is copied onto OUT, and the phase margin is the smallest over every downward 0 dB crossing. The same network is written as an ngspice deck, and a test requires both to agree within 2 percent and 2 degrees at tt, ss and ff.

Without Ca the second stage is an integrator, and the node model of the committed record crosses 0 dB twice at tt, at 0.83 MHz with 78 degrees and at 4.3 MHz with a phase 25 degrees above 0, so the margin over every crossing fails it. A phase above 0 degrees at a downward crossing, which only a loop with poles in the right half-plane reaches, counts as the negative margin that it lies from -180 degrees (-155 degrees here). A margin read at the input can still miss a pole pair in the right half-plane of an inner loop: with the second stage at L = 4 um the same model crossed only once, at 0.73 MHz with 79 degrees, while the closed buffer grew without bound. The procedure therefore also steps the supply of the closed buffer for 20 us and refuses a record whose ripple on OUT grows.

## Gain margin

The first schematic had its second stage (Mi0, M2, Ma) at L = 4 um. Their gates load vi, whose only conductance is the diode Mi0 at 1 uA, and put a pole near 2.5 MHz inside the loop. The node model and an ac run of the schematic both showed a phase margin of 58 to 72 degrees but only 2.5 to 6 dB of gain margin, and the schematic, once started from a VDD ramp or stepped by 0.2 V, fell into a limit cycle near 1 MHz in which v2 swung between 0 V and 0.8 V. The second stage now runs at L = 2 um, which puts the vi pole near 10 MHz, and at 1.5 uA, which keeps R2 over 2 MOhm at that length. `torab size` required 7 dB of gain margin in the node model at tt, ss and ff, read where the phase first falls through -180 degrees above the unity-gain frequency. On the schematic, ac runs of the loop broken by a large inductor give 9.5 to 13.2 dB at tt, ss and ff at 27 C and 1.2 V and at ss, -40 C and 125 C at 1.08 V, and every run of `signoff sim signoff/acbc.toml powerup --schematic` settles.

With the wiring budget on the nets, the earlier sizing (M3 at 4 fingers of 8.965/0.5 um, Ma1 at 5.58/4 um and the load at 7 fingers of 5.58/4 um) left no Cm under 24 units with 7 dB in the node model, and the goal had been eased to 4 dB. It is 7 dB again, at every one of the 18 points of corner, temperature and supply (design review W1 and V4).

## Limit cycle with the wiring budget

With the earlier sizing and the budget, the study copy did not start at 9 of the 18 power-up points (every point at -40 C, ss at 27 C at both supplies, ff at 27 C and 1.08 V), although its gain margin at rest was 4.5 to 7.1 dB and the plain schematic started everywhere. Its rising 0.4 V step of the step bench did not settle at tt, ss or ff either. The study "Limit cycle after power-up" (`sh studies/limitcycle/run.sh`) reproduces it and probes the loop at the states that the cycle passes through.

At ss, 27 C and 1.2 V the fast ramp of the earlier sizing ends in a relaxation cycle at 1.170 MHz, with OUT between 0.332 and 0.449 V and the supply current between 26 and 61 uA against 42 uA at rest. In each period the diode Ma1, which carries only about a quarter of Ma's current at rest, is cut off for about a third of the time. The node va then rises to 1.12 V, v2 follows through Ca to 0.71 V, and M3 fires pulses of up to 327 uA and is nearly off for the rest of the period (v2 at 0.09 V, a mean of 0.29 V against 0.55 V at rest). The output stage works in class C instead of class AB. In the operating point of the earlier sizing Ma1's share of Ma's current was 0.20 to 0.31 over the 18 points, lowest at -40 C, where every point failed.

The loop bench at held states shows which loop gives way. With the budget, holding Ma1 at a fifth of its rest current by a dc current into va takes the gain margin of the main loop from 6.9 dB to 0.4 dB, and at 15 percent it crosses 0 dB twice with a negative margin. Drawing 25 uA from OUT, which leaves M3 at 6 uA, halves the phase margin to 35 degrees and brings the -180 degree point down to 1.05 MHz. With both, the unity-gain frequency (1.145 MHz) and the -180 degree point (1.155 MHz) nearly meet, within 25 kHz of the cycle's frequency. The inner Miller loop, broken on its own with the main loop open in ac, keeps a positive phase margin in every state, so the cycle is the main loop losing its margin at the states that the large signal visits. The gain margin at rest does not predict it, which is why 7 dB is kept as a goal at every corner and at -40 C.

The cure is less capacitance at the two ends of Ca, so that the boosting path keeps its phase when Ma1 runs starved, and a current in Ma1 that the mismatch can't take away. M3 moved from L = 0.5 um to the shortest length, 0.15 um, which takes its gate on v2 from about 81 fF to about 7 fF. The shorter M3 lowers the output stage's gain and with it the DC loop gain from about 114 dB to 97 to 101 dB on the schematic at 27 C and 1.2 V (92.3 dB with the budget at ff, 125 C and 1.08 V), against the row's 75 dB. The load mirror moved from 7 fingers of 5.58/4 um to 13 fingers of 4/2.5 um, because at L = 4 um its gates on n1a put the mirror pole close to the unity-gain frequency once the corner goal became 59 degrees. Its shorter length raises the systematic offset of the first stage from -0.32 mV to -0.96 mV at tt, 27 C and 1.2 V, and to -4.2 mV at ff, 125 C and 1.08 V (note "Operating point of the ACBC amplifier"). No row limits the systematic offset, but it adds to the offset sigma of about 1.9 mV in the buffer's DC error.

A first version (commit 0335860) kept Ma1 at a quarter of Ma's current on one finger of the inverter's 2.135/1 um. It started at all 18 points without mismatch and kept 2.3 to 2.9 dB more gain margin than c3f94b2 at the held states of ss, 27 C and 1.2 V. An independent review then found the cycle again under mismatch in the cold (design review V1). Ma1 carries the difference between the currents of Ma and Ma0, so a small mismatch of either takes a large share of it, and `sh studies/limitcycle/run.sh 0335860` finds 5 of 40 samples at ss and 4 of 40 at tt, -40 C and 1.08 V cycling after the fast ramp. Ma1 now carries half of Ma's current, with Ma0 at 4 fingers instead of 6, on a single narrow finger of 0.42/1 um. At that finger it runs at a gm/Id of 8.5 at tt, 27 C and 1.2 V (9.4 at ss, 27 C, 11 to 12 in the cold), so its gm, and A2h, stay near their values at a quarter of the current, and its gate puts about 3 fF on va against about 70 fF for the 5.58/4 um of c3f94b2. Over 40 samples at ss, -40 C and 1.08 V its least share is 0.357 of Ma's current, against 0.078 in c3f94b2, and no sample at ss or tt cycles (study "Limit cycle after power-up").

Over the whole run after the fast ramp Ma1 still falls to zero, and it stays under a tenth of its rest current for 3 to 5 us in all, the last time up to 16 us after the ramp at the nominal points and 28 us in one sample. The held states show that the loop can pass through that state. Down to a tenth of the rest current its main loop keeps a single 0 dB crossing and a positive gain margin, 2.0 dB at ss, 27 C and 1.2 V, 1.5 dB at ss, -40 C and 1.08 V and 1.4 dB at ff, 27 C and 1.2 V, where c3f94b2 crosses twice with a negative margin from a share of 0.15 (0.25 at ff). `torab size` judges the margin at rest, and the held states are a study, not a goal.

With these changes the study copy starts at every one of the 18 points, every 0.4 V step of the step bench settles, and the gain margin on its loop bench is 7.3 dB or more at every one of the 18 points, against 4.5 dB before (study "Wiring budget", and the runs named below the table).

| point | c3f94b2: model | budget | plain | now: model | budget | plain |
|---|---|---|---|---|---|---|
| tt, 27 C, 1.2 V | 5.9 | 5.8 | 8.8 | 9.6 | 8.6 | 12.8 |
| ss, 27 C, 1.2 V | 7.2 | 6.9 | 9.9 | 10.9 | 9.8 | 14.0 |
| ff, 27 C, 1.2 V | 4.4 | 4.5 | 7.5 | 8.1 | 7.3 | 11.6 |
| tt, -40 C, 1.08 V | 6.6 | 6.0 | 9.0 | 10.3 | 9.3 | 13.6 |
| tt, -40 C, 1.2 V | 6.3 | 6.1 | 9.1 | 10.0 | 9.1 | 13.5 |
| ss, -40 C, 1.08 V | 7.9 | 6.8 | 9.9 | 11.6 | 10.5 | 14.8 |
| ss, -40 C, 1.2 V | 7.7 | 7.1 | 10.1 | 11.4 | 10.3 | 14.7 |
| ff, -40 C, 1.08 V | 5.1 | 4.9 | 7.9 | 8.8 | 8.1 | 12.4 |
| ff, -40 C, 1.2 V | 4.8 | 4.8 | 7.8 | 8.5 | 7.8 | 12.2 |
| tt, 27 C, 1.08 V | | | | 9.8 | 8.7 | 12.9 |
| ss, 27 C, 1.08 V | | | | 11.1 | 9.9 | 14.0 |
| ff, 27 C, 1.08 V | | | | 8.4 | 7.5 | 11.7 |
| tt, 125 C, 1.08 V | | | | 9.9 | 8.7 | 12.6 |
| tt, 125 C, 1.2 V | | | | 9.7 | 8.5 | 12.5 |
| ss, 125 C, 1.08 V | | | | 11.3 | 9.8 | 13.7 |
| ss, 125 C, 1.2 V | | | | 11.1 | 9.7 | 13.6 |
| ff, 125 C, 1.08 V | | | | 8.4 | 7.9 | 11.9 |
| ff, 125 C, 1.2 V | | | | 8.2 | 7.7 | 11.8 |

The gain margins are in dB. The model columns are the node model from the gm/Id tables with the budget, as `torab size` judges them, and the bench columns are read from the loop bench's loop.dat (`make wiring-study`, and the same study on the schematic of c3f94b2). The wiring study runs the first nine points. The other nine were run once on the study copy and on the plain copy of the same study with `signoff sim signoff/acbc.toml loop --schematic --samples 0 --at temp=125 --at vdd=1.08,1.2` and `--at vdd=1.08`, and their gain margins read from loop.dat as the study reads them. They were not run on c3f94b2. The same runs give the plain schematic 0.493 MHz of unity-gain frequency at ss, 125 C and 1.08 V, under the 0.5 MHz of row ugf, which the specification judges at 27 C and 1.2 V. The hot, low-supply corner is left to the crossing runs, which are not built yet. With the whole budget 1.25 times larger the least gain margin falls to 6.5 dB at ff, 27 C and 1.2 V, and the phase margin at ff to 53.4 degrees (section "Sensitivity to a larger budget" of the study). The earlier sizing had 3.9 dB and 47.4 degrees there.

## Predicted figures of the committed record

These figures were printed by `make record` (`torab size`) from the committed targets, tables and wiring budget. They are predictions of the node model, not measurements, and the loop bench of the schematic reads lower phase margins (note "Loop gain of the ACBC amplifier", study "Wiring budget").

| figure | tt | ss | ff |
|---|---|---|---|
| GBW = gm1 / (2 pi Cm) | 0.843 MHz | 0.670 MHz | 1.062 MHz |
| unity-gain frequency of the loop | 0.846 MHz | 0.670 MHz | 1.073 MHz |
| p_nd2 = (Ai A2h gm3 + gmf) / (2 pi CL) | 3.62 MHz | 3.23 MHz | 4.01 MHz |
| p_nd3 = 1 / (2 pi Ra C2) | 9.57 MHz | 9.12 MHz | 9.94 MHz |
| phase margin, node model | 63.9 deg | 67.6 deg | 59.1 deg |
| phase margin, equation (25) | 76.9 deg | 78.3 deg | 75.2 deg |
| gain margin, node model | 9.6 dB | 10.9 dB | 8.1 dB |
| DC loop gain | 99.3 dB | 100.2 dB | 98.4 dB |
| supply rejection at 10 kHz | 63.3 dB | 60.4 dB | 65.9 dB |
| Iq | 45.9 uA | 40.7 uA | 51.6 uA |
| Ai = gm(Mi) / gm(Mi0) | 0.523 | 0.550 | 0.495 |
| A2h | 12.1 | 11.4 | 12.9 |

At tt, gm1 is 18.5 uS, Cm 3.50 pF (17 units of 10 by 10 um), Ca 2.06 pF, C1 0.35 pF, C2 0.08 pF with the budget, R2 2.58 MOhm and Ra 219 kOhm. The offset estimate is 2.36 mV (pair 1.06 mV, sinks 0.56 mV, load 1.14 mV, injection sinks 0.20 mV, the root sum of squares times the square root of 2), over the 2 mV design goal and under the 2.4 mV maximum and the 3 mV limit. The least headroom in the node model is 0.102 V (M11 at ff, 125 C, 1.2 V). Mi holds 83 percent of the variance of the output current in the estimate, which counts the output current path alone. The operating-point table of the schematic (note "Operating point of the ACBC amplifier") gives the measured figures beside these, including each device's share of the variance of the whole Iq.

## Limits of the estimate

- A2h comes out at 12.1 rather than 8, because Ma1 at its narrow finger runs at a gm/Id of about 8.5 against about 22 for M2 and Ma. It is a ratio of gm, so the tables' 5 um fingers set it only roughly for a 0.42 um finger, and the op runs of the schematic give Ma1's gm directly (4.42 uS at tt on the study copy).
- The reference's current at each point is scaled by MP2's current in the schematic's operating point, and every other current is taken to follow it (note "Operating point of the ACBC amplifier").
- Cascode body effect enters the node voltages through the tables' 0.2 V body-bias curves, but the node model leaves out gmb.
- The tables are swept at 5 um fingers. The kit's models are binned by width, and ngspice puts the Vsg of the pair's 10 um fingers 10 mV above the table's value at the same current density (test `table_bias_of_the_pair_agrees_with_ngspice`, 0.293 V against 0.283 V). The cascode M16 at 3.14 um agrees within 5 mV.
- The node model's drain junction capacitance is an estimate per um of finger width, while the schematic's transistors carry their drawn drain and source areas.
- The bound (17) leans on (16), which leaves out the zero that cancels p_nd1, so it is more cautious than (5): at the paper's point with gm1 at twice the bound, (5) still shows 28 degrees.
- Equation (5) reads 2.8 degrees and 2.6 percent above the exact Fig. 1 circuit at the record's point, because assumptions (2) to (4) hold only loosely there (R2 / Ra about 12, Cm / C1 about 10, Ca / C2 about 27). That comparison is a listed miss (`torab:miss:eq5_at_record`).

## The gm/Id tables

`designs/gmid/sweep.sh` runs one ngspice job at a time over the kit's combined sky130 models and writes one table for each transistor type: nfet_01v8_lvt (L of 0.15, 0.5, 1, 1.7, 2, 4 and 8 um, with 0.2 V of body bias too at 1 um for the cascodes), pfet_01v8_lvt (L of 1, 2.5, 4 and 20 um) and nfet_03v3_nvt (L = 0.8 um), each at tt, ss and ff and at -40 C, 27 C and 125 C. The gate sweeps in 25 mV steps at |Vds| = 0.6 V with gmin lowered to 1 fS. Run `make tables` after a change of the kit, then `make record`.

## Paper check

`torab report paper` prints the hand analysis at the paper's design point (Peng and Sansen, Section III) and recomputes FOM_S and IFOM_S for every row of Table II. At that point GBW is 1.830 MHz against 1.89 MHz in Table I, Cm from (26) is 8.71 pF, and p_nd2 is 4.20 MHz. A test runs the exact Fig. 1 circuit in ngspice and finds (5) within 0.7 percent and 0.7 degrees of it.
