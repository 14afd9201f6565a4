# The cell set

Ten cells: inverters at 1x and 4x drive, a NAND2, a NOR2 and a buffer, each in standard Vt
(`sky130_fd_pr__nfet_01v8` / `pfet_01v8`) and in lvt (`nfet_01v8_lvt` / `pfet_01v8_lvt`). The name
gives the drive and the flavour: `INV_X4` is four times `INV_X1`, `_LVT` is the lvt variant. Each is
declared once, in `cells.toml`, and committed as one netlist a file in `tests/cases/`, pins as the
kit names them (A, B, Y or X, VPWR, VGND, VPB, VNB).

## Sizes, and why

| cell | NMOS w/l (um) | PMOS w/l (um) | sites | the kit's cell of these widths |
|---|---|---|---|---|
| INV_X1 | 0.65/0.15 | 1.00/0.15 | 3 | inv_1 |
| INV_X4 | 4 x 0.65/0.15 (nf 4) | 4 x 1.00/0.15 (nf 4) | 5 | inv_4 |
| NAND2_X1 | 0.65/0.15 twice in series (A next to Y) | 1.00/0.15 twice in parallel | 3 | nand2_1 |
| NOR2_X1 | 0.65/0.15 twice in parallel | 1.00/0.15 twice in series (B next to Y) | 3 | nor2_1 |
| BUF_X1 | 0.52/0.15, 0.52/0.15 | 0.79/0.15, 0.79/0.15 | 3 | buf_1 |
| `*_LVT` | the same, nfet_01v8_lvt, l 0.15 | the same widths, pfet_01v8_lvt, l 0.35 | +1 (INV_X4_LVT +2) | none |

- **Standard Vt.** The widths of the kit's cell of the same function and drive (read from its
  netlists), so that the kit's tables are a fair reference, and the hd row's PMOS finger of at
  most 1.0 um (every hd cell's). The brief's PMOS is `pfet_01v8`, where the kit's cells use
  `pfet_01v8_hvt`: at 1.8 V the standard-Vt PMOS carries 1.37x the hvt's current (1.0/0.15,
  Vgs = Vds = 1.8 V, tt, 25 C: 183 against 134 uA), which brings the PMOS near the NMOS's drive
  (0.65 um nfet_01v8: 295 uA) and rise and fall delays near equal. The price is that rising outputs
  are 25 to 33 % faster than the kit's tables (the unmet list has the arcs where that passes 25 %).
- **INV_X4** is four fingers a type on one diffusion strip (S G D G S G D G S), declared as one
  device with nf = 4 and w the total width. Measured: the kit's models take w as the total over
  the fingers and bin on w/nf (w = 2.6, nf = 4 draws the same current as four 0.65 um devices to
  all six digits; w = 0.65, nf = 4 finds no bin).
- **NAND2 and NOR2** order their series stacks as the kit's cells do: the NAND2's A drives the
  NMOS next to the output, the NOR2's B the PMOS next to the output (the faster input of a stack is
  the one whose internal node is already near the rail).
