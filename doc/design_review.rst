Design review
=============

The plan of the amplifier was reviewed once before any design work, by reviewers who worked cases by hand and with small node models and ran no circuit simulation. A second reading of the plan and the specification added two more cases (S1 and S2). Each row below gives the failing case, the change to the plan, and the test or run that must show it. A row whose test or run is not built yet says so, and its item stays in ``signoff/pending``.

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
     - Not built yet: the loop-sign test of the analysis module, a bench run on a netlist with the pair's gates swapped, and the offset row. The pair cell already carries INN on M11 and INP on M12 (``cells/pair.spice``).
   * - R2
     - serious
     - A five-transistor first stage leaves M12 with vcm + Vsg(pair) + Vsg(Mi) - VDD, which is 0.05 V at ss and 1.2 V and -0.21 V at ss, 125 C and 1.08 V. The first-stage gain falls from about 126 to 4.5.
     - Folded first stage with the pair drains near 0.15 V. The design procedure prints the headroom table at tt, ss and ff for 1.2 V and 1.08 V and refuses a record that leaves a saturated device under 0.1 V.
     - Not built yet: the ``torab size`` test that refuses such a record, the operating point at every corner and both supplies, and the crossing runs.
   * - R3
     - serious
     - With the gates of Mi and M30 on v1, the n1a pole near 5 MHz and the doublet left uncancelled, the phase margin was about 50 degrees at tt with 12 uA in the output stage and 44 degrees at ss with low MIM capacitance. A2h fell from 8 to 6.3 at a low bias.
     - Output stage at 20 uA, Ma1 in weak inversion with Ma0 beside it so that A2h is a current ratio, and sizing for 60 degrees at tt and 55 degrees at ss and ff from a node model of the whole amplifier.
     - Not built yet: the node model against an exact small-signal run, the phase_margin row at every corner, the low-supply yield row and the crossing with ss transistors and low capacitance.
   * - R4
     - serious
     - Without Ca the loop gain crosses 0 dB three times (1.04 MHz at 89 degrees, 4.8 MHz at 51, 5.5 MHz at -27). A margin read at the first crossing passes both the ca_open fault and an amplifier that oscillates. Cutting only one side of Ca leaves a floating plate, and a run that does not converge is no catch.
     - The phase margin is the smallest over every downward 0 dB crossing. The ca_open patch removes the whole Ca array, and R2 stays at 2 MOhm or more.
     - Not built yet: the test of the margin measurement with the worst crossing placed first and last, and the ca_open fault, which comes with the amplifier layout.
   * - R5
     - serious
     - A flat amplifier GDS takes about 80 KB, over the 50 KB limit for one view.
     - Finger rows, contact arrays and MIM arrays are arrays of one small cell, and straps are single shapes.
     - Built. Every finger row is one array of a finger cell and every contact column one array of a contact cell. The view-size tests check 51,199 and 51,200 bytes and every view of every built cell. The pair's GDS is 17,966 bytes (``make``).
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
     - Not built yet: the psrr bench.
   * - R9
     - minor
     - A 100 mV step steers only 90 percent of the tail and reports 0.2 V/us for an amplifier whose slew rate I_tail / Cm is 0.43 V/us.
     - Steps between 0.2 V and 0.6 V, slope from 20 to 80 percent.
     - Not built yet: the step bench and its comparison with I_tail / Cm.
   * - R10
     - minor
     - A row with samples and no corners is sampled at the typical corner only.
     - The offset row names tt, ss and ff.
     - Built in the locked specification, whose offset_sigma row names the three corners. It is measured once the offset bench exists.
   * - S1
     - serious
     - No bench powers the circuit up, so a dead start-up leg passes every row, because each bench starts from a solved operating point. The leg delivers its full current only while the nfet gate line is at 0 V. Left with one nfet diode at 1.08 V, ss and -40 C, the line settles at 0.200 V with 5.6 pA (0.234 V with 21 pA in the other length bin of the native model), far below the 0.45 V of a running reference. At 0 V the leg gives 0.14 uA or 0.71 uA, not the 0.4 uA of the plan. These figures come from the decks of the study "Start-up leg".
     - The reference must start from a VDD ramp with every node discharged. A transient bench ramps VDD from 0 V, fast and slow, at ss and -40 C and at ff and 125 C, and fails unless Iq and OUT reach their normal values. A fault removes the leg. The leg's length must lie inside one bin of the native model (not on the 0.6 um edge), because at the edge the simulator's compatibility mode picks the bin and the current changes by a factor of five.
     - Not built yet: the reference, the ramp bench and the leg-removed fault come with the amplifier and stay under ``torab:cell:acbc`` in ``signoff/pending``.
   * - S2
     - serious
     - The 50 dB PSRR row at 10 kHz cannot be met by sizing. With v1 following the supply through Cm, PSRR is 2 pi f Cm / gm1, which is 40.0 dB at tt (12.6 uS, 2.0 pF) and 36.6 dB at ss (9.45 uS, 2.23 pF), both by hand and from the small-signal deck of the study "Supply rejection at 10 kHz". Meeting 50 dB this way needs a unity-gain frequency of 3.2 MHz, which leaves about 32 degrees of phase margin with the planned non-dominant poles, and moving those poles needs about 64 uA in the output stage alone, over the 60 uA limit.
     - A branch outside the signal path that supplies the ripple current of Cm to v1, or an equivalent structure, sized for 50 dB at every corner, with its phase, offset and current in the budgets.
     - Still open: the psrr bench and the branch are not built. The stretch row psrr_10k stays in ``signoff/pending`` with this reason.
