# Layout of the group cells

Every cell is drawn from the sizing record in the style that the README describes under "Drawing": shared gate, strip and jumper cells placed as arrays, one implant rectangle for each ring's rows, and rings as two arrays of one tap tile. Each cell passes drc (KLayout and Magic), lvs with pins and sizes, pex, lef and rebuilt in `signoff run signoff/acbc.toml`, the layout check (`make check-layout`) and the junction check (`make check-junctions`, every net within 5 percent and in practice equal).

## Cells

The GDS sizes are those that `torab build` prints, the areas those of the sign-off run of `make check` (figure CELL.area_um2, the cell's bounding box). The earlier figures are from the drawing before the shared cells, at the sizing record of that time (commit e63ded3). The load has been redrawn since at its new sizing. The column "GDS before the signal cells" gives the sizes of commit eba25f6, before the three signal-path cells and the changes of the GDS writer below.

| cell | rings | rows | area before (um2) | area now (um2) | GDS before (bytes) | GDS before the signal cells (bytes) | GDS now (bytes) |
|---|---|---|---|---|---|---|---|
| ptap_ring | p-tap VSS | 1 | 80.7 | 87.7 | 5,338 | 3,102 | 2,688 |
| nwell_ring | n-well VDD | 1 | 82.7 | 89.3 | 5,406 | 3,166 | 2,736 |
| pair | n-well TAIL inside p-tap VSS | 2 | 1,494.6 | 1,555.4 | 17,966 | 5,690 | 5,076 |
| sinks | p-tap VSS | 1 | 2,088.5 | 2,167.3 | 8,340 | 3,426 | 2,984 |
| load | n-well VDD | 1 | 887.7 | 918.7 | 7,700 | 3,328 | 2,892 |
| pmirror | n-well VDD | 2 | | 1,327.1 | | 4,208 | 3,748 |
| nmirror | p-tap VSS | 2 | | 1,922.2 | | 4,912 | 4,388 |
| reference | p-tap VSS, n-well VDD | 2 and 2 | | 3,021.1 | | 9,394 | 8,466 |
| startup | p-tap VSS twice, n-well VDD | 1, 1 and 1 | | 2,702.2 | | 7,860 | 6,836 |
| cascodes | p-tap VSS | 1 and 1 | | 296.9 | | | 5,502 |
| gain | p-tap VSS | 1 | | 291.6 | | | 3,152 |
| output | p-tap VSS, n-well VDD twice | 1, 2, and 1 and 1 | | 3,219.1 | | | 8,860 |
| mim_cm | none | | 2,464.6 | 2,464.6 | 846 | 830 | 734 |
| mim_ca | none | | 1,499.4 | 1,499.4 | 846 | 830 | 734 |

The redrawn cells grew by 2 to 9 percent in area, because a ring's inner box is rounded up to whole 0.5 um tiles.

## Signal-path cells

The cascode, gain and output cells complete the plan's groups, so every device of the sizing record now sits in exactly one group cell (`make check-hierarchy`). A ring may hold several bands of rows stacked bottom up: a band is one row, or two rows that share a rail as before, and the bands of one ring may differ in finger size, buses and rail. Each band's rail and buses leave to the right like those of a ring of their own, and one set of implants covers the diffusion of every band of a ring.

- `cascodes` holds one row of the four cascodes on ncas. M15 and My share the drain strip on n1a, M16 and Mx the one on v1, with a dummy between the two pairs, so M15 and M16 face their drains the same way, as do Mx and My, and v1 and n1a each carry one strip. MBC, the diode on ncas at 0.42/1.7 um, is a second band of one row below, in the same p-tap ring. Seven buses (NCAS, N1A, V1, F1, F2, XS, YS) run over the cascode row, because each source is a net of its own.
- `gain` holds Mi0, M2 and Ma interdigitated in one row of seven fingers on vi. M2 has the odd count and takes the left end, so its end drain shares a strip with the left dummy, which puts the dummy's half of that strip and its gate overlap on v2.
- `output` holds M3 in a p-tap ring at the bottom, M20 and Ma0 on pbias in two rows in an n-well ring above it, and a second n-well ring at the top. That ring holds the diode Ma1 (one narrow finger of 0.42/1 um) in a band of its own, below M30 and Mi in one row of 34 fingers on v1. The plan puts all these pfets in one n-well ring, but a ring around the three bands left the upper row of M20 and Ma0 more than 15 um from any n-tap, and Magic's latch-up rule LU.3 failed at seven points of that row. The two rings are on VDD and sit 1.4 um apart, as two sections of one cell do. M20, Ma0 and Ma1 stay beside M3 and M30, within a few microns of the v2 and va pins.

M3 is 2 fingers of 5.47/0.15 um. At a gate that short the usual 0.5 um strips would bring a strip's met1 jumper within 0.005 um of the gate contact beside it (met1.2 asks 0.14 um), and a dummy's li1 tie onto the strip across its gate. A row therefore widens its strips to keep a finger pitch of at least 1 um, which gives M3 strips of 0.85 um (cell `s5470w850`). The poly of such a short gate rises 0.1 um above the diffusion before its head widens to hold the contact. Only OUT and VSS carry the wider strips. Every gate of 0.5 um or more keeps its 0.5 um strips.

## GDS budget and placement

`make` places every group cell and MIM cell in the plan's floorplan without routing (`torab::cells::placement`) and writes the placement as one GDS library, `build/gds/acbc_place.gds`, in which every shared cell is written once, as the amplifier's file will be. The build reads the written file back, checks that its top cell places every cell of the amplifier, and fails when it exceeds 38,000 bytes, which leaves about 11 KB for the routing and power under the amplifier's 49,000-byte budget.

With the three signal-path cells, the cells that the amplifier places came to 42,700 bytes in one library at first. These changes, made and measured in this order, brought the placement under the budget, and none of them changes a cell's function:

| step | library (bytes) |
|---|---|
| the twelve cells as first drawn | 42,700 |
| every shape whose narrow side is an even number of nanometres written as a path of two points (48 bytes) rather than a boundary (64 bytes), and no path type on any path, as 0 is the default | 39,606 |
| pin shapes written the same way, and one set of implants for all the bands of a ring | 38,358 |
| M30 and Mi in one row instead of two, which saves the second row's buses and the straps between the rows | 37,512 |
| the output cell's second n-well ring (LU.3, above) | 37,760 |
| the placement's top cell with its 13 references | 38,278 |
| each rail on a ring's net tied to the ring by one via on the left instead of one on each side, as the rail crosses the right side on met2 on its way to its pin or riser | 37,836 |

A shape with an odd side in nanometres stays a boundary, because a path's centre line must lie on the grid. The placement file now takes 37,836 bytes (`make` at the commit of this note). Its bounding box is 280.47 x 168.43 um, 47,239 um2, against the 30,000 um2 of the stretch row area, which stays open in `signoff/pending`.

| column | cells, top to bottom (left to right for the strip) | width (um) |
|---|---|---|
| left | load, cascodes, pair, sinks, nmirror | 157.6 |
| middle | mim_cm for Cm (flipped), mim_cm for Cx, mim_ca for Ca (flipped) | 55.4 |
| right | output (flipped), gain (flipped) | 64.7 |
| bottom strip | pmirror, reference, startup | 250.3 in all |

Every cell keeps a halo of 0.7 um, so two neighbours stand 1.4 um apart, and the placement refuses two cells whose halos overlap and a floorplan that leaves out an instance of the amplifier. The columns stand on one base line above the bottom strip, which puts Ca and the gain cell at the same level. A group cell has its pins on its right edge, so the output and gain cells are flipped left to right and face Ca with their pins. Ca and Cm are flipped too, which puts their bottom plates (va and OUT) on the edges that face the output and gain cells. The OUT bus of the output cell still reaches the cell's right edge, where M30 and M3 lie next to the amplifier's OUT pin.

The width is set by the sinks' single row of 157.6 um in the left column and by the bias cells' strip of 250 um below. Both are the levers for the area row: the sinks in two rows would take the left column to about 90 um, and the startup cell's pull-up stack of three 20 um gates in one row makes it 109.6 um wide.

## Native device

MSU, the nfet_03v3_nvt of the start-up leg, sits in a p-tap ring of its own. Its row is a dummy, MSU and a dummy, and each dummy is shorted whole to its inner strip (the left one on PGATE, the right one on NGATE), because a native nfet conducts at a gate-source voltage of zero. A dummy tied to VSS in the usual way would draw the currents below from PGATE or NGATE, which is as much as the reference's own 0.49 uA branch or more. These figures were run on the kit's combined models (bin ntvnative_model.7) at W/L 0.5/0.8 um with the gate and source at 0 V and the drain at 0.6 V.

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 36.3 nA | 233 nA | 938 nA |
| ss | 6.2 nA | 72.6 nA | 451 nA |
| ff | 151 nA | 607 nA | 1.74 uA |

Magic's technology and the kit's KLayout LVS deck read the device from these layers, and the sign-off LVS matches it as sky130_fd_pr__nfet_03v3_nvt. Without LVID, Magic reads an nfet_05v0_nvt, without LVTN an nfet_g5v0d10v5 and without HVI an nfet_01v8_lvt. The mask flow generates hvntm, so it is not drawn.

| layer | GDS | drawn |
|---|---|---|
| nsdm | 93/44 | diffusion + 0.125 um |
| lvtn | 125/44 | diffusion + 0.18 um |
| hvi | 75/20 | diffusion + 0.185 um, up to the top of the gate heads |
| lvid | 81/60 | each gate + 0.1 um |

The sign-off DRC runs the kit's manufacturing deck and Magic's full rules, and neither checks the thick-oxide rules of the front-end deck. The crate's own check (`torab::thick_oxide`, run by `torab build` on every cell) stands in for these, and `signoff/pending` keeps the gap open as a tool row.

| rule | value | drawn |
|---|---|---|
| hvpoly.13, gate length | 0.5 um or more | 0.8 um (the model covers 0.5 to 0.9 um) |
| hvpoly.14, poly over hvi | wholly inside | hvi reaches the top of the heads |
| hvdifftap.22, hvi around the diffusion | 0.18 um | 0.185 um |
| hvdifftap.23, hvi to thin-oxide diffusion and tap | 0.18 um | 0.515 um to the ring, which is an ordinary p-tap ring outside hvi |
| lvtn.4b, lvtn around the gate | 0.18 um | 0.18 um |
| native marker | lvid over every thick gate | each gate + 0.1 um |
