Design review
=============

The plan of the amplifier was reviewed once before any design work, by reviewers who worked cases by hand and with small node models and ran no circuit simulation. A second reading of the plan and the specification added two more cases (S1 and S2), and a third and fourth round, worked by hand and on a transistor-level sizing, added S3 to S16. A fifth round on the layout, worked on copies of the schematic, added L1 to L5, and drawing the signal-path cells found L6 and L7. W1 and W2 were found by running the study copy of the schematic with the wiring budget, and V1 onwards by one independent review of the sizing that answered them. Each row below gives the failing case, the change to the plan, and the test or run that must show it. A row whose test or run is not built yet says so, and its item stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix in the plan
     - test or run, and its state
   * - R1
     - serious
     - With INP on the diode side of the load mirror, INP was the inverting input. OUT tied to INN then closed a regenerative loop of about +96 dB, OUT latched at a rail, and the small offset spread of a latched output passed the offset row.
     - Folded first stage with INP on M12 (output side) and INN on M11. The analysis module checks the sign of the DC loop gain, and the loop and offset benches void a run whose OUT lies more than 50 mV from INP.
     - Built on the schematic. ``torab size`` and ``torab check`` refuse a node model in positive feedback, and a test swaps the input gates of the record. The loop bench's measurement refuses a loop gain whose phase at its lowest frequency shows positive feedback, and the offset bench's judge voids a sample whose OUT lies more than 50 mV from INP (stand-in tests at 49 mV and at 51 mV on each side). Two faults apply the swapped_gates patch, which swaps the pair's gates in the schematic generator, and require the loop bench to void its run with "positive feedback" and the offset bench with "has latched" in every sign-off run.
   * - R2
     - serious
     - A five-transistor first stage leaves M12 with vcm + Vsg(pair) + Vsg(Mi) - VDD, which is 0.05 V at ss and 1.2 V and -0.21 V at ss, 125 C and 1.08 V. The first-stage gain falls from about 126 to 4.5.
     - Folded first stage with the pair drains near 0.15 V. The design procedure prints the headroom table at tt, ss and ff for 1.2 V and 1.08 V and refuses a record that leaves a saturated device under 0.1 V.
     - Built on the schematic. ``make op-table`` runs the operating point of the schematic ``acbc`` at tt, ss and ff, at -40 C, 27 C and 125 C and at 1.08 V and 1.2 V, and fails when a saturated device keeps less than 0.1 V (tests at 0.099 V and 0.100 V). The least margin is 0.106 V (Mx at ss, -40 C, 1.08 V), and the folding nodes sit at 0.163 to 0.259 V over the 18 points (note "Operating point of the ACBC amplifier"). ``torab size`` still refuses a record under 0.1 V in its node model. Not built yet: the crossing runs.
   * - R3
     - serious
     - With the gates of Mi and M30 on v1, the n1a pole near 5 MHz and the doublet left uncancelled, the phase margin was about 50 degrees at tt with 12 uA in the output stage and 44 degrees at ss with low MIM capacitance. A2h fell from 8 to 6.3 at a low bias.
     - Output stage at 20 uA, Ma1 in weak inversion with Ma0 beside it so that A2h is a current ratio, and sizing for 60 degrees at tt and 55 degrees at ss and ff from a node model of the whole amplifier.
     - Partly built. The design procedure adds Cm units until the node model predicts 60 degrees at tt and 59 degrees at ss and ff, with 7 dB of gain margin at each of the 18 points. On the schematic the loop bench gives 64.0, 67.8 and 59.6 degrees at tt, ss and ff at 27 C and 1.2 V, with 12.8, 14.0 and 11.6 dB of gain margin (note "Loop gain of the ACBC amplifier"), and 38 of the 40 mismatch samples at ss and 1.08 V meet the four rows together, the row's least. Not built yet: the crossing with ss transistors and low capacitance.
   * - R4
     - serious
     - Without Ca the loop gain crosses 0 dB three times (1.04 MHz at 89 degrees, 4.8 MHz at 51, 5.5 MHz at -27). A margin read at the first crossing passes both the ca_open fault and an amplifier that oscillates. Cutting only one side of Ca leaves a floating plate, and a run that does not converge is no catch.
     - The phase margin is the smallest over every downward 0 dB crossing. The ca_open patch removes the whole Ca array, and R2 stays at 2 MOhm or more.
     - Partly built. The margin measurement takes the smallest margin over every downward crossing, tested on loops with the worst crossing first and last, directly and through the data files of the loop bench, where an upward crossing between two downward ones is shown not to count. The node model of the committed record without Ca crosses 0 dB twice at tt (0.83 MHz with 78 degrees, 4.3 MHz with its phase 25 degrees above 0, which counts as -155 degrees), and a test requires the measured margin to be the second. ``torab size`` also steps the closed loop and refuses a record whose ripple grows. Not built yet: the ca_open fault, which comes with the amplifier layout.
   * - R5
     - serious
     - A flat amplifier GDS takes about 80 KB, over the 50 KB limit for one view.
     - Finger rows, contact arrays and MIM arrays are arrays of one small cell, and straps are single shapes.
     - Built. Every finger row is one array of a finger cell and every contact column one array of a contact cell. The view-size tests check 51,199 and 51,200 bytes and every view of every built cell. The pair's GDS is 17,966 bytes (``make``). Each MIM array is one array of a unit cell, itself holding one array of via3, with one more array for a short last row; ``mim_cm`` (19 units) and ``mim_ca`` (10 units) are 846 bytes each, the sinks 8,340 and the load 6,916 bytes (``make``).
   * - R6
     - minor
     - The record accepted L = 0.1525 um, drawn 1.6 percent off on the 5 nm grid, and an nfet of 2 um in 8 fingers, whose 0.25 um fingers have no model.
     - Every W and L lies on the 5 nm grid, and W is checked per finger.
     - Built. The device-type tests refuse 0.1525 um and 2 um in 8 fingers, and check a case just past every length and width bound.
   * - R7
     - minor
     - A locked pending list could not list a crossing miss or a fault that is not caught yet.
     - The locked list carries permission rows that the project narrows to the items that are open.
     - Built into the lock check of the sign-off run. The project's list leaves the permission rows out while nothing is open under them.
   * - R8
     - minor
     - PSRR at 10 kHz is about 40 dB, because v1 must follow the supply ripple through Cm (2 pi f Cm / gm1 = 0.01), against the 50 dB stretch row.
     - Predicted by the analysis module and listed as a stretch row until it is met. Case S2 adds the structure that must meet it.
     - Partly built. The node model predicts 62.8 dB at tt, 58.7 dB at ss and 66.7 dB at ff with Cx (``make record``), and a test checks that without Cx it gives gm1 / (2 pi f Cm) within 1 dB. Not built yet: the psrr bench.
   * - R9
     - minor
     - A 100 mV step steers only 90 percent of the tail and reports 0.2 V/us for an amplifier whose slew rate I_tail / Cm is 0.43 V/us.
     - Steps between 0.2 V and 0.6 V, slope from 20 to 80 percent.
     - Not built yet: the step bench and its comparison with I_tail / Cm.
   * - R10
     - minor
     - A row with samples and no corners is sampled at the typical corner only.
     - The offset row names tt, ss and ff.
     - Built on the schematic. The offset bench runs 40 fixed mismatch samples at each of tt, ss and ff, and the sigma is 1.64, 1.67 and 1.62 mV (note "Datasheet of the ACBC buffer"). Not built yet: the row on the extracted netlist.
   * - S1
     - serious
     - The start-up leg from VDD to ngate with its gate at VSS stops injecting as soon as ngate rises, because its source rises with it. With the nfet diode at ss, -40 C and 1.08 V, the line settles at 0.200 V with 5.6 pA (0.234 V and 21 pA in the other model bin), against 0.45 V for a running reference. Its L of 0.6 um lay on a bin edge of the native model, where the two bins disagree by five times. An operating point lands in the running state with or without a leg, so a dead reference would have passed every row.
     - A native device from pgate to ngate with its gate on kick, which a weak pfet stack pulls up and an nfet on ngate pulls down, at L = 0.8 um inside one bin. The locked power_up row ramps VDD from 0 V with every node discharged, and a fault removes the leg.
     - Built on the schematic. The reference and its leg are in the sizing record and the schematic at the sizes of the study "Start-up leg for the bias reference". The device types refuse an nfet_03v3_nvt at L = 0.6 um and name the bin edge, and accept 0.8 um (record tests). The power-up bench ramps VDD from 0 V with every node at 0 V in 1 us and in 1 ms, and the item power_up/schematic passes at all 18 points of the row (note "Datasheet of the ACBC buffer"). The fault leg_removed first deleted the native device from the generator, and the faulted copy, run with ``signoff sim`` before its entry was added, stayed dead (Iq 0.045 to 0.049 uA) at -40 C at every corner on both ramps and at ss, 27 C on the fast ramp. Since the schematic is built from group cells, the fault joins the startup cell's PGATE port to a net of its own, so that MSU drives nothing, and ``signoff run`` finds the buffer dead at 10 of the 18 points. Not built yet: the row on the extracted netlist, which waits for the layout.
   * - S2
     - serious
     - The 50 dB PSRR row at 10 kHz cannot be met by sizing. With v1 following the supply through Cm, PSRR is 2 pi f Cm / gm1, which is 40.0 dB at tt (12.6 uS, 2.0 pF) and 36.6 dB at ss (9.45 uS, 2.23 pF), both by hand and from the small-signal deck of the study "Supply rejection at 10 kHz". Meeting 50 dB this way needs a unity-gain frequency of 3.2 MHz, which leaves about 32 degrees of phase margin with the planned non-dominant poles, and moving those poles needs about 64 uA in the output stage alone, over the 60 uA limit.
     - Cx, equal to Cm and drawn from the same units, returns the ripple current of Cm (moved to its own node xs and the common-gate Mx after S3).
     - Built on the schematic. Cx is placed as a second copy of the Cm array in the schematic, on xs, with Mx into v1 and the twin My into n1a. The psrr bench gives 68.4, 63.8 and 72.8 dB at 10 kHz at tt, ss and ff, and a copy without Cx gives 40.0 dB at tt (note "Stretch figures against hand figures"). Not built yet: the same on the extracted netlist.
   * - S3
     - serious
     - With Cx on the folding node f2, the 2 uA folding current gives the sinks 4.0 times and the load mirror 3.4 times the gm of a pair device, and the offset sigma is 5.4 mV by hand and 6.2 mV over 20 seeds, against the 3 mV limit.
     - Cx on its own node xs, fed into v1 by the common-gate Mx with a 0.2 uA sink and a twin My into n1a. Folding current 0.6 to 0.9 uA, pair of 200/1 um per side or more, Cm of about 4 pF.
     - Built on the schematic. The operating-point table gives gm over gm1 of every first-stage device at tt, 27 C, 1.2 V: the sinks at 1.86, the load at 0.73 and the injection sinks at 0.23, with a folding current of 0.64 uA. The offset budget built from them with the targets' area coefficients (15 mV um for pfets, 6 mV um for nfets) is 2.10 mV, and the 40 samples at each corner give 1.62 to 1.67 mV, 0.78 times the budget. The pair_shrunk fault gave 3.70 to 3.73 mV with the pair at 40/0.5 um per side and failed the row. That pair's new finger size took the placement 10 bytes over its GDS budget, so the fault now shrinks the pair to 8.4/1 um per side on the 0.42/1 um finger that the output cell draws already, and gives 5.49 mV at tt (``signoff sim signoff/acbc.toml offset --schematic --corner tt`` on the faulted copy). Not built yet: the row on the extracted netlist.
   * - S4
     - serious
     - With 20 uA in the output stage, the schematic gave 38.7 to 41.1 degrees at ff with low capacitance, where the node model had promised 59 to 66.
     - Output stage at 33 uA. The node model takes gm and capacitance from the schematic's operating point, and the phase margin is closed on the schematic before layout.
     - Built on the schematic. The loop bench (Tian's method between OUT and INN) gives 61.4, 66.6 and 54.8 degrees at tt, ss and ff, and a loop broken by a 1 GH inductor agrees at tt within 0.01 percent and 0.02 degrees. The node model fed from the schematic's operating point (gm, gds, cgg and cgd of every device) lies within 1.6 percent in UGF and 1.1 degrees of the bench, and the node model from the gm/Id tables within 2.8 percent and 3.7 degrees (note "Loop gain of the ACBC amplifier"). Not built yet: the crossings.
   * - S5
     - serious
     - Mi in weak inversion at 1.5/0.5 um moved the output current by -25 to +35 percent over 20 seeds, and one sample's Iq passed 60 uA.
     - Mi, Mi0 and M2 of about 20 um2 each (withdrawn after S11), and the Iq range of the offset samples in the datasheet.
     - Partly built. The offset samples give Iq of 39.3 to 52.3 uA at tt, 32.6 to 44.1 uA at ss and 46.9 to 61.3 uA at ff; the one sample over 60 uA at ff is listed as ``torab:miss:iq_ff_sample``. The operating-point table's sensitivities estimate a sigma of Iq of 4.6 uA at tt (9.7 percent) with the targets' area coefficients, against 2.8 uA over the samples, and put 57 percent of its variance on Mi, 15 percent on the reference pfet MP2 and 6 percent on Mi0. Not built yet: the row on the extracted netlist.
   * - S6
     - serious
     - With ncas from a long diode in strong inversion, f1 and f2 rise at ff and 125 C while the common source falls, and M12 keeps -0.005 to 0.008 V.
     - A cascode bias that tracks the pair, and an operating-point table at -40 C, 27 C and 125 C at both supplies that refuses a margin under 0.1 V.
     - Built on the schematic. ncas comes from the 0.42/1.7 um diode, and the operating-point table at the 18 points keeps the pair device and its sink over 0.1 V (M12 at least 0.130 V and M14 at least 0.117 V). Not built yet: ``make crossings``.
   * - S7
     - minor
     - The CI budget left out the second transient of every power-up run and the comparison amplifier.
     - Recounted at about 520 runs.
     - Not built yet: the benches. The CI wall time is given in the closing note of every landing that adds benches.
   * - S8
     - minor
     - The expected 67 dB ignores the gate-drain overlap of the wide M30 and the supply dependence of the reference.
     - 50 dB or more at every corner, with extra Cx units allowed.
     - Built on the schematic. The supply rejection at 10 kHz is 63.8 dB or more at tt, ss and ff, and the copy without Cx (a test patch on the netlist) gives 40.0 dB at tt against 39.1 dB from gm1 / (2 pi f Cm) with the operating point's gm1, 0.9 dB apart. Not built yet: the same on the extracted netlist, where M30's overlap capacitance is drawn.
   * - S9
     - minor
     - The mean offset grows with the folding current.
     - A small folding current, and the mean beside sigma in the datasheet.
     - Built on the schematic. The operating-point table prints OUT minus INP at every point: -0.29 to -0.35 mV at -40 C and 27 C, and up to -1.21 mV at ff, 125 C, 1.08 V. The mean over the 40 offset samples is -0.08 to -0.12 mV at tt, ss and ff, and the datasheet gives it beside sigma.
   * - S10
     - minor
     - The slew rate is min(I_tail, I_sink) / Cm, not I_tail / Cm.
     - A folding current of about tail / 2 for the full slew rate.
     - Built on the schematic. The step bench measures 0.378 V/us rising and 0.403 V/us falling at tt, against min(I_tail, I_sink) / Cm = 0.474 V/us from the operating point's currents and the drawn Cm. The falling step lies 15.0 percent under the hand figure and the rising one 20.3 percent under, past the 20 percent bound, because the slope over 20 to 80 percent of the step reaches into the end of the step, where the pair in weak inversion is no longer fully steered; that comparison is listed as ``torab:miss:slew_rise_hand``.
   * - S11
     - serious
     - Mi of 20 um2 at M30's L puts about 600 um2 of gate on v1 and cut the phase margin at ff from 53.4 to 45.2 degrees, while the bias chain dominates the spread of Iq.
     - The 20 um2 rule is withdrawn. M30's gate counts in C1, and the design procedure prints each device's share of the Iq variance at tt.
     - Partly built. M30's gate is part of C1 in the node model (0.27 pF at tt). The schematic's sensitivities put 46 percent of the variance of Iq on Mi (2.135/1 um) and 24 percent on MP2, once the reference's pfets were widened eight times for the low-supply row, and Iq is 60.3 uA at ff, -40 C, 1.2 V, over 60 uA, listed as ``torab:crossing:iq_ff_cold``. With M30's gate on v1 the schematic keeps 59.6 degrees at ff, 27 C and 1.2 V on the loop bench. Not built yet: the Iq range of the offset samples and the crossing with ss transistors and low capacitance.
   * - S12
     - serious
     - After a 1 us ramp, Cx lifts xs, and OUT takes 16.6 to 43.0 us to come within 1 mV.
     - The power-up bench judges a run 100 us or more after each ramp's end.
     - Built on the schematic. The power-up bench judges each run from 100 us after the end of its ramp, and the datasheet gives the time at which OUT comes within 1 mV of its final value: 13.9 to 27.8 us after a 1 us ramp over the 18 points. Not built yet: the same on the extracted netlist.
   * - S13
     - minor
     - The offset hand sum left out the square root of 2 for the two devices of each pair.
     - Budget corrected to 2.2 mV.
     - Built. The design procedure and the operating-point table both multiply the root sum of squares by the square root of 2; a test checks the table's budget against a hand sum of three pairs within 1 percent. The 40 samples at each corner measure 0.83 to 0.85 times the table's budget of 2.27 mV.
   * - S14
     - minor
     - p_nd2 and rule (26) left out the inverter gain gm(Mi) / gm(Mi0).
     - Both written with Ai.
     - Built. The analysis module writes (19) to (26) with Ai, and tests check (26) with Ai = 1 at the paper's point and with Ai = 0.38. The committed record has Ai = 0.52 at tt, and the node model, whose inverter gain is gm(Mi) / gm(Mi0), lies within 1.6 percent and 1.1 degrees of the schematic's loop bench when it takes its gm from the schematic's operating point.
   * - S15
     - minor
     - The slew rate of the sizing misses the 0.3 V/us stretch row at ss.
     - The row stays listed with its figure.
     - Built on the schematic. The rising slew rate is 0.298 V/us at ss with high capacitance, 0.366 at tt and 0.447 at ff, and the falling one 0.318, 0.399 and 0.503 V/us. The stretch row slew_rise stays listed with its figure. After the rising step OUT overshoots by 59 to 76 mV and rings for about 5 us, which is listed as ``torab:miss:step_ringing``; the falling step does not overshoot.
   * - S16
     - serious
     - At ff and 125 C the pair device and its sink share the tail voltage, and with 10/16 um sinks no cascode bias gives both 0.1 V.
     - Sinks in deeper weak inversion from a bias diode of the same L, ncas from a short diode, Mi at 3/1 um with M30 at 90/1 um, Ma1 at 5/2 um.
     - Built on the schematic. The sinks run at gm/Id 22 at L = 8 um (8 fingers of 6.54 um each) from a diode of the same finger and length, ncas comes from a 0.42/1.7 um diode, Mi is 2.135/1 um with M30 at 33 such fingers, and Ma1 is one narrow finger of 0.42/1 um at half of Ma's current. On the schematic no saturated device keeps less than 0.106 V at the 18 points (Mx at ss, -40 C, 1.08 V), against 0.102 V predicted by the node model (M11 at ff, 125 C, 1.2 V). Not built yet: ``make crossings``.
   * - L1
     - serious
     - The schematic gave no transistor its drain and source areas, so no junction capacitance was simulated. On a copy at ff the extracted primitives with their junction areas took the phase margin from 54.8 to 52.2 degrees, a low routing estimate to 51.5 and the undrawn cells' wiring to 49.9, and the low-supply yield at ss and 1.08 V fell to 38 of 40.
     - The crate writes ad, as, pd and ps of every finger from its diffusion strips, and the sizing is closed with the junctions and a per-net wiring budget, for 52 degrees at ff, 40 of 40 samples and a nominal unity-gain frequency of 0.57 MHz at ss and 1.08 V.
     - Partly built. Every transistor of every generated schematic carries its four values from the strips that the rows draw, and ``make check-junctions`` compares them net by net with ``signoff extract`` on the five primitives with transistors, within 5 percent (every net agrees exactly). ``designs/wiring.toml`` gives 15 nets 1,587 fF in all, and the node model and ``torab size`` read it. The bias resistor is split between VDD and ncas and the record has 17 Cm units (note "Sizing the ACBC amplifier"). Since the sizing for the budget (rows W1, W2 and V1), the plain schematic gives 64.0, 67.8 and 59.6 degrees at tt, ss and ff on the loop bench, with 38 of 40 samples at ss and 1.08 V. With the budget (study "Wiring budget") it gives 60.5, 65.1 and 54.8 degrees, 0.568 MHz nominal and 39 of 40 samples at ss and 1.08 V, and 294 of 300 samples with a sigma of 0.0326 MHz. Met: 52 degrees at ff. Not met: 40 of 40 samples and 0.57 MHz with the budget, listed in ``signoff/pending``. Not built yet: the row on the extracted netlist.
   * - L2
     - serious
     - The GDS budget left out the finger cells. Sixteen finger sizes at about 1 KB each, and rows of single jumpers and vias, put the amplifier near 55 KB against 51,200 bytes.
     - One finger cell for each size shared by every row, jumpers and vias in pattern cells, few finger sizes, 38,000 bytes for the library of group cells and 49,000 bytes for the amplifier.
     - Partly built. The load, the injection devices and the reference's nfets repeat another group's finger, and the ac-path diode has a narrow finger of its own since V1, so the record holds 13 distinct finger sizes instead of 16, and ``torab check`` refuses more than 13 (tests at 13 and 14). Every row of one finger size places one shared gate cell, and jumpers and ties are shared cells placed as arrays (test that the reference's two rows of each size reference one cell). ``make`` writes the placement of every group cell and MIM cell without routing as one GDS file with every shared cell once, and fails when it exceeds 38,000 bytes (tests at 38,000 and 38,001 bytes, and a missing, a garbled and a short file). It takes 37,836 bytes (note "Layout of the group cells", section "GDS budget and placement", which lists the changes of the writer that brought it there). Not built yet: the file-size test on the amplifier's GDS with its routing, which comes with its layout.
   * - L3
     - serious
     - Probe labels of inner nets in the top cell would fail the LEF check, which compared the LEF pins with every label.
     - Probe labels are text without a pin shape, listed per cell, and the LEF check compares pins with the labels on pin shapes.
     - Not built yet: it comes with the amplifier's layout, the first cell with probe labels.
   * - L4
     - minor
     - With the MIM arrays in the left column, v2 and va would run 90 to 150 um.
     - MIM column in the middle, Ca at the level of the gain cell, M20, Ma0 and Ma1 in the output cell.
     - Partly built. The wiring budget takes its route lengths from this floorplan (35 um for v2 and va). The placement puts the MIM column in the middle, Ca and the gain cell on one base line, Ca's va plate and the pins of the gain and output cells on the edges that face each other, and M20, Ma0 and Ma1 in the output cell (tests of the placement). Not built yet: the extracted wiring against the budget.
   * - L5
     - minor
     - Resistance extraction adds run time and nothing measurable at these frequencies.
     - Extraction with "c", and "rc" timed once against it on the loop and power-up benches.
     - Not built yet: it needs the extracted amplifier.
   * - L6
     - minor
     - Found while drawing the output cell: the plan puts all of its pfets in one n-well ring. Around M20 and Ma0 in two rows, Ma1 and M30 and Mi, the upper row of M20 and Ma0 lay more than 15 um from any n-tap, and Magic's latch-up rule LU.3 failed at seven points of that row.
     - Two n-well rings on VDD in the output cell, one around M20 and Ma0 and one around Ma1, M30 and Mi, 1.4 um apart. They stay beside M3 and within a few microns of the v2 and va pins.
     - Built. ``signoff run`` passes drc on the output cell, and the layout check expects its three rings.
   * - L7
     - minor
     - Found while drawing the output cell: M3's gates are 0.15 um long since V1. With 0.5 um strips, a strip's met1 jumper would pass 0.005 um from the gate contact beside it (met1.2 asks 0.14 um), and a dummy's li1 tie would reach the strip across its gate.
     - A row keeps a finger pitch of at least 1 um by widening its strips beside a gate under 0.5 um (0.85 um for M3), and a narrow gate's poly rises 0.1 um over the diffusion before its head widens.
     - Built. The layout check, drc and lvs pass on the output cell, the junction check finds M3's wider strips in Magic's extraction within 5 percent, and a test reads the 0.85 um strips and their junctions.
   * - W1
     - serious
     - With the budget the study copy did not start at 9 of the 18 power-up points (every point at -40 C, ss at 27 C on both supplies, ff at 27 C and 1.08 V), and its rising 0.4 V step did not settle at tt, ss or ff. At ss, 27 C and 1.2 V the fast ramp ended in a relaxation cycle at 1.170 MHz, OUT between 0.332 and 0.449 V and the supply current between 26 and 61 uA against 42 uA at rest. The gain margin at rest was 4.5 to 7.1 dB, after the design procedure's goal had been eased to 4 dB. Ma1, the diode on va, carries about a quarter of Ma's current and is cut off for a third of each period. Holding Ma1 at a fifth of its rest current takes the main loop's gain margin from 6.9 to 0.4 dB, drawing 25 uA from OUT halves its phase margin, and with both its unity-gain frequency and its -180 degree point meet near 1.15 MHz. The Miller loop alone stays stable in every state.
     - The gain-margin goal is 7 dB again, at tt, ss and ff at 27 C and at -40 C on both supplies, in the node model and on the loop bench with the budget. Less capacitance at the two ends of Ca: M3 at 2 fingers of 5.47/0.15 um instead of 4 of 8.965/0.5 um, Ma1 at one finger of 2.135/1 um instead of 5.58/4 um, and since V1 at one finger of 0.42/1 um with half of Ma's current. The load at 13 fingers of 4/2.5 um for the phase margin at ff.
     - Built on the schematic. ``torab size`` refuses a record whose node model has less than 7 dB at any of the 18 points since V4 (tests at 6.9 and 7.0 dB, and the least margin picked in either order). The study "Limit cycle after power-up" (``sh studies/limitcycle/run.sh``) shows the cycle and the held-state margins on the sizing of c3f94b2 and on the present one. With the budget (study "Wiring budget") the copy starts at 18 of 18 points, every 0.4 V step settles, and the loop bench gives 7.3 dB or more at the 18 points, 6.5 dB with the budget 1.25 times larger. With Ma1 held down to a tenth of its rest current the present sizing keeps one 0 dB crossing and 1.4 dB or more of gain margin at the three points probed. The DC loop gain fell from about 114 to 97 to 101 dB and the systematic offset at tt from -0.32 to -0.96 mV. Not built yet: the power_up row on the extracted netlist.
   * - W2
     - serious
     - Between ff at 1.2 V and ss at 1.08 V the unity-gain frequency with the budget moved by 2.056 times (1.187 and 0.577 MHz), so the phase margin at ff (49.3 degrees) and the low-supply yield pulled against each other. The reference branch gives 1.503 of it, the mirror chain to the tail 1.093, the pair's gm/Id 0.930, the MIM corner 1.301 and the loop's shape 1.035. The sigma of the unity-gain frequency over 300 samples at ss and 1.08 V grew from 0.0225 to 0.034 MHz once MRC's gate went to ncas.
     - Narrow the spread where it arises rather than trade it between the two corners with Cm. Targets with the budget: a factor of 1.75 or less, 52 degrees at ff, 0.57 MHz nominal and 40 of 40 samples at ss and 1.08 V, a sigma of 0.025 MHz or less over 300 samples, and Iq at most 60 uA at tt, ss and ff.
     - Partly built. The study "Wiring budget" splits the factor into its steps from the op and loop runs and an ac run of Cm at each corner (tests with a hand calculation at one point, and a missing or garbled figure). With the W1 and V1 sizing the factor is 1.989, the phase margin at ff 54.8 degrees, Iq 41.1 to 54.8 uA, the nominal unity-gain frequency 0.568 MHz with 39 of 40 samples, and 294 of 300 samples with a sigma of 0.0326 MHz (``make wiring-mc300``). Three attempts on the reference (a resistor on ncas alone, MR's gate on a clamped node, longer mirrors) reached 1.68 to 1.95 but each broke another target (note "Sizing the ACBC amplifier"). Not met: the factor, the sigma, the nominal frequency and the yield with the budget, listed in ``signoff/pending`` with their best figures.
   * - V1
     - serious
     - With the budget and mismatch the W1 sizing (commit 0335860) fell back into the limit cycle in the cold. Ma1 carried the difference between the currents of Ma and Ma0, a quarter of Ma's current at tt and a fifth at ss, -40 C and 1.08 V, and the mismatch of Ma and Ma0 moved it by about a quarter of itself (sigma). The review's own runs found 5 of 40 samples at ss, -40 C and 1.08 V cycling after the fast ramp, at 1.2 to 1.6 MHz with OUT swinging 62 to 82 mV. Four of them stayed inside the 50 mV band of the power-up judge, which counted them as started.
     - Ma1 carries half of Ma's current, Ma0 4 fingers instead of 6, on a single narrow finger of 0.42/1 um, where its gm/Id of about 8.5 keeps its gm and A2h near their values at a quarter of the current. This is the thirteenth finger size, and the goal of the design procedure moves from 12 to 13. The power-up judge also requires OUT to span no more than 5 mV over its window.
     - Built on the schematic. ``sh studies/limitcycle/run.sh 0335860`` finds 5 of 40 samples at ss and 4 of 40 at tt, -40 C and 1.08 V cycling on the W1 sizing (seeds 8, 9, 10, 15 and 39 at ss, the first four at tt), and the study "Limit cycle after power-up" finds none of 40 at either point on the present one, whose least share of Ma1 is 0.357 of Ma's current. The power-up judge is tested at 4.9 and 5.1 mV of span and on an 80 mV cycle inside the band, and ``signoff run`` starts the plain schematic at all 18 points under it, as ``make wiring-study`` does the study copy. Not built yet: the power-up bench over mismatch samples in ``signoff run``, and the same on the extracted netlist.
   * - V2
     - serious
     - The sizing note argued that the fast ramp never takes Ma1 as low as the held states at which the margin is lost, but the study read Ma1 only over the last 50 us. Over the whole run Ma1 of the W1 sizing falls to zero after the ramp and stays under a tenth of its rest current until about 10 us (ss, 27 C, 1.2 V) and 26 us (ss, -40 C, 1.08 V). The held states were probed at ss, 27 C and 1.2 V alone, and the note left out the 1.0 dB difference at a tenth of the rest current without the sink.
     - The study follows Ma1 over the whole run and probes the held states at ss, -40 C and 1.08 V and at ff, 27 C and 1.2 V too. The argument rests on the held states instead: the loop must keep one crossing and a positive gain margin down to a tenth of Ma1's rest current.
     - Built on the schematic. In the study "Limit cycle after power-up" Ma1 of the present sizing still falls to zero, for 3 to 5 us in all and until at most 16 us after the ramp at the three nominal points (28 us in one sample), and its main loop keeps one crossing at all 36 held states, with 2.0, 1.5 and 1.4 dB of gain margin at a tenth of the rest current at the three points. c3f94b2 crosses twice with a negative margin from a share of 0.15 (0.25 at ff). Not built yet: held states at other corners, and a goal on them in ``torab size``.
   * - V3
     - serious
     - The phase margin target of 52 degrees at ff was judged at 27 C without mismatch. With the budget the W1 sizing gave 50.2 degrees at ff, 125 C and 1.2 V (51.6 at 1.08 V), and over 40 samples at ff, 27 C and 1.2 V a mean of 52.4 degrees with a sigma of 2.3, seven samples under 50 degrees (least 47.5, sample 38) and seven under 7 dB of gain margin.
     - Ma1's change of V1, whose gm moves less over the corners, raises the phase margin at ff. Size ff for 52 degrees at two sigma of mismatch.
     - Partly built. With the budget the loop bench gives 54.0 and 54.8 degrees at ff, 125 C, 1.2 V and 1.08 V (``signoff sim signoff/acbc.toml loop --schematic --samples 0 --at temp=125 --at vdd=1.08,1.2`` on the study copy), and over the same 40 samples at ff, 27 C and 1.2 V (``--corner ff --at vdd=1.2 --samples 40``) a mean of 54.6 degrees with a sigma of 1.7, none under 50 degrees, four under 52 (least 50.5) and five under 7 dB of gain margin (least 6.84 dB). Not met: 52 degrees at two sigma, listed as ``torab:miss:wiring_pm_samples``.
   * - V4
     - minor
     - The gain-margin goal was held at tt, ss and ff at 27 C and 1.2 V and at -40 C on both supplies, where the loop was taken to be fastest, but the least margin lies at ff, 27 C and 1.2 V, and 27 C at 1.08 V and 125 C were left out although two of the nine earlier failures of W1 sat at 27 C and 1.08 V.
     - The goal holds at all 18 points.
     - Built on the schematic. ``torab size`` judges the node model at the 18 points (least 8.1 dB at ff, 27 C, 1.2 V, test of the 18 labels). The loop bench with the budget gives 7.3 dB or more at the nine points of the study "Wiring budget" and 7.5 dB or more at the other nine, run once (note "Sizing the ACBC amplifier", section "Limit cycle with the wiring budget"). Not built yet: the other nine points in ``make wiring-study``.
   * - V5
     - minor
     - The sizing for W1 moved the low-supply figures with the budget without saying so: the nominal unity-gain frequency at ss and 1.08 V from 0.577 to 0.566 MHz, under the 0.57 MHz target, the samples from 40 of 40 to 39 of 40, and the sigma over 40 samples from 0.0296 to 0.0324 MHz.
     - The note gives the figures of each sizing side by side, and the open items carry the present ones.
     - Built. The note "Sizing the ACBC amplifier" (section "Unity-gain frequency at the low supply") gives them for c3f94b2, 0335860 and the present sizing (0.568 MHz, 39 of 40, 0.0318 MHz over 40 and 0.0326 MHz over 300 samples).
   * - V6
     - minor
     - Trade-offs were not set against their limits: the systematic offset at ff, 125 C and 1.08 V (-4.2 mV), the rising step's overshoot (77 to 90 mV with the budget) and settling (5.4 to 11.9 us against 1.4 to 1.9 us falling), the DC gain at ff, 125 C and 1.08 V (92.3 dB), and A2h of 13.2 called close to a current ratio of 10.
     - Report each against its row or say that no row limits it.
     - Built. The note gives the DC gain against the 75 dB row and the systematic offset beside the offset sigma, which no row limits, and A2h as a ratio of gm (12.1 at tt). The rising step's ringing stays listed as ``torab:miss:step_ringing`` with the plain schematic's figures, and the study "Wiring budget" gives the step with the budget.
