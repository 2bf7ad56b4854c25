# Limit cycle after a fast power-up

The ACBC buffer drives OUT and its 200 pF load through M30 (pfet, gate on v1) and M3 (nfet, gate on v2). The boosting stage adds an ac path to v2. Ma drives the node va, where the current source Ma0 and the pfet diode Ma1 share its current, and Ca couples va to v2. Ma1 carries the difference between the currents of Ma and Ma0. In c3f94b2 that is about a quarter of Ma's current. The current sizing record gives Ma1 half of Ma's current in one narrow finger, so that the mismatch of Ma and Ma0 cannot take all of it away.

When the wiring budget of `designs/wiring.toml` is added to the schematic, one capacitor per net to VSS, the sizing of commit c3f94b2 does not settle after the 1 us supply ramp of the power-up bench. It ends in a sustained oscillation at ss, 27 C and 1.2 V, and also at ss and tt, -40 C and 1.08 V. The current sizing record changes the sizes of M3, Ma0, Ma1 and the load mirror, and its study copy settles after the same ramp at all three points and in every one of the 80 mismatch samples that were run.

| device | role | c3f94b2 | current sizing record |
|---|---|---|---|
| M3 | output nfet, gate on v2 | 4 x 8.965/0.5 um | 2 x 5.47/0.15 um |
| Ma0 | current source on va | 6 x 5.58/4 um | 4 x 5.58/4 um |
| Ma1 | pfet diode on va | 5.58/4 um | 0.42/1 um |
| M17, M18 | first-stage load | 7 + 7 x 5.58/4 um | 13 + 13 x 4/2.5 um |

Every figure below comes from one run of `sh studies/limitcycle/run.sh` with ngspice 45 on the schematic of commit eba25f6. The section "On the schematic of group cells" gives what a run on the later schematic changed.

## The oscillation

`powerup.sp` ramps VDD from 0 V to the supply of the point in 1 us with every node at 0 V, as the fast ramp of `benches/powerup.sp` does, and runs to 151 us in steps of at most 20 ns. The script reads the last 50 us. The oscillation frequency is taken from the rising crossings of OUT through its mean over that window, and OUT counts as settled when it spans no more than 5 mV, the limit that the power-up bench applies to the same window. The rest values come from the operating point of the same copy at the same point. The share of Ma1 is taken of Ma's current summed over its fingers.

At ss, 27 C and 1.2 V the run gives:

| figure | c3f94b2 | current sizing record |
|---|---|---|
| rest supply current | 41.97 uA | 41.06 uA |
| rest OUT | 0.3997 V | 0.3991 V |
| rest v2, va | 0.5533 V, 0.6083 V | 0.6564 V, 0.4822 V |
| rest Ma, Ma1 current | 0.9364 uA, 0.2442 uA | 0.8890 uA, 0.4235 uA |
| rest Ma1 share of Ma | 0.261 | 0.476 |
| rest Ma1 gm, gm/Id | 3.571 uS, 14.62 /V | 3.978 uS, 9.39 /V |
| rest M3 current | 30.45 uA | 29.62 uA |
| OUT over the last 50 us | 0.3316 to 0.4486 V (117.0 mV) | 0.3991 V (0.000 mV) |
| supply current over the last 50 us | 26.15 to 61.19 uA | 41.05 to 41.07 uA |
| oscillation | 1.170 MHz (period 0.8547 us) | settled |
| time with Ma1 under 10 % of its rest current | 35.0 % | 0 |
| v2 min, mean, max | 0.0885, 0.2894, 0.7132 V | 0.6564 V |
| va min, max | 0.4948, 1.1163 V | 0.4822 V |
| M3 peak current | 326.7 uA | 29.6 uA |
| time with M3 over twice its rest current | 14.6 % | 0 |
| time with M3 under 10 % of its rest current | 75.1 % | 0 |

