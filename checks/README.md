# Layout check

The layout check reads the built GDS of a cell together with its LEF abstract and a short hand-written expectation, and checks what the rule decks do not see: that every guard ring is closed, holds devices and sits on its own net, that every device lies in a ring, that every device row ends in a dummy at both sides, that the LEF pins are the pins labelled in the GDS and that every label sits on its metal and, for a port, on its LEF pin. It is written in Python with KLayout's `klayout.db` module and needs neither the PDK nor the sign-off tools.

## Running the check

Build the views and check every cell of `checks/layout.toml` with:

    make check-layout

`PYTHON_EXE` must name a Python 3.11 or later that can import `klayout.db`. If it is not set or does not name an executable, the target stops with a message and fails.

You can also run the script on its own, for example on a copy of the views:

    $PYTHON_EXE checks/layout_check.py --expect checks/layout.toml --gds build/gds --lef build/lef pair ptap_ring

| argument | meaning |
|---|---|
| `--expect FILE` | the expectation file |
| `--gds DIR` | folder holding `NAME.gds`, whose top cell must be named `NAME` |
| `--lef DIR` | folder holding `NAME.lef`, which must contain `MACRO NAME` |
| `NAME ...` | the cells to check, every cell of the expectation file when none is given |

## Expectation file

Each cell has a table with exactly three keys:

    [cell.pair]
    rings = [ { tap = "n", net = "TAIL" }, { tap = "p", net = "VSS" } ]
    rows = 2
    probes = []

| key | meaning |
|---|---|
| `rings` | one entry per guard ring, with `tap` set to `"p"` (tap under psdm) or `"n"` (tap under nsdm) and `net` set to the net the ring must carry |
| `rows` | the number of device rows, a whole number |
| `probes` | the texts of the probe labels of the cell, each listed once, such as `["rs"]` |

Rings of the same tap kind are matched to the drawn rings from the smallest bounding box up, so list them in that order. Two rings with bounding boxes of equal area are taken from the lower one first, and from the left one when they are level. A nested ring always has the smaller bounding box, so the inner ring of a nested pair comes first. A cell without rings or rows, such as a MIM capacitor, has `rings = []` and `rows = 0`, and a cell without probe labels has `probes = []`. A missing key, an unknown key or a value of the wrong type stops the run.

## What is checked

Shapes are collected through the whole hierarchy of the top cell. Text labels are read only from the top cell, on datatype 5 of li1 and met1 to met4, and each label names the net of the metal under it. A label whose point lies inside a pin shape of the top cell on the same metal (datatype 16, edges included) is a pin label, and every other label is a probe label. A probe label names an inner net for benches that run on the extracted netlist, and it must not become a LEF pin.

Nets are extracted with this connectivity: licon joins li1 to tap, to poly and to the source and drain pieces, mcon joins li1 to met1, and via1 to via3 join met1 up to met4 (via3 also reaches capm). Diffusion that is not tap is split by poly into source and drain pieces, so a gate is never on the net of the diffusion around it. A gate is poly over such diffusion.

| check | passes when |
|---|---|
| ring count | the merged tap splits into as many p-tap and n-tap pieces as the expectation lists. Every piece must lie wholly under psdm or wholly under nsdm. |
| ring shape | each ring is one polygon with exactly one hole, and the hole holds at least one gate. An n-tap ring must also lie inside nwell. |
| gates in rings | every gate of the cell lies in the hole of at least one listed ring, so rings may sit side by side or nested |
| ring net | the ring is on a net that carries the expected label and no other, and every label with that name is on the same net |
| row count | the merged diffusion (not tap) splits into as many rows as the expectation gives |
| dummies | in every row the leftmost and the rightmost gate are on the same net as the source or drain piece on their outer side |
| probe labels | every probe label text is listed in `probes`, and every listed text is found on at least one probe label |
| probe metal | every probe label has drawn metal of its own layer under its point |
| LEF pins | the LEF parses and its `MACRO NAME` holds exactly one PIN for every pin-label text of the GDS top cell, and no other PIN |
| pin places | every pin label lies inside a RECT of its own LEF pin on its own layer, edges included, and has drawn metal of that layer under its point |

The LEF is parsed strictly. Keywords must be upper case, every PIN, PORT, OBS and MACRO must be closed by its own END, every statement must end in `;`, a RECT must have four coordinates and the file must end with `END LIBRARY`. In a PORT every RECT must follow a LAYER, and RECT ITERATE is refused. Anything the parser does not know, such as a layer or via definition, is reported as a stray token. LEF coordinates are rounded to whole nanometres and compared exactly with the label points, so the GDS must have a database unit of 1 nm.

