# Schematic of the amplifier from group cells

The amplifier's schematic `cells/acbc.spice` now instantiates the ten group cells (pair, sinks, load, cascodes, gain, output, pmirror, nmirror, reference and startup) and the three MIM instances (Cm and Cx from `mim_cm`, Ca from `mim_ca`), and holds no kit device of its own, so its hierarchy is the layout's. Before, it placed the pair, sinks, load and MIM cells and one kit instance for each finger of every other device, each with the junctions of a row of its own and without dummies. `make check-hierarchy` holds the committed netlists to this: no loose kit device or other element in the amplifier, and every device of the sizing record in exactly one group cell with its fingers, finger size and nets.

The change must not move the schematic's figures. The operating point at all 18 points, the loop rows at tt, ss and ff and the offset sigma at tt were run on both schematics, each in a clone of its own commit:

    signoff sim signoff/acbc.toml op --schematic --at temp=-40,27,125 --at vdd=1.08,1.2
    signoff sim signoff/acbc.toml loop --schematic --samples 0
    signoff sim signoff/acbc.toml offset --schematic --corner tt

"Before" is commit eba25f6, "after" the commit of this note. The operating points were set against each other with `torab op-compare --before DIR --after DIR`, which reads the run folders of both (`build/signoff/acbc.sim.op/spec/op`).

## Loop rows

At 27 C and 1.2 V:

| corner | DC gain (dB) | UGF (MHz) | PM (deg) | Iq (uA) |
|---|---|---|---|---|
| tt | 99.226, 99.226 | 0.84928, 0.84798 (-0.15 %) | 64.027, 64.053 (+0.04 %) | 47.525, 47.525 |
| ss | 100.58, 100.58 | 0.66495, 0.66408 (-0.13 %) | 67.782, 67.801 (+0.03 %) | 41.064, 41.064 |
| ff | 96.952, 96.951 | 1.0815, 1.0796 (-0.18 %) | 59.566, 59.599 (+0.06 %) | 54.778, 54.772 (-0.01 %) |

Every loop figure agrees within 0.5 percent. The unity-gain frequency falls by 0.13 to 0.18 percent, the size of the capacitance that the dummies beside the drains add: a dummy's gate overlap and half of a shared strip on v2, vi, va, OUT and the bias nets.

## Operating point

Of 5,292 figures at the 18 points (every node voltage, Iq, OUT - INP, and the current, |Vds|, |Vdsat|, gm, gds, cgg and |cgd| of every device), every figure at -40 C and 27 C agrees within 0.02 percent (largest: id of Mi at ff, 27 C, 1.08 V). 103 figures at 125 C move by more than 0.5 percent: 98 at ff, 4 at tt and 1 at ss.

| point | largest move (%) | figure |
|---|---|---|
| tt 125 C 1.08 V | 0.589 | cgd_m14 |
| tt 125 C 1.2 V | 0.535 | cgd_m14 |
| ss 125 C 1.08 V | 0.609 | offset_mv |
| ss 125 C 1.2 V | 0.496 | offset_mv |
| ff 125 C 1.08 V | 2.308 | cgd_m14 |
| ff 125 C 1.2 V | 2.107 | cgd_m14 |

At ff, 125 C and 1.08 V the largest moves are |cgd| of the sinks M13 and M14 (-2.3 and -2.2 percent), |cgd| and gds of the pair (+1.8 and +1.7 percent), the currents of Mi, M30 and M3 (-1.3 percent) and Iq (49.51 to 49.13 uA, -0.78 percent). The nodes behind them move by a few millivolts: ncas by +1.6 mV, f1 and f2 by +1.5 mV, v1 by +1.4 mV, xs and ys by +1.2 mV, va by +0.8 mV and v2 by -0.8 mV.

The cause is the dummies. The group cells end every row in a dummy and draw one between runs of different source nets, and the schematic now lists them all, where the loose fingers before had none. A dummy beside a drain is an off device whose drain and junction leak into that drain, which matters only when the leakage nears the bias currents of 0.2 to 1.75 uA, at 125 C and most at ff. A run at ff, 125 C, 1.08 V and 1.2 V of the new schematic with the dummies of the seven new cells deleted (the pair, sinks and load had theirs before too) gives back the old figures: all 588 figures within 0.054 percent of commit eba25f6 (largest: id of Mx). The dummies stay, because the layout draws them and the extracted netlist will hold them.

## Offset sigma

The offset sigma at tt over 40 samples moved from 1.906 mV to 1.857 mV (-2.6 percent), more than 0.5 percent, and the spread of Iq over the same samples from 4.36 to 3.86 uA. Neither can come from the circuit: every current, gm and gds at tt, 27 C and 1.2 V, which set how the mismatch of each device reaches the offset and Iq, agrees within 0.01 percent, and so does the offset budget of the note "Operating point of the ACBC amplifier", which is worked from them without samples. What differs is the draws. The kit's mismatch parameters are drawn for each device as ngspice expands the netlist, and the new hierarchy expands the devices in another order and adds the dummies of seven cells, each with draws of its own, so the 40 fixed-seed samples no longer give each device the draw it had. The pair, sinks and load, which set most of the offset, come first in both netlists, and the bias devices, which set most of the spread of Iq, moved. A sigma from 40 samples has a standard error of about 11 percent of itself (1 / sqrt(78)), so both moves lie well inside the sampling error.