The figures fit a relaxation cycle through the boosting path. For 35 % of the time Ma1 carries less than a tenth of its rest current, and va then rises as high as 1.116 V, within 84 mV of VDD. Through Ca, v2 follows up to 0.713 V, and M3 fires pulses of up to 327 uA. M3 carries more than twice its rest current for 14.6 % of the period, about 125 ns, and less than a tenth of it for 75 % of the period, with v2 down to 0.089 V. The mean of v2 is 0.289 V against 0.553 V at rest, so M3 works in class C rather than as the class-AB sink that it is at rest. The supply current swings from 26 to 61 uA around its rest value of 42 uA.

At -40 C and 1.08 V, without mismatch, the c3f94b2 copy falls into the same cycle at both ss and tt, and the current sizing record settles:

| figure | ss, c3f94b2 | ss, current | tt, c3f94b2 | tt, current |
|---|---|---|---|---|
| rest supply current | 35.03 uA | 34.06 uA | 41.75 uA | 40.88 uA |
| rest va | 0.3957 V | 0.2918 V | 0.4602 V | 0.3823 V |
| rest Ma1 current, share of Ma | 0.1441 uA, 0.199 | 0.2892 uA, 0.425 | 0.1976 uA, 0.222 | 0.3847 uA, 0.454 |
| rest Ma1 gm, gm/Id | 2.736 uS, 18.99 /V | 3.589 uS, 12.41 /V | 3.490 uS, 17.66 /V | 4.208 uS, 10.94 /V |
| rest M3 current | 25.28 uA | 24.40 uA | 30.20 uA | 29.40 uA |
| OUT over the last 50 us | 0.3299 to 0.4461 V | 0.3991 V | 0.3243 to 0.4507 V | 0.3991 V |
| oscillation | 1.084 MHz | settled | 1.222 MHz | settled |
| time with Ma1 under 10 % of its rest current | 38.5 % | 0 | 36.0 % | 0 |
| M3 peak current | 353.9 uA | 24.4 uA | 418.0 uA | 29.4 uA |

Ma1's share of Ma falls in the cold in both copies, to 0.199 in c3f94b2 and to 0.425 in the current sizing record at ss.

## Ma1 over the whole run

The last 50 us do not show how deep Ma1 falls while the amplifier comes up. The script therefore also follows Ma1 from the end of the ramp (1 us) to the end of the run, against the rest current of the same copy at the same point:

| point | copy | least Ma1, share of rest | time under a tenth of rest | last time under a tenth, after the ramp |
|---|---|---|---|---|
| ss, 27 C, 1.2 V | c3f94b2 | 0.000 | 52.37 us | 150.00 us (end of run) |
| ss, 27 C, 1.2 V | current | 0.000 | 3.06 us | 9.45 us |
| ss, -40 C, 1.08 V | c3f94b2 | 0.000 | 56.23 us | 150.00 us (end of run) |
| ss, -40 C, 1.08 V | current | 0.000 | 4.86 us | 16.09 us |
| tt, -40 C, 1.08 V | c3f94b2 | 0.000 | 52.91 us | 150.00 us (end of run) |
| tt, -40 C, 1.08 V | current | 0.000 | 3.08 us | 10.23 us |

Note that Ma1 of the current sizing record also falls to zero after the ramp. It stays under a tenth of its rest current for 3 to 5 us in all, the last time up to 16 us after the ramp in the cold, and then recovers for good. In c3f94b2 it keeps falling under a tenth of its rest current in every period until the run ends. Over the mismatch samples of the current sizing record below, the latest time under a tenth is 27.67 us after the ramp (seed 8 at ss, -40 C, 1.08 V).

## Mismatch samples

The fast power-up is repeated over 40 mismatch samples at ss and at tt, both at -40 C and 1.08 V, on both copies. `powerup.sp` then sets `MC_MM_SWITCH=1` and `MC_PR_SWITCH=0` on the continuous models of the corner, and the sample is picked with `.option seed=N` for N from 1 to 40. In these model files every transistor instance, and so every finger, draws its own threshold deviation, scaled by one over the square root of its area, and every MIM capacitor its own capacitance deviation. The two copies hold different numbers of instances, so one seed gives unrelated samples in the two copies. A sample counts as cycling when OUT spans more than 5 mV over the last 50 us. The sigma is taken with n - 1.