- **lvt.** Each lvt cell keeps every width of its standard-Vt cell, so that it drops into the same
  netlist position with the same pins and function (a leakage-for-speed swap). The lvt PMOS has no
  model bin below L = 0.35 um, so its L is 0.35; the lvt NMOS stays at 0.15. Measured at tt, 25 C,
  1.8 V: `pfet_01v8_lvt` 1.0/0.35 carries 0.88 of the current of `pfet_01v8` 1.0/0.15 (162 against
  183 uA) and `nfet_01v8_lvt` 1.17x `nfet_01v8`'s, so an lvt cell's falling output is faster than
  its standard-Vt cell's and its rising output slightly slower; its input capacitance is larger
  (the longer PMOS gate: INV_X1_LVT 3.27 fF against INV_X1's 2.14 fF).
- **Footprint.** Sites of the kit's hd row (`unithd`, 0.46 x 2.72 um): the kit's cell of the same
  widths (inv_1, nand2_1, nor2_1, buf_1: 3 sites; inv_4: 5). An lvt cell's PMOS gates are each
  0.20 um longer along its strip: it takes ceil(0.20 x gates in a strip / 0.46) sites more (one,
  two for INV_X4_LVT's four fingers). ABC, which maps by area, then prefers the standard-Vt cells.

## Junctions

The kit's transistor models default AD/AS/PD/PS to zero: no drain capacitance at all. Each
source/drain is given the diffusion its layout must have, for one strip a type with the gates in a
row: a contacted end region 0.28 um long (contact to gate 0.05, licon.11; contact 0.17, licon.1;
diffusion beyond the contact 0.06, licon.5c), a contacted region between two gates 0.27 um, an
uncontacted one between series gates 0.21 um (poly spacing, poly.2). Area = w x length, perimeter
= 2 (w + length); a region shared by two devices is split half to each, one between two fingers of
one device is that device's whole.

## The device table, and the netlists checked against it

`cells.toml` lists every transistor: name, model, drain, gate, source, bulk, w (total), l, nf,
ad, as, pd, ps. It is read by two sides that must not share a fault:

- `partivolt.char.cells.check_netlist` compares the committed netlist, the one the characteriser
  simulates, with the table device by device, as LVS compares properties: ports and their order,
  a missing or an extra device, model, gate and bulk, drain and source (interchangeable, their
  junctions with them), w, l, nf and the four junction values. The library build refuses a netlist
  with any mismatch before it simulates anything (`build_library`); the test records a figure
  `devices.<cell>` for each committed netlist and a case that must fail for each kind of mismatch.
- The validation decks (held-out transients, DC truth tables, AC pin capacitance) simulate a
  netlist written from the table into their run folder (`reference_netlist`), never the committed
  file. Planted fault (c), one NAND2 pull-down L doubled in the committed netlist, is then caught by
  the held-out figures of both NAND2 arcs (and by the device check), where the kit median alone
  moved only from -0.6 % to +20 % against its 25 % bound.

## References of each cell

| cell | held-out (5 % or 2 ps) | second reference |
|---|---|---|
| standard Vt | its table netlist at 10 points between the indices | the kit's cell (inv_1, inv_4, nand2_1, nor2_1, buf_1): median error a table, 25 % |
| lvt | its table netlist, lvt models | its standard-Vt twin (`lvtref`, below) |

The kit ships no lvt cells. An lvt cell's second reference is its **standard-Vt twin**: the same
device table with each lvt model replaced by its standard-Vt model (the PMOS stays at L = 0.35),
simulated at the lvt cell's held-out points. It shares neither the lvt netlist nor the lvt models.
Its bound is the speed-up's direction and measured range, by the network that drives the edge
(`partivolt.validate.lvtref`): the lvt PMOS 1.0/0.35 carries 2.4x the current of the standard-Vt
PMOS of the same size, so a rising output of the lvt cell takes 0.40 to 0.71 of its twin's time
(medians over the full grid of the five cells at tt_025C_1v80); the lvt NMOS carries 1.17x, so a
falling output takes 0.80 to 1.03 (BUF_X1_LVT's fall 0.55: its first stage rises). The medians of
lvt / twin must lie in 0.30 to 0.80 for rising outputs and 0.45 to 1.15 for falling ones: a table
twice or half its value leaves the range, as does an lvt cell no faster than its twin on a rising
output. The twin's windows are three times the lvt cell's (its PMOS carries 1/2.4 of the current);
the settle check proves each.

Pin capacitance (AC, every side state), function (DC truth table) and timing sense (held-out
transients) are checked for every pin and arc of all ten cells, against the table's netlist.

## Negative delays

A cell whose output starts to move before its input crosses 50 % has a negative cell delay. It
happens with a weak pull-up under a slow input into a small load: the NMOS turns on at its
threshold, long before the input reaches 50 %, and wins against a weak PMOS. Measured here at
tt_025C_1v80: INV_X4 cell_fall down to -14 ps, INV_X1_LVT -36 ps, INV_X4_LVT -56 ps, NOR2_X1_LVT
B->Y -66 ps (1.5 ns input, 0.5 fF). Liberty and OpenSTA take negative delays; the lint refuses a
negative transition or capacitance, never a measured negative delay, and nothing is clamped.
