# Limit cycle after a fast power-up

The ACBC buffer drives OUT and its 200 pF load through M30 (pfet, gate on v1) and M3 (nfet, gate on v2). The boosting stage adds an ac path to v2. Ma drives the node va, where the current source Ma0 and the pfet diode Ma1 share its current, and Ca couples va to v2. At rest Ma1 carries about a quarter of Ma's current.

When the wiring budget of `designs/wiring.toml` is added to the schematic, one capacitor per net to VSS, the sizing of commit c3f94b2 does not settle after the 1 us supply ramp of the power-up bench at ss, 27 C and 1.2 V. It ends in a sustained oscillation. The current sizing record changes the sizes of M3, Ma1 and the load mirror, and its study copy settles after the same ramp.

| device | role | c3f94b2 | current sizing record |
|---|---|---|---|
| M3 | output nfet, gate on v2 | 4 x 8.965/0.5 um | 2 x 5.47/0.15 um |
| Ma1 | pfet diode on va | 5.58/4 um | 2.135/1 um |
| M17, M18 | first-stage load | 7 + 7 x 5.58/4 um | 13 + 13 x 4/2.5 um |

Every figure below comes from one run of `sh studies/limitcycle/run.sh` with ngspice 45.

## The oscillation

`powerup.sp` ramps VDD from 0 V to 1.2 V in 1 us with every node at 0 V, as the fast ramp of `benches/powerup.sp` does, and runs to 151 us in steps of at most 20 ns. The script reads the last 50 us. The oscillation frequency is taken from the rising crossings of OUT through its mean over that window, and OUT counts as settled when it spans less than 1 mV. The rest values come from the operating point of the same copy at 1.2 V.

| figure | c3f94b2 | current sizing record |
|---|---|---|
| rest supply current | 41.97 uA | 41.10 uA |
| rest OUT | 0.3997 V | 0.3991 V |
| rest v2, va | 0.5533 V, 0.6083 V | 0.6564 V, 0.6701 V |
| rest Ma1 current, share of Ma | 0.2442 uA, 0.261 | 0.2331 uA, 0.253 |
| rest M3 current | 30.45 uA | 29.62 uA |
| OUT over the last 50 us | 0.3316 to 0.4486 V | 0.3991 V |
| supply current over the last 50 us | 26.15 to 61.19 uA | 41.09 to 41.11 uA |
| oscillation | 1.170 MHz (period 0.8547 us) | settled |
| time with Ma1 under 10 % of its rest current | 35.0 % | 0 |
| v2 min, mean, max | 0.0885, 0.2894, 0.7132 V | 0.6564 V |
| va min, max | 0.4948, 1.1163 V | 0.6701 V |
| M3 peak current | 326.7 uA | 29.6 uA |
| time with M3 over twice its rest current | 14.6 % | 0 |
| time with M3 under 10 % of its rest current | 75.1 % | 0 |

The figures fit a relaxation cycle through the boosting path. For 35 % of the time Ma1 carries less than a tenth of its rest current, and va then rises as high as 1.116 V, within 84 mV of VDD. Through Ca, v2 follows up to 0.713 V, and M3 fires pulses of up to 327 uA. M3 carries more than twice its rest current for 14.6 % of the period, about 125 ns, and less than a tenth of it for 75 % of the period, with v2 down to 0.089 V. The mean of v2 is 0.289 V against 0.553 V at rest, so M3 works in class C rather than as the class-AB sink that it is at rest. The supply current swings from 26 to 61 uA around its rest value of 42 uA.

## Loop gain at held states

The cycle passes through states far from rest, with Ma1 cut off and M3 nearly off. `loop.sp` holds such states at their operating point and measures the loop gain there. Two ideal dc current sources set the state and add no ac path:

- `iva` drives a current into va, which Ma1 then no longer carries. Because the current that Ma0 and Ma leave for Ma1 moves with va, the deck corrects the injected current eight times, and the script checks that Ma1 lies within 1 % of its target. The targets are 50, 25, 20, 15 and 10 % of the copy's own rest current without the sink.
- `isink` draws 25 uA from OUT to VSS, which takes M3 down from about 30 uA to 6.05 uA (c3f94b2) or 5.26 uA (current sizing record).

