# Torab

Torab is a Rust crate that draws SKY130 layout primitives and builds from them the three-stage AC boosting compensation (ACBC) amplifier of Peng and Sansen, a 1.2 V unity-gain buffer that drives a 200 pF decoupling capacitor. Every cell is written as a SPICE schematic, a GDS layout and a LEF abstract, and every cell is signed off on its own. Every row of the buffer is measured with INP at 0.4 V, except the step rows, which move it between 0.2 V and 0.6 V. No other input level is characterized, and the buffer does not carry every level below 1 V. At ss and -40 C on the 1.08 V supply it stops following inputs in the upper part of that range, and at the skewed corner fs (fast nfets, slow pfets) and 125 C, which the specification does not cover, it latches low with INP at 0.2 V.

## Cells

| cell | contents | ports |
|---|---|---|
| `pair` | the pfet_01v8_lvt input pair M11 and M12 (20 fingers of 10/1 um each), ABBA over BAAB with a dummy at each row end, in its own n-well on the common source, inside an n-well ring on TAIL and a p-tap ring on VSS | INN, INP, F1, F2, TAIL, VSS |
| `ptap_ring` | a p-tap guard ring on VSS around a two-finger nfet_01v8_lvt row with dummies | G, D, VSS |
| `nwell_ring` | an n-well guard ring on VDD around a two-finger pfet_01v8_lvt row with dummies | G, D, VDD |
| `sinks` | the nfet_01v8_lvt folding sinks M13 and M14, interdigitated in one row on alternating drains with a dummy at each end, inside a p-tap ring on VSS | NBIAS, F1, F2, VSS |
| `load` | the pfet_01v8_lvt load mirror, M17 the diode on N1A and M18 on V1, interdigitated in one row with a dummy at each end, inside an n-well ring on VDD | N1A, V1, VDD |
| `pmirror` | the pfet_01v8_lvt tail mirror, MBP the diode on PBIAS and M10 on TAIL, interdigitated in two rows with a dummy at each row end, inside an n-well ring on VDD | PBIAS, TAIL, VDD |
| `nmirror` | the nfet_01v8_lvt mirrors on NBIAS: MBN the diode, MFP on PBIAS and the injection sinks Mxs on XS and Mys on YS, in two rows inside a p-tap ring on VSS | NBIAS, PBIAS, XS, YS, VSS |
| `reference` | the reference core: MN1, MN2 and MPD on NGATE (MN2's sources on RS, apart from the others by a dummy) in two rows inside a p-tap ring on VSS, and MP1, MP2, MFN and MFC on PGATE in two rows inside an n-well ring on VDD | NGATE, PGATE, KICK, RS, NBIAS, NCAS, VSS, VDD |
| `startup` | the reference resistor MR and MRC in a p-tap ring, the native nfet_03v3_nvt MSU in a p-tap ring of its own with both dummies shorted, and the pull-up stack MPU1 to MPU3 on one diffusion inside an n-well ring on VDD | VDD, NCAS, RS, KICK, PGATE, NGATE, VSS |
| `cascodes` | the nfet_01v8_lvt cascodes on NCAS in one row, M15 and My on either side of their shared drain on N1A and M16 and Mx of theirs on V1, with a dummy between the pairs, and the diode MBC in a row below, all in one p-tap ring on VSS | NCAS, N1A, V1, F1, YS, F2, XS, VSS |
| `gain` | the second stage's nfet_01v8_lvt on VI: Mi0 the diode, M2 on V2 and Ma on VA, interdigitated in one row inside a p-tap ring on VSS | VI, V2, VA, VSS |
| `output` | M3, the nfet_01v8_lvt output device on V2, in a p-tap ring on VSS, M20 and Ma0 on PBIAS in two rows inside an n-well ring on VDD, and the diode Ma1 on VA with M30 and Mi on V1 in a second n-well ring on VDD | V2, OUT, PBIAS, VA, V1, VI, VSS, VDD |
| `mim_cm` | the Miller capacitor Cm, cap_mim_m3_1 units 0.84 um apart on one met3 bottom plate, their tops joined by via3 on one met4 plate | TOP, BOT |
| `mim_ca` | the ac coupling capacitor Ca, drawn like `mim_cm` | TOP, BOT |
| `acbc` | the whole amplifier, schematic only so far: the ten group cells above (all but the two ring cells) and the MIM cells (the Cm array twice, for Cm and Cx), with no kit device of its own, so that its hierarchy is the layout's | VDD, VSS, INP, INN, OUT |

The sizes of the pair, the mirrors, the bias and signal-path cells and the MIM arrays come from the sizing record `designs/acbc.toml`; the two ring cells guard a fixed 4/1 um row. The group cells take their nets from the record too, in upper case, and split each device's fingers over their rows from its finger count, so a new record redraws them. The amplifier joins each port of a group cell to the record's net of that name. A record that names a size the kit has no model for, a length or width off the 5 nm grid, or another kit is refused with the file and field named, and no view is written.

## Drawing

Every transistor is drawn as rows of fingers on shared diffusion. A row is two arrays: one of the strip cell of its finger width (diffusion with its contact column, li1 and met1) and one of the gate cell of its finger size (the gate's diffusion, poly with its head and the gate contact). Rows of one size in any cell place the same gate cell, and its name gives the size (`pl5580x4000` is a pfet_01v8_lvt finger of 5.58/4 um). The jumpers from strips and gates to the met2 buses are small cells drawn from the top of the diffusion, one for each bus, so every row of the library shares them and places each as arrays over the positions where it repeats. Implants cover each ring's rows as one rectangle, and a ring is two arrays of one tap tile. Shared cells have short names (`ct`, `v1`, `js2`, `jg0`, `ptap`), because the GDS repeats a name in every reference, and every rectangle whose narrow side is an even number of nanometres is written as a two-point path without a path type, 48 bytes against 64 for a boundary.

A ring holds bands of rows stacked bottom up. A band is one row, or two with the second mirrored below the first on a shared rail and its buses strapped to the first row's on the left, and the bands of one ring may differ in finger size. One set of implants covers every band of a ring. A row keeps a finger pitch of at least 1 um, so the strips beside a gate shorter than 0.5 um widen (M3's 0.15 um gates have 0.85 um strips, cell `s5470w850`). A cell stacks its rings bottom up, runs every bus out to the right edge, joins the buses of one net in different bands with a met3 riser and gives each net one met2 pin. A rail on the ring's net is tied to the ring by a via on its left side. Dummies tie their gate to their outer strip, which is on the rail, so a dummy beside a drain is a device that is off and appears in the schematic. A dummy with both strips on its gate's net is shorted. It is listed too, so that its junctions are simulated, and LVS drops it. The native device's dummies take the net of their inner strip, because a native nfet conducts at a gate-source voltage of zero.

`make` prints the size of every view, and places every group cell and MIM cell in the plan's floorplan without routing (three columns above a strip of bias cells, each cell in a halo of 0.7 um), written as `build/gds/acbc_place.gds` with every shared cell once, as the amplifier's file will be. It prints that file's size and its bounding-box area against the area row of the specification. The build fails when the placement file exceeds 38,000 bytes or misses a cell of the amplifier, when two cells' halos overlap, when any view exceeds 51,200 bytes, and when a native device breaks one of the thick-oxide rules that the sign-off DRC does not run (`torab::thick_oxide`). The note "Layout of the group cells" gives every cell's area and GDS size, the placement and the native device's layers and rules.

## Sizing

The sizing record is generated. `torab size` turns the targets in `designs/targets.toml` into device sizes through the gm/Id tables in `designs/gmid/`, predicts the amplifier's figures at tt, ss and ff from a node model that carries the wiring budget `designs/wiring.toml` (a capacitance to ground for every signal and bias net, `--wiring FILE` for another), prints the offset budget and the headroom of every saturated device at 18 points, and writes the record only when the loop sign, the headroom, the phase margin and the closed-loop settling all pass. `torab check` prints the same report for an existing record. `torab report paper` prints the hand analysis at the design point of Peng and Sansen and the figures of merit of their Table II. The note "Sizing the ACBC amplifier" explains the procedure and gives the predicted figures.

| command | what it does |
|---|---|
| `make record` | runs `torab size` and rewrites `designs/acbc.toml` |
| `make tables` | sweeps the kit's models again for the gm/Id tables (about a minute) |
| `torab check` | checks the committed record against the targets with the wiring budget |
| `torab report paper` | the paper's design point, equations (15) to (26), (5) swept, Table II |

## Building

You need Rust (cargo), GNU make and the machine's analog tools: Magic, Netgen, KLayout, ngspice and the SKY130 PDK under `$PDK_ROOT`, and a Python named by `$PYTHON_EXE` that can import KLayout's `klayout.db` module. The project also needs the `signoff` command, which runs DRC, LVS, extraction, the LEF check and the specification's benches on the built views.

On a fresh machine, build every view:

    make

and run the tests, the layout check and the sign-off:

    make check

`make check-layout` runs the project's own layout check alone (note "Layout check" in `checks/`): every guard ring is one closed ring on its net around its devices, every device row ends in a dummy at both sides, the LEF pins of every cell are its pin labels, each on its LEF pin, and every other label is a probe label listed for the cell and lying on metal. It fails when a cell fails or when it can't run.

`make check-hierarchy` reads the committed netlists (`torab hierarchy`) and fails when `cells/acbc.spice` holds anything but instances of the group cells and MIM cells, when a device of the sizing record is not found in exactly one group cell with its finger count, finger size and nets, when a group cell holds a kit device that is neither a finger of the record nor a dummy, or when a capacitor lacks its units or plates. A line it can't read fails too.

`make check-junctions` compares the drain and source junctions of every cell with transistors (ptap_ring, nwell_ring, pair, sinks, load, pmirror, nmirror, reference, startup, cascodes, gain and output) with the layout. Every generated transistor line carries ad, as, pd and ps in um2 and um, computed from the diffusion strips that the layout draws, an inner strip shared by two fingers counted half to each. The target extracts each cell with `signoff extract` and runs `torab junctions` on the fresh schematic and the extracted netlist, which prints the summed area and perimeter of every net on both sides. Magic may swap the drain and source of a finger, so only the sums on each net are compared. A shorted transistor, one with drain and source on one net, is left out on both sides and counted in the report, because Magic gives it the whole diffusion of its node, which the node's other devices report again. It fails when a net differs by more than 5 percent, when a net has junctions on one side only, or when a netlist is missing or holds a line that it can't read.

`make` sizes the amplifier (`make record`) and then writes `build/cells/NAME.spice`, `build/lef/NAME.lef` and `build/gds/NAME.gds`, and the generated benches under `build/benches/`. The SPICE and LEF views and the generated benches are committed under `cells/`, `lef/` and `benches/`, and sign-off compares them with the fresh build. After a change to the generator or the sizing, run `make commit-views` and `make op-table`, and commit the result with the record. GDS files are never committed.

## Operating point

`make op-table` runs the operating point of the `acbc` schematic as a unity-gain buffer at tt, ss and ff, at -40 C, 27 C and 125 C and at 1.08 V and 1.2 V (`signoff sim` with the generated bench `benches/op.sp`), and the threshold sensitivities of Iq at tt (`benches/iq_sens.sp`). `torab op-table` writes the note "Operating point of the ACBC amplifier" (`doc/operating-point.md`): every node voltage, drain current and saturation margin beside the node model's prediction, Iq and OUT minus INP, and at tt, 27 C and 1.2 V the gm over gm1 of the first stage, the offset budget and each device's share of the variance of Iq. It fails when a saturated device keeps less than 0.1 V at any point or when a figure was not printed. The benches are generated with the views from the sizing record, and `make check` runs this target too. They read each device at its first finger inside its group cell (such as `xdut.xoutput.xm3_1`) and a net that lies inside one group cell by its path (`xdut.xstartup.pu1`).

`torab op-compare --before DIR --after DIR` compares two sets of these runs figure by figure and lists every figure that moved by more than 0.5 percent (`--percent`), the largest first. The note "Schematic of the amplifier from group cells" uses it to set the schematic of group cells against the one before.

## Loop gain

The loop bench (`benches/loop.sp`) measures the buffer's loop gain by Tian's method, a voltage and a current injection between OUT and INN, and its post script `torab loop-figures` prints dc_gain_db, ugf_mhz, pm_deg (the smallest margin over every downward 0 dB crossing), iq_ua and rows_met. It voids a run whose loop gain is in positive feedback or never crosses 0 dB. `make loop-report` runs it at tt, ss and ff with a second method at tt (`benches/loop_lc.sp`, the loop broken by a large inductor), which must agree within 2 percent and 2 degrees, and writes the note "Loop gain of the ACBC amplifier" (`doc/loop.md`) with the node model's figures beside the bench's.

## Offset

The offset bench (`benches/offset.sp`, judged by `benches/offset.py`) prints OUT minus INP of the buffer and Iq of the same mismatch sample, and voids a sample whose OUT lies more than 50 mV from INP, because a latched output would give a small and passing spread. Row offset_sigma runs it 40 times at each of tt, ss and ff.

## Step, supply rejection and noise

The step bench (`benches/step.sp`, judged by `benches/step.py`) steps INP from 0.2 V to 0.6 V and back and prints the slew rates over 20 to 80 percent of the step and the settling times to 0.4 mV; a step that has not settled by 80 percent of its hold voids the run. The psrr bench prints the rejection of a supply ripple at 10 kHz, and the noise bench the input noise density at 1 kHz and 100 kHz and the total from 1 Hz to 1 MHz. `make stretch-report` sets the slew rate, the supply rejection of a copy without Cx and the noise at 100 kHz against hand figures and writes the note "Stretch figures against hand figures" (`doc/stretch.md`).

## Datasheet

`make check` ends with `torab datasheet`, which writes the note "Datasheet of the ACBC buffer" (`doc/datasheet.md`) from the figures of the sign-off run. It holds the loop rows with a Bode plot at tt, the offset sigma and mean beside the budget with the Iq range of the samples, the low-supply yield, the stretch rows with a step plot at tt, and the power-up table: the power-up bench (`benches/powerup.sp`, judged by `benches/powerup.py`) ramps VDD from 0 V with every node discharged, in 1 us and in 1 ms, and the row power_up requires the buffer to start at every corner, temperature and supply.

## Sign-off

`signoff/acbc.toml` lists the cells and includes the locked specification `signoff/acbc.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the project's open items, which CI prints after every run.

The design review of the plan and what covers each of its findings is in the document "Design review".

## Studies

The folder `studies/` holds small ngspice decks that check a claim of the plan before the part exists, each with a README that gives its results: the start-up leg of the current reference (`studies/startup`) and the supply rejection at 10 kHz (`studies/psrr`). Each is run by hand with `sh studies/NAME/run.sh`, which takes the models from `$PDK_ROOT`. The plan has moved on since both studies, as their READMEs say.

The wiring study (`studies/wiring`) puts the wiring budget on a copy of the committed schematic as ideal capacitors and runs the loop bench on it. `make wiring-study` writes its README with the loop rows at tt, ss and ff and the low-supply yield over 40 samples, and `make wiring-mc300` writes the spread over 300 samples at ss and 1.08 V. Both run outside `make check`, because the copy is never a signed-off cell. `sh studies/wiring/bus.sh` extracts the test buses that give the per-um capacitance of the budget's routes.