| point | copy | runs | failed | cycling | Ma1 rest least, mean, sigma | share of Ma least, mean, sigma | latest time under a tenth in a settled sample |
|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.08 V | c3f94b2 | 40 | 0 | 34 | 0.0480, 0.1434, 0.0377 uA | 0.078, 0.195, 0.041 | 71.67 us (seed 2) |
| ss, -40 C, 1.08 V | current | 40 | 0 | 0 | 0.2170, 0.2940, 0.0409 uA | 0.357, 0.430, 0.029 | 27.67 us (seed 8) |
| tt, -40 C, 1.08 V | c3f94b2 | 40 | 0 | 40 | 0.0801, 0.1967, 0.0456 uA | 0.106, 0.218, 0.039 | none settled |
| tt, -40 C, 1.08 V | current | 40 | 0 | 0 | 0.2965, 0.3904, 0.0499 uA | 0.390, 0.458, 0.027 | 21.15 us (seed 39) |

At ss, every seed of c3f94b2 cycles except 1, 2, 26, 30, 37 and 39. Its OUT spans 92 to 124 mV at 0.924 to 1.364 MHz, except for seed 38, which spans 27.7 mV at 1.026 MHz. At tt every one of its 40 samples cycles, with OUT spanning 118 to 132 mV at 1.060 to 1.487 MHz. No sample of the current sizing record cycles at either corner. Its least share of Ma1 is 0.357 of Ma's current, against 0.078 in c3f94b2.

The samples can be reproduced. For each copy and corner, seed 1 was run twice and gave the same rest state and the same transient data, and the 40 seeds gave 40 different rest states, none of them equal to the run without mismatch.

## Loop gain at held states

The cycle passes through states far from rest, with Ma1 cut off and M3 nearly off. `loop.sp` holds such states at their operating point and measures the loop gain there. Two ideal dc current sources set the state and add no ac path:

- `iva` drives a current into va, which Ma1 then no longer carries. Because the current that Ma0 and Ma leave for Ma1 moves with va, the deck corrects the injected current eight times, and the script checks that Ma1 lies within 1 % of its target. The targets are 50, 25, 20, 15 and 10 % of the copy's own rest current without the sink.
- `isink` draws 25 uA from OUT to VSS, which the loop answers by turning M3 down.

The loop is broken between OUT and INN as `benches/loop.sp` breaks it, with a series voltage source and a shunt current source at INN. The voltage and current injections are combined by Middlebrook's general feedback theorem (Tian's method). `margin.awk` measures the loop gain as `torab loop-figures` does. The phase margin is the smallest over every downward 0 dB crossing, and the gain margin is minus the gain where the unwrapped phase first falls through -180 degrees above the first crossing. The sweep runs from 0.1 Hz to 100 MHz at 20 points a decade. The held states are run at three points: ss at 27 C and 1.2 V, ss at -40 C and 1.08 V, and ff at 27 C and 1.2 V.

At ss, 27 C and 1.2 V the sink takes M3 down from 30.45 to 6.05 uA (c3f94b2) or from 29.62 to 5.26 uA (current sizing record):