## Output

The check prints one line per check of each cell as it runs, and a last line that counts the cells:

    pair: ring n TAIL closed around 44 gates, inside nwell, on TAIL
    pair: gates: all 44 inside a listed ring
    pair: FAIL row 2 at (6.205, 18.305)-(39.705, 28.305) um has no dummy at the right end: ...
    layout check: 2 cells passed, 1 failed

A line with `FAIL` after the cell name is a failed check. Every failing ring, gate, row end and label is reported, not only the first. Coordinates are in um, in the frame of the top cell, and a bounding box is given as (left, bottom)-(right, top).

| message | meaning |
|---|---|
| `rings: N p-tap found, M expected` | a ring is missing, split into pieces or extra, and the found pieces are listed |
| `tap at BOX is not covered by exactly one of psdm and nsdm` | a tap piece has no implant, or both, over part of it |
| `ring p VSS not found` | no drawn ring is left to match this entry |
| `ring ... is open, its tap has no hole` | the ring has a gap, even of one grid step, or a missing side |
| `ring ... is not one ring, its tap has N holes` | the tap crosses the inside of the ring |
| `ring ... holds no gate in its hole` | the ring encloses no device |
| `gate at BOX lies in the hole of no listed ring` | a device sits outside every ring, or in a ring that is open or was not matched |
| `ring ... is not inside nwell` | part of an n-tap ring has no nwell under it |
| `ring ... is on the wrong net: expected VSS, found ...` | the ring carries another label, labels shorted together (`nets A, B shorted together`) or none (`an unlabelled net`) |
| `ring ... found a piece of VSS cut off from that pin` | the ring is labelled correctly but is not connected to the named pin of its own net |
| `ring ...: its VSS label at POINT has no met1 under it` | a label of the ring's net floats |
| `rows: N found, M expected` | rows are missing, merged or split |
| `row ... has no gate` | a diffusion region has no poly across it |
| `row ... has no dummy at the left end: the gate at x = X um is not tied to its outer strip` | the end gate is on another net than the strip outside it, for example because its li1 tie is missing |
| `row ... has no dummy at the right end: the gate at x = X um has no diffusion beyond it` | the row ends in a gate instead of a strip |
| `LEF ... not found`, `cannot be read`, `does not parse: ...` | the LEF is missing or broken, and the line of the first error is given |
| `LEF ... has no MACRO NAME` | the LEF describes other cells |
| `LEF pin NAME has no pin label in the GDS` | the LEF has a pin whose label is missing, moved off its pin shape or placed on another metal |
| `pin label NAME at POINT has no LEF pin` | a label on a pin shape names a net that the LEF lacks |
| `pin label NAME at POINT lies on no met2 RECT of LEF pin NAME` | the label and its pin shape are not where the LEF puts that pin, or the LEF gives the pin on another layer |
| `pin label NAME at POINT has no met2 under it` | the pin shape has no drawn metal under the label |
| `probe label NAME at POINT is not listed in probes` | a label outside every pin shape is not in the expectation, for example a port label moved off its pin |
| `listed probe NAME has no label without a pin shape` | a listed probe label is missing, or it sits on a pin shape |
| `probe label NAME at POINT has no met2 under it` | a probe label floats |
| `NAME: cannot check, ...` | the GDS is missing, unreadable, not in 1 nm database units or has no top cell named NAME, or the check stopped on an internal error |
| `layout check: cannot run, ...` | the expectation file is missing or garbled, a cell name is unknown, or `klayout` cannot be imported |

## Exit codes

| code | meaning |
|---|---|
| 0 | every check of every cell passed |
| 1 | at least one check failed, and every cell could be checked |
| 2 | the run could not start or at least one cell could not be checked |

## Limits

The check compares nets, not shapes, so it does not care which layer ties a dummy gate to its strip. It will therefore accept an end gate whose own function ties it to the outer strip, for example a diode-connected device. It will also accept a dummy whose gate and outer strip are tied together but float as a pair. Ring width, spacing and enclosure rules are left to DRC. Any extra tap piece, such as a body strip inside a row, is counted as a ring of its kind. Two rings on one net must be joined inside the cell, because every label of a ring's net must be on that ring's net. A probe label counts as a name of the net under it, so a probe on the net of a ring makes that ring fail as shorted. Only the RECTs of a LEF pin are read, so a port label on a POLYGON of its pin fails. A pin shape without a label is not reported.
