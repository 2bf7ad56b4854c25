# Layout of the group cells

Every cell is drawn from the sizing record in the style that the README describes under "Drawing": shared gate, strip and jumper cells placed as arrays, one implant rectangle for each ring's rows, and rings as two arrays of one tap tile. Each cell passes drc (KLayout and Magic), lvs with pins and sizes, pex, lef and rebuilt in `signoff run signoff/acbc.toml`, the layout check (`make check-layout`) and the junction check (`make check-junctions`, every net within 5 percent and in practice equal).

## Cells

The GDS sizes are those that `torab build` prints, the areas those of the sign-off run of `make check` (figure CELL.area_um2, the cell's bounding box). The earlier figures are from the drawing before the shared cells, at the sizing record of that time (commit e63ded3). The load has been redrawn since at its new sizing.

| cell | rings | rows | area before (um2) | area now (um2) | GDS before (bytes) | GDS now (bytes) |
|---|---|---|---|---|---|---|
| ptap_ring | p-tap VSS | 1 | 80.7 | 87.7 | 5,338 | 3,102 |
| nwell_ring | n-well VDD | 1 | 82.7 | 89.3 | 5,406 | 3,166 |
| pair | n-well TAIL inside p-tap VSS | 2 | 1,494.6 | 1,555.4 | 17,966 | 5,690 |
| sinks | p-tap VSS | 1 | 2,088.5 | 2,167.3 | 8,340 | 3,426 |
| load | n-well VDD | 1 | 887.7 | 918.7 | 7,700 | 3,328 |
| pmirror | n-well VDD | 2 | | 1,327.1 | | 4,208 |
| nmirror | p-tap VSS | 2 | | 1,922.2 | | 4,912 |
| reference | p-tap VSS, n-well VDD | 2 and 2 | | 3,021.1 | | 9,394 |
| startup | p-tap VSS twice, n-well VDD | 1, 1 and 1 | | 2,702.2 | | 7,860 |
| mim_cm | none | | 2,464.6 | 2,464.6 | 846 | 830 |
| mim_ca | none | | 1,499.4 | 1,499.4 | 846 | 830 |

The redrawn cells grew by 2 to 9 percent in area, because a ring's inner box is rounded up to whole 0.5 um tiles. One GDS file that holds the nine cells the amplifier places (all but the two ring cells), with every shared cell once, takes 29,380 bytes against the budget of 38,000. The cascode, gain and output cells still have to fit in the remaining 8,620 bytes. Ma1 in the output cell has a finger size of its own (0.42/1 um) since the sizing for the wiring budget, and its finger cell counts against that remainder too. The build refuses a library over the budget.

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

## Cells that are long

The sinks (157.6 um) and the load (88.7 um, 13 fingers of 4/2.5 um on each side since the sizing for the wiring budget) are one row each, and the startup cell is 109.6 um wide because its pull-up stack has three fingers of 20 um length with a dummy at each end. The floorplan's left column is about 45 um wide at the pair, so the sinks and the load will need two rows each when the amplifier is placed.