| OUT sink | Ma1 share of rest | c3f94b2 UGF | PM | GM | -180 deg at | current UGF | PM | GM | -180 deg at |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1 (rest) | 0.695 MHz | 64.0 deg | 6.92 dB | 1.888 MHz | 0.682 MHz | 65.1 deg | 9.75 dB | 2.122 MHz |
| 0 | 0.50 | 0.689 MHz | 68.8 deg | 4.66 dB | 2.058 MHz | 0.675 MHz | 69.7 deg | 8.45 dB | 2.351 MHz |
| 0 | 0.25 | 0.687 MHz | 71.8 deg | 1.60 dB | 2.179 MHz | 0.673 MHz | 72.9 deg | 6.31 dB | 2.560 MHz |
| 0 | 0.20 | 0.687 MHz | 72.4 deg | 0.44 dB | 2.219 MHz | 0.672 MHz | 73.7 deg | 5.46 dB | 2.611 MHz |
| 0 | 0.15 | 0.687 MHz | -70.3 deg (2 crossings) | -0.74 dB | 2.252 MHz | 0.672 MHz | 74.5 deg | 4.19 dB | 2.676 MHz |
| 0 | 0.10 | 0.687 MHz | -84.7 deg (2 crossings) | -1.91 dB | 2.274 MHz | 0.672 MHz | 75.4 deg | 2.02 dB | 2.777 MHz |
| 25 uA | 1.07 (c3f94b2), 1.04 | 0.633 MHz | 34.6 deg | 6.62 dB | 1.049 MHz | 0.588 MHz | 36.1 deg | 9.09 dB | 1.128 MHz |
| 25 uA | 0.50 | 0.713 MHz | 39.0 deg | 4.67 dB | 1.112 MHz | 0.631 MHz | 42.3 deg | 8.01 dB | 1.212 MHz |
| 25 uA | 0.25 | 0.835 MHz | 36.3 deg | 2.51 dB | 1.140 MHz | 0.684 MHz | 47.0 deg | 6.32 dB | 1.269 MHz |
| 25 uA | 0.20 | 0.899 MHz | 32.2 deg | 1.86 dB | 1.146 MHz | 0.703 MHz | 48.3 deg | 5.70 dB | 1.282 MHz |
| 25 uA | 0.15 | 1.010 MHz | 21.2 deg | 1.07 dB | 1.151 MHz | 0.730 MHz | 49.5 deg | 4.89 dB | 1.296 MHz |
| 25 uA | 0.10 | 1.145 MHz | 1.9 deg | 0.12 dB | 1.155 MHz | 0.770 MHz | 50.6 deg | 3.76 dB | 1.310 MHz |

Starving Ma1 costs the loop its gain margin. In c3f94b2 the margin falls from 6.92 dB at rest to 0.44 dB with Ma1 at a fifth of its rest current. At 15 % and 10 % the loop gain crosses 0 dB twice and the gain margin is negative. The 25 uA sink alone keeps the gain margin at 6.62 dB but halves the phase margin to 34.6 degrees and brings the -180 degree point down to 1.049 MHz. With both, at Ma1 a tenth of its rest current, the unity-gain frequency (1.145 MHz) and the -180 degree point (1.155 MHz) almost meet, with 0.12 dB and 1.9 degrees of margin. Both lie within 25 kHz of the 1.170 MHz of the cycle.

The current sizing record keeps 2.5 to 5.0 dB more gain margin than c3f94b2 at every held state of this point. Its loop gain crosses 0 dB once at every state, its least gain margin is 2.02 dB (Ma1 at a tenth of its rest current, no sink), and with the sink its phase margin stays at 36.1 degrees or more. The higher -180 degree point (2.122 against 1.888 MHz at rest) fits the far smaller gate area that the new M3 and Ma1 put on v2 and va, 1.64 against 17.9 um2 and 0.42 against 22.3 um2.

### Held states in the cold and at ff

At ss, -40 C and 1.08 V, M3 rests at 25.28 uA (c3f94b2) and 24.40 uA (current sizing record), so the 25 uA sink turns it almost off, to 1.24 and 0.55 uA. At ff, 27 C and 1.2 V it takes M3 from 40.29 to 15.75 uA and from 39.73 to 15.20 uA.