The loop is broken between OUT and INN as `benches/loop.sp` breaks it, with a series voltage source and a shunt current source at INN. The voltage and current injections are combined by Middlebrook's general feedback theorem (Tian's method). `margin.awk` measures the loop gain as `torab loop-figures` does. The phase margin is the smallest over every downward 0 dB crossing, and the gain margin is minus the gain where the unwrapped phase first falls through -180 degrees above the first crossing. The sweep runs from 0.1 Hz to 100 MHz at 20 points a decade.

| OUT sink | Ma1 share of rest | c3f94b2 UGF | PM | GM | -180 deg at | current UGF | PM | GM | -180 deg at |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1 (rest) | 0.695 MHz | 64.0 deg | 6.92 dB | 1.888 MHz | 0.681 MHz | 66.0 deg | 9.40 dB | 2.151 MHz |
| 0 | 0.50 | 0.689 MHz | 68.8 deg | 4.66 dB | 2.058 MHz | 0.675 MHz | 71.2 deg | 7.37 dB | 2.418 MHz |
| 0 | 0.25 | 0.687 MHz | 71.8 deg | 1.60 dB | 2.179 MHz | 0.674 MHz | 74.1 deg | 4.44 dB | 2.613 MHz |
| 0 | 0.20 | 0.687 MHz | 72.4 deg | 0.44 dB | 2.219 MHz | 0.674 MHz | 74.8 deg | 3.33 dB | 2.659 MHz |
| 0 | 0.15 | 0.687 MHz | -70.3 deg (2 crossings) | -0.74 dB | 2.252 MHz | 0.674 MHz | 75.4 deg | 1.72 dB | 2.719 MHz |
| 0 | 0.10 | 0.687 MHz | -84.7 deg (2 crossings) | -1.91 dB | 2.274 MHz | 0.674 MHz | -60.2 deg (2 crossings) | -0.91 dB | 2.815 MHz |
| 25 uA | 1.07 (c3f94b2), 1.08 | 0.633 MHz | 34.6 deg | 6.62 dB | 1.049 MHz | 0.593 MHz | 36.6 deg | 8.91 dB | 1.130 MHz |
| 25 uA | 0.50 | 0.713 MHz | 39.0 deg | 4.67 dB | 1.112 MHz | 0.655 MHz | 44.1 deg | 7.17 dB | 1.226 MHz |
| 25 uA | 0.25 | 0.835 MHz | 36.3 deg | 2.51 dB | 1.140 MHz | 0.725 MHz | 48.3 deg | 4.99 dB | 1.274 MHz |
| 25 uA | 0.20 | 0.899 MHz | 32.2 deg | 1.86 dB | 1.146 MHz | 0.751 MHz | 48.9 deg | 4.30 dB | 1.284 MHz |
| 25 uA | 0.15 | 1.010 MHz | 21.2 deg | 1.07 dB | 1.151 MHz | 0.784 MHz | 49.5 deg | 3.47 dB | 1.293 MHz |
| 25 uA | 0.10 | 1.145 MHz | 1.9 deg | 0.12 dB | 1.155 MHz | 0.838 MHz | 48.8 deg | 2.45 dB | 1.302 MHz |

Starving Ma1 costs the loop its gain margin. In c3f94b2 the margin falls from 6.92 dB at rest to 0.44 dB with Ma1 at a fifth of its rest current. At 15 % and 10 % the loop gain crosses 0 dB twice and the gain margin is negative. The 25 uA sink alone keeps the gain margin at 6.62 dB but halves the phase margin to 34.6 degrees and brings the -180 degree point down to 1.049 MHz. With both, at Ma1 a tenth of its rest current, the unity-gain frequency (1.145 MHz) and the -180 degree point (1.155 MHz) almost meet, with 0.12 dB and 1.9 degrees of margin. Both lie within 25 kHz of the 1.170 MHz of the cycle.

The current sizing record keeps more gain margin than c3f94b2 at every held state, by 2.3 to 2.9 dB except at Ma1 a tenth of its rest current without the sink, where the difference is 1.0 dB. With the sink its phase margin stays at 36.6 degrees or more and its gain margin at 2.45 dB or more. Note that its margin is not unconditional. With its Ma1 held at a tenth of the rest current and no sink, its main loop also crosses 0 dB twice and shows a negative gain margin (-0.91 dB). In the power-up run the new copy settles, and over the last 50 us its Ma1 never falls under a tenth of its rest current. Whether a larger disturbance can hold it there was not studied. The higher -180 degree point (2.151 against 1.888 MHz at rest) fits the far smaller gate area that the new M3 and Ma1 put on v2 and va, 1.64 against 17.9 um2 and 2.1 against 22.3 um2.