| point | OUT sink | Ma1 share of rest | c3f94b2 UGF | PM | GM | -180 deg at | current UGF | PM | GM | -180 deg at |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.08 V | 0 | 1 (rest) | 0.602 MHz | 70.3 deg | 6.82 dB | 1.970 MHz | 0.594 MHz | 69.8 deg | 10.48 dB | 2.184 MHz |
| ss, -40 C, 1.08 V | 0 | 0.25 | 0.596 MHz | 75.8 deg | 0.38 dB | 2.214 MHz | 0.585 MHz | 76.1 deg | 6.40 dB | 2.609 MHz |
| ss, -40 C, 1.08 V | 0 | 0.20 | 0.596 MHz | -46.1 deg (2 crossings) | -0.74 dB | 2.244 MHz | 0.585 MHz | 76.7 deg | 5.38 dB | 2.661 MHz |
| ss, -40 C, 1.08 V | 0 | 0.15 | 0.596 MHz | -83.3 deg (2 crossings) | -1.60 dB | 2.260 MHz | 0.584 MHz | 77.4 deg | 3.83 dB | 2.733 MHz |
| ss, -40 C, 1.08 V | 0 | 0.10 | 0.596 MHz | -94.2 deg (2 crossings) | -2.51 dB | 2.275 MHz | 0.584 MHz | 78.1 deg | 1.53 dB | 2.831 MHz |
| ss, -40 C, 1.08 V | 25 uA | 1.18 (c3f94b2), 1.11 | 0.449 MHz | 31.8 deg | 9.64 dB | 0.853 MHz | 0.389 MHz | 31.9 deg | 13.22 dB | 0.912 MHz |
| ss, -40 C, 1.08 V | 25 uA | 0.10 | 0.637 MHz | 19.4 deg | 2.82 dB | 0.764 MHz | 0.471 MHz | 33.3 deg | 8.16 dB | 0.818 MHz |
| ff, 27 C, 1.2 V | 0 | 1 (rest) | 1.187 MHz | 49.3 deg | 4.50 dB | 2.216 MHz | 1.130 MHz | 54.8 deg | 7.33 dB | 2.577 MHz |
| ff, 27 C, 1.2 V | 0 | 0.25 | 1.192 MHz | -29.1 deg (2 crossings) | 0.42 dB | 2.586 MHz | 1.128 MHz | 64.9 deg | 4.62 dB | 3.109 MHz |
| ff, 27 C, 1.2 V | 0 | 0.20 | 1.193 MHz | -47.1 deg (2 crossings) | -0.42 dB | 2.619 MHz | 1.128 MHz | 66.0 deg | 3.93 dB | 3.185 MHz |
| ff, 27 C, 1.2 V | 0 | 0.15 | 1.194 MHz | -72.3 deg (2 crossings) | -1.57 dB | 2.659 MHz | 1.129 MHz | 67.1 deg | 2.99 dB | 3.254 MHz |
| ff, 27 C, 1.2 V | 0 | 0.10 | 1.195 MHz | -92.3 deg (2 crossings) | -3.24 dB | 2.710 MHz | 1.130 MHz | 68.4 deg | 1.44 dB | 3.347 MHz |
| ff, 27 C, 1.2 V | 25 uA | 1.04 (c3f94b2), 1.02 | 1.129 MHz | 26.3 deg | 3.62 dB | 1.529 MHz | 1.058 MHz | 34.8 deg | 6.25 dB | 1.747 MHz |
| ff, 27 C, 1.2 V | 25 uA | 0.25 | 1.684 MHz | 7.5 deg | 0.23 dB | 1.763 MHz | 1.203 MHz | 46.8 deg | 3.99 dB | 2.063 MHz |
| ff, 27 C, 1.2 V | 25 uA | 0.20 | 1.858 MHz | -9.0 deg | -0.42 dB | 1.786 MHz | 1.228 MHz | 48.2 deg | 3.44 dB | 2.099 MHz |
| ff, 27 C, 1.2 V | 25 uA | 0.15 | 2.020 MHz | -28.3 deg | none | - | 1.261 MHz | 49.9 deg | 2.69 dB | 2.142 MHz |
| ff, 27 C, 1.2 V | 25 uA | 0.10 | 2.114 MHz | -42.2 deg | none | - | 1.311 MHz | 51.4 deg | 1.59 dB | 2.195 MHz |

The script prints all 12 states at both points. Both points are harder on c3f94b2 than ss at 27 C. Without the sink its loop crosses 0 dB twice from Ma1 at a fifth of its rest current in the cold and from a quarter at ff. At ff with the sink its phase margin turns negative from a fifth on. There, "none" means that the phase has already fallen through -180 degrees below the unity-gain frequency, so no gain margin is left to measure above it. The current sizing record crosses 0 dB once at every state of both points. Its thinnest gain margins are 1.53 dB (cold) and 1.44 dB (ff), both with Ma1 at a tenth of its rest current and no sink, and with the sink its phase margin stays at 31.9 degrees or more in the cold and 34.8 degrees or more at ff.

## Miller loop alone

`miller.sp` holds the same states at ss, 27 C and 1.2 V and breaks the inner Miller loop instead, between OUT and the OUT plate of Cm. The script moves that plate onto a node `cm` in a copy of the study netlist (`miller_cells.spice`). The outer loop stays closed for the operating point through a 1 MH inductor from OUT to INN, and a 1 kF capacitor holds INN at ground above a few microhertz. The sweep runs from 1 kHz to 100 MHz. "none" means that the phase does not fall through -180 degrees below 100 MHz.

| OUT sink | Ma1 share of rest | c3f94b2 UGF | PM | GM | current UGF | PM | GM |
|---|---|---|---|---|---|---|---|
| 0 | 1 (rest) | 2.095 MHz | 37.4 deg | none | 2.283 MHz | 49.8 deg | 23.59 dB |
| 0 | 0.25 | 2.369 MHz | 14.1 deg | 13.16 dB | 2.879 MHz | 22.0 deg | 12.19 dB |
| 0 | 0.10 | 2.404 MHz | 7.4 deg | 8.30 dB | 3.000 MHz | 10.5 deg | 7.10 dB |
| 25 uA | 1.07 (c3f94b2), 1.04 | 0.830 MHz | 67.0 deg | none | 0.732 MHz | 74.3 deg | none |
| 25 uA | 0.10 | 1.191 MHz | 31.2 deg | none | 1.301 MHz | 42.9 deg | none |

The run prints all 12 states. The Miller loop keeps a single crossing and a positive phase margin at every state of both copies, so it stays stable on its own, and the loss of stability at the held states lies in the main loop. Its phase margin does shrink as Ma1 is starved, to 7.4 degrees (c3f94b2) and 10.5 degrees (current sizing record) at a tenth of the rest current without the sink.

## On the schematic of group cells

The runs above used the schematic of commit eba25f6, in which every device outside the pair, sinks and load was a loose kit instance without dummies. The same script on the schematic of group cells (commit 225221c) gives the same rest states to the digits of the tables above, and the current sizing record again settles at all three points and in all 80 mismatch samples. Its main loop crosses 0 dB once at all 36 held states. These figures moved:

| figure | eba25f6 | 225221c |
|---|---|---|
| Ma1 under a tenth of rest after the ramp, in all and last, ss, 27 C, 1.2 V | 3.06 us, 9.45 us | 2.96 us, 9.17 us |
| the same at ss, -40 C, 1.08 V | 4.86 us, 16.09 us | 4.64 us, 15.61 us |
| the same at tt, -40 C, 1.08 V | 3.08 us, 10.23 us | 3.04 us, 9.89 us |
| samples at ss, -40 C, 1.08 V: cycling, least share of Ma, latest time under a tenth | 0 of 40, 0.357, 27.67 us (seed 8) | 0 of 40, 0.365, 40.33 us (seed 1) |
| samples at tt, -40 C, 1.08 V: the same | 0 of 40, 0.390, 21.15 us (seed 39) | 0 of 40, 0.397, 19.33 us (seed 1) |
| main loop gain margin at rest without the sink, at ss 27 C, ss -40 C and ff | 9.75, 10.48, 7.33 dB | 9.92, 10.66, 7.46 dB |
| the same with Ma1 at a tenth of its rest current | 2.02, 1.53, 1.44 dB | 2.41, 2.25, 1.68 dB |
| Miller loop phase margin with Ma1 at a tenth, no sink | 10.5 deg | 10.7 deg |