## Miller loop alone

`miller.sp` holds the same states and breaks the inner Miller loop instead, between OUT and the OUT plate of Cm. The script moves that plate onto a node `cm` in a copy of the study netlist (`miller_cells.spice`). The outer loop stays closed for the operating point through a 1 MH inductor from OUT to INN, and a 1 kF capacitor holds INN at ground above a few microhertz. The sweep runs from 1 kHz to 100 MHz. "none" means that the phase does not fall through -180 degrees below 100 MHz.

| OUT sink | Ma1 share of rest | c3f94b2 UGF | PM | GM | current UGF | PM | GM |
|---|---|---|---|---|---|---|---|
| 0 | 1 (rest) | 2.095 MHz | 37.4 deg | none | 2.345 MHz | 46.6 deg | 22.42 dB |
| 0 | 0.25 | 2.369 MHz | 14.1 deg | 13.16 dB | 2.898 MHz | 16.0 deg | 9.93 dB |
| 0 | 0.10 | 2.404 MHz | 7.4 deg | 8.30 dB | 2.968 MHz | 7.2 deg | 5.43 dB |
| 25 uA | 1.07, 1.08 | 0.830 MHz | 67.0 deg | none | 0.748 MHz | 73.8 deg | none |
| 25 uA | 0.10 | 1.191 MHz | 31.2 deg | none | 1.317 MHz | 37.1 deg | none |

The run prints all 12 states. The Miller loop keeps a single crossing and a positive phase margin at every state of both copies, so it stays stable on its own, and the loss of stability at the held states lies in the main loop. Its phase margin does shrink as Ma1 is starved, to 7.4 degrees (c3f94b2) and 7.2 degrees (current sizing record) at a tenth of the rest current without the sink.

## Running the study

Run the study from the project's root with:

    sh studies/limitcycle/run.sh

You need `PDK_ROOT` set to the folder that holds sky130A, ngspice and git on the `PATH`, a checkout whose history holds c3f94b2, and a built `target/release/torab` (`cargo build --release --locked`). The script copies torab into its temporary folder first, because a rebuild during the run would replace it. It builds the c3f94b2 copy from that commit's `cells/acbc.spice` and the subcells that it instantiates, and the new copy from the same files in the working tree. Both pass through `torab wiring-study` with the working tree's `designs/wiring.toml` (15 capacitors), so the two copies differ in their sizing alone. The decks are copied beside each study netlist with `@PDK_ROOT@` filled in, and the ss models are loaded with high resistors and capacitors, as the ss corner of `signoff/acbc.limits.toml` loads them.

| deck | analyses |
|---|---|
| `powerup.sp` | operating point at 1.2 V, then the 1 us ramp to 151 us |
| `loop.sp` | 12 held states, each an operating point and two ac sweeps of the main loop |
| `miller.sp` | the same 12 states with the Miller loop broken |

Each deck runs on both copies at once, so at most two ngspice jobs run together, and each deck sets `num_threads=1`. The script passes `-n`, which keeps any `.spiceinit` out of the run, and `-D ngbehavior=hsa`, the compatibility mode in which the project's benches run. No analysis draws random numbers. A run takes about 45 s.

The script prints its progress and every figure of the tables above. It exits non-zero with the reason, and the log of a failed run, when a tool, file, commit or deck is missing, when torab or ngspice fails, when a log reports an error, when the transient does not end at 151 us, when a held state misses its Ma1 target by more than 1 %, when a log lacks a state, or when a line of the data cannot be parsed. The temporary folder is removed when the script ends.

## What was not run

The study runs one point, ss at 27 C and 1.2 V, and only the fast ramp. It does not repeat the power-up bench over its 18 corners, temperatures and supplies, so the start-up of either copy at the other points is not covered here. The plain schematic without the budget is not run. The held states are forced by ideal dc sources at one point each and only approximate the large-signal states of the cycle, and the held states were not run at other corners or temperatures. No mismatch samples and no extracted netlist were run, and the budget in `designs/wiring.toml` is still an estimate.