The group cells add the dummies of seven cells, and the hierarchy expands the devices in another order, so each seed draws a different sample (note "Schematic of the amplifier from group cells").

## Running the study

Run the study from the project's root with:

    sh studies/limitcycle/run.sh

An argument names another commit to compare with instead of c3f94b2 (for example `sh studies/limitcycle/run.sh 0335860`). The figures of this study are from the run against c3f94b2.

You need `PDK_ROOT` set to the folder that holds sky130A, ngspice and git on the `PATH`, a checkout whose history holds c3f94b2, and a built `target/release/torab` (`cargo build --release --locked`). The script copies torab into its temporary folder first, because a rebuild during the run would replace it. It builds the c3f94b2 copy from that commit's `cells/acbc.spice` and the subcells that it instantiates, and the new copy from the same files in the working tree. Both pass through `torab wiring-study` with the working tree's `designs/wiring.toml` (15 capacitors), so the two copies differ in their sizing alone. The script checks that each copy holds Ma1 as the single finger `XMa1_1` from va to VDD, because the decks read Ma1 from that finger. It finds M3, Ma and Ma1 in the amplifier itself (older commits) or in the group cell that holds them (the output and gain cells), and gives the decks their instance paths.

Each run gets its own folder, with its deck filled in for the PDK root, the corner, the temperature, the supply and the mismatch sample. The ss models are loaded with high resistors and capacitors, the tt models with nominal ones and the ff models with low ones, as the corners of the amplifier's sign-off limits load them.

| deck | analyses | runs per copy |
|---|---|---|
| `powerup.sp` | operating point, then the 1 us ramp to 151 us | 3 points without mismatch, 40 seeds at each of 2 points, and seed 1 again at each |
| `loop.sp` | 12 held states, each an operating point and two ac sweeps of the main loop | 3 points |
| `miller.sp` | the same 12 states with the Miller loop broken | ss, 27 C, 1.2 V |

The 178 runs are started 6 at a time. Each deck sets `num_threads=1`, and the script sets `OMP_NUM_THREADS=1` as well. The script passes `-n`, which keeps any `.spiceinit` out of the run, and `-D ngbehavior=hsa`, the compatibility mode in which the project's benches run. The run behind these figures took 361 s, the run on the schematic of group cells 356 s. The temporary folder is removed when the script ends.

The script prints its progress and every figure of the tables above. It exits non-zero with the reason when a tool, file, commit or deck is missing, or when torab fails. Every ngspice run counts as failed when it leaves no exit status, exits non-zero or logs an error, an abort or a convergence failure, and the end of its log is printed. A power-up run also fails when its transient does not end at 151 us or a line of its data or its rest line cannot be parsed. A failed mismatch sample is counted and listed by its seed in the table of its point, and the statistics cover the samples that ran. The script also fails when seed 1 does not repeat, when two seeds give the same rest state, when a held state misses its Ma1 target by more than 1 %, or when a log lacks a state. It reports every section that it can, and exits non-zero at the end if any run failed or any figure could not be read.

## What was not run

The study runs the fast ramp alone. The power-up runs cover ss at 27 C and 1.2 V, and ss and tt at -40 C and 1.08 V, not the 18 corners, temperatures and supplies of the power-up bench, so the start-up of either copy at the other points is not covered here. Mismatch samples were run only at the two cold points, 40 at each, so a rate of cycling samples under a few percent cannot be ruled out. The held states are forced by ideal dc sources and only approximate the large-signal states of the cycle. The main loop was held at three points and the Miller loop at ss, 27 C and 1.2 V alone, and no held state was run with mismatch. The sizing in between the two copies (Ma1 one finger of 2.135/1 um beside 6 fingers of Ma0) was not run. The plain schematic without the budget and the extracted netlist were not run, and the budget in `designs/wiring.toml` is still an estimate.
