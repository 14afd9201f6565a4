# The cell set

Ten cells: inverters at 1x and 4x drive, a NAND2, a NOR2 and a buffer, each in standard Vt
(`sky130_fd_pr__nfet_01v8` / `pfet_01v8`) and in lvt (`nfet_01v8_lvt` / `pfet_01v8_lvt`). The name
gives the drive and the flavour: `INV_X4` is four times `INV_X1`, `_LVT` is the lvt variant. Each is
declared once, in `cells.toml`, and committed as one netlist a file in `tests/cases/`, pins as the
kit names them (A, B, Y or X, VPWR, VGND, VPB, VNB).

## Sizes, and why

| cell | NMOS w/l (um) | PMOS w/l (um) | sites | the kit cell it drops in for (its widths) |
|---|---|---|---|---|
| INV_X1 | 0.65/0.15 | 0.71/0.15 | 3 | inv_1 (0.65, 1.00) |
| INV_X4 | 4 x 0.65/0.15 (nf 4) | 4 x 0.71/0.15 (nf 4) | 5 | inv_4 (4 x 0.65, 4 x 1.00) |
| NAND2_X1 | 0.65/0.15 twice in series (A next to Y) | 0.71/0.15 twice in parallel | 3 | nand2_1 (0.65, 1.00) |
| NOR2_X1 | 0.65/0.15 twice in parallel | 0.74/0.15 twice in series (B next to Y) | 3 | nor2_1 (0.65, 1.00) |
| BUF_X1 | 0.52/0.15, 0.52/0.15 | 0.58/0.15, 0.58/0.15 | 3 | buf_1 (0.52, 0.79) |
| `*_LVT` | the same, nfet_01v8_lvt, l 0.15 | the same widths, pfet_01v8_lvt, l 0.35 | +1 (INV_X4_LVT +2) | none |

- **Standard Vt.** Each cell is the drop-in its name promises for the kit's cell of the same
  function and drive (inv_1, inv_4, nand2_1, nor2_1, buf_1), so that the kit's tables are a fair
  reference. The cell set's PMOS is `pfet_01v8`, where the kit's cells use `pfet_01v8_hvt`: at
  1.8 V the standard-Vt PMOS carries 1.37x the hvt's current (1.0/0.15, Vgs = Vds = 1.8 V, tt,
  25 C: 183 against 134 uA), so with the kit's widths our rising outputs came out 25 to 33 %
  faster than the kit's tables. The widths therefore follow the sizing rule below: each network's
  saturation current equals the kit cell's, which makes every PMOS 0.71 to 0.74 of the kit's
  width and leaves every NMOS at the kit's (the same `nfet_01v8`). Rise and fall now stand in the
  kit cell's proportion (inv_1: pull-up 134 uA, pull-down 296 uA), not near equal. With these widths
  the kit median holds within 25 % on every arc and entry at tt_025C_1v80, tt_100C_1v80 and
  ss_n40C_1v60 (the 16 rising-output misses of the kit's widths are gone); it misses by 0.6 to 3.6
  points on INV_X4's and NAND2_X1's cell_fall and BUF_X1's cell_fall at ss_100C_1v60 and on INV_X1's
  rise_transition at the two ff corners, where the kit's own cells, characterised the same way, are
  21.4 to 28.8 % off the same tables from their shipped netlists and 6.5 to 32.6 % from their
  layouts (the floor, docs/validation.md; unmet.toml has each miss with its floor; the test session
  at commit b7d744b). Every PMOS finger stays under the hd row's 1.0 um.
- **INV_X4** is four fingers a type on one diffusion strip (S G D G S G D G S), declared as one
  device with nf = 4 and w the total width. Measured: the kit's models take w as the total over
  the fingers and bin on w/nf (w = 2.6, nf = 4 draws the same current as four 0.65 um devices to
  all six digits; w = 0.65, nf = 4 finds no bin).
- **NAND2 and NOR2** order their series stacks as the kit's cells do: the NAND2's A drives the
  NMOS next to the output, the NOR2's B the PMOS next to the output (the faster input of a stack is
  the one whose internal node is already near the rail).
- **lvt.** Each lvt cell keeps every width of its standard-Vt cell (the rule's widths), so that it
  drops into the same netlist position with the same pins and function (a leakage-for-speed swap).
  The lvt PMOS has no model bin below L = 0.35 um, so its L is 0.35; the lvt NMOS stays at 0.15.
  Measured at tt, 25 C, 1.8 V: `pfet_01v8_lvt` 1.0/0.35 carries 0.88 of the current of `pfet_01v8`
  1.0/0.15 (162 against 183 uA) and `nfet_01v8_lvt` 1.17x `nfet_01v8`'s. At the rule's widths the
  cells keep those ratios (the sizing run below, mean saturation current over the arcs): an lvt
  cell's pull-up carries 0.88 to 0.97 of its standard-Vt cell's (0.88 to 0.97 with the kit's
  widths), its pull-down 1.17 to 1.24x. So an lvt cell's falling output is faster than its
  standard-Vt cell's and its rising output slightly slower; its input capacitance is larger (the
  longer PMOS gate; with the kit's widths INV_X1_LVT 3.27 fF against INV_X1's 2.14 fF).
- **Footprint.** Sites of the kit's hd row (`unithd`, 0.46 x 2.72 um): the kit's cell of the same
  drive (inv_1, nand2_1, nor2_1, buf_1: 3 sites; inv_4: 5). An lvt cell's PMOS gates are each
  0.20 um longer along its strip: it takes ceil(0.20 x gates in a strip / 0.46) sites more (one,
  two for INV_X4_LVT's four fingers). ABC, which maps by area, then prefers the standard-Vt cells.

## The sizing rule

Each standard-Vt cell's pull-up and pull-down saturation currents at the spec's default corner
(tt_025C_1v80: section tt, 1.8 V, 25 C) equal those of the kit cell it drops in for, from our own DC
runs of both cells; no size is fitted to the kit's tables (`partivolt.char.sizing`,
`decks/sizing_dc.sp`).

- **The currents.** For each arc of a cell (its side inputs at their sensitising values), the
  pull-up current is what the cell sources into its output held at 0 V by a voltage source, the
  arc's input at the level that turns the pull-up on; the pull-down current is what it sinks from
  its output held at VDD, the input the other way; VPWR and VPB at VDD. A cell's figure of a network
  is the mean over its arcs. The kit's cells are simulated from its shipped plain netlists (the
  subcircuit cut from its SPICE library, ports in its order: A B VGND VNB VPB VPWR Y), ours from
  a netlist written from `cells.toml` with the candidate widths.
- **One factor a device type a cell.** Every pfet of a cell is scaled by s_p, every nfet by s_n, so
  a cell keeps the kit cell's ratios between its devices (buf_1's two stages). One ngspice process
  puts every cell side by side with its kit cell and solves all factors by secant in a `.control`
  loop (`alterparam`, `reset`, `op`): it stops when every cell's mean current is within 1e-4 of the
  kit cell's at the same operating point, after at most 12 steps (the run below took 3); a solve
  that does not converge is refused.
- **Rounding.** Each finger width is rounded to 0.01 um, the step every kit cell's transistors are
  drawn on. For INV_X4 (nf = 4) it is the finger that is rounded (4 x 0.71 = 2.84 um total): a total
  rounded on its own (2.85) would need 0.7125 um fingers, a width no kit cell draws. The rounding
  moves a cell's current by -0.43 % to +0.94 % (table below).
- **lvt.** Each lvt cell takes its standard-Vt cell's widths.

The figures, from `python -m partivolt.char.sizing --apply` (corner tt_025C_1v80) at commit e4d1510,
starting from the kit's widths (mean saturation current over the arcs, uA):

| cell | network | kit cell | ours, kit's widths | factor | ours, solved | widths, rounded (um) | ours, rounded | rounded / kit |
|---|---|---|---|---|---|---|---|---|
| INV_X1 | pull-up (pfet) | 133.73 | 182.96 | 0.713037 | 133.74 | MP 0.71 | 133.16 | 0.9957 |
| INV_X1 | pull-down (nfet) | 296.15 | 296.15 | 1 | 296.15 | MN 0.65 | 296.15 | 1.0000 |
| INV_X4 | pull-up (pfet) | 534.94 | 731.84 | 0.713037 | 534.95 | MP 2.84 (4 x 0.71) | 532.65 | 0.9957 |
| INV_X4 | pull-down (nfet) | 1184.61 | 1184.61 | 1 | 1184.61 | MN 2.60 (4 x 0.65) | 1184.61 | 1.0000 |
| NAND2_X1 | pull-up (pfet) | 133.73 | 182.96 | 0.713036 | 133.74 | MPA 0.71, MPB 0.71 | 133.16 | 0.9957 |
| NAND2_X1 | pull-down (nfet) | 176.03 | 176.03 | 1 | 176.03 | MNA 0.65, MNB 0.65 | 176.03 | 1.0000 |
| NOR2_X1 | pull-up (pfet) | 62.90 | 84.10 | 0.739256 | 62.90 | MPA 0.74, MPB 0.74 | 62.97 | 1.0010 |
| NOR2_X1 | pull-down (nfet) | 296.15 | 296.15 | 1 | 296.15 | MNA 0.65, MNB 0.65 | 296.15 | 1.0000 |
| BUF_X1 | pull-up (pfet) | 105.95 | 147.87 | 0.728312 | 105.95 | MP1 0.58, MP2 0.58 | 106.95 | 1.0094 |
| BUF_X1 | pull-down (nfet) | 229.75 | 229.75 | 1 | 229.75 | MN1 0.52, MN2 0.52 | 229.75 | 1.0000 |

The NMOS factors are exactly 1: `nfet_01v8` is the kit cells' own NMOS, and the currents agreed
before any step. The same run measured each lvt cell against its standard-Vt twin (the same devices
with standard-Vt models) and its standard-Vt cell, before and after the resizing:

| lvt cell | pull-up lvt / twin | pull-down lvt / twin | pull-up lvt / standard-Vt cell |
|---|---|---|---|
| INV_X1_LVT, INV_X4_LVT | 2.449 -> 2.432 | 1.171 -> 1.171 | 0.885 -> 0.876 |
| NAND2_X1_LVT | 2.449 -> 2.432 | 1.236 -> 1.236 | 0.885 -> 0.876 |
| NOR2_X1_LVT | 2.654 -> 2.656 | 1.171 -> 1.171 | 0.968 -> 0.970 |
| BUF_X1_LVT | 2.444 -> 2.373 | 1.189 -> 1.189 | 0.874 -> 0.894 |

`tests/test_sizing.py` solves the rule afresh (one ngspice process) and requires every width in
`cells.toml` to be the rule's (`sizing.<cell>.pfet`, `sizing.<cell>.nfet`), each lvt cell's those of
its standard-Vt cell; a width 0.01 um above or below the rule's fails the same comparator.

## Junctions

The kit's transistor models default AD/AS/PD/PS to zero: no drain capacitance at all. Each
source/drain is given the diffusion its layout must have, for one strip a type with the gates in a
row: a contacted end region 0.28 um long (contact to gate 0.05, licon.11; contact 0.17, licon.1;
diffusion beyond the contact 0.06, licon.5c), a contacted region between two gates 0.27 um, an
uncontacted one between series gates 0.21 um (poly spacing, poly.2). Area = w x length, perimeter
= 2 (w + length); a region shared by two devices is split half to each, one between two fingers of
one device is that device's whole.

**When a width changes** (the sizing rule), every region keeps its length along the strip and only
the finger width w_f = w / nf changes. A terminal (drain or source) is a set of regions i of length
L_i, each counted with a share k_i (1 for a region of its own, 1/2 for one shared with the next
device). With the rules above its area and perimeter are

    A = sum_i k_i w_f L_i = w_f sum_len,                 sum_len = sum_i k_i L_i
    P = sum_i k_i 2 (w_f + L_i) = 2 (n_eff w_f + sum_len),  n_eff = sum_i k_i

so the table gives, for each terminal, sum_len = A / w_f and n_eff = (P/2 - sum_len) / w_f, and
at a new finger width w_f'

    A' = w_f' sum_len,    P' = 2 (n_eff w_f' + sum_len).

Neither sum_len nor n_eff depends on the width. From the table: INV_X1, BUF_X1 and every end
terminal 0.28 um and 1; INV_X4's drain 0.54 and 2 (two 0.27 regions between fingers), its source
0.83 and 3 (0.28 + 0.27 + 0.28); NAND2's PMOS drain and NOR2's NMOS drain (Y, shared 0.27) 0.135
and 0.5; the uncontacted series node (NAND2's NMID, NOR2's PMID, 0.21 shared) 0.105 and 0.5. At its
own width every device's ad/as/pd/ps come back exactly (`tests/test_sizing.py`); e.g. INV_X4's PMOS
from 4 x 1.00 um (ad 0.54, as 0.83, pd 5.08, ps 7.66) to 4 x 0.71 um gives ad 0.71 x 0.54 = 0.3834,
as 0.5893, pd 2 (2 x 0.71 + 0.54) = 3.92, ps 2 (3 x 0.71 + 0.83) = 5.92.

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
  file. Planted fault (c), one NAND2 pull-down L doubled (a patch on a copy of the code,
  docs/validation.md): in the netlist alone it is caught by the device check and the build refuses;
  in the netlist and the table together the references follow the edited table, every Liberty figure
  passes (kit medians up to 19.61 % against 25 %), and the pull-down's saturation current against
  nand2_1 catches it (`sizing.current.NAND2_X1.down`, -20.93 % against 1 %; `pytest tests/test_cells.py`
  at a31e0ae).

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
(medians over the full grid of the five cells at tt_025C_1v80, with the kit's widths); the lvt NMOS
carries 1.17x, so a falling output takes 0.80 to 1.03 (BUF_X1_LVT's fall 0.55: its first stage
rises). At the rule's widths the cells' current ratios lvt / twin are within 3 % of what they
were with the kit's widths (pull-up 2.37 to 2.66, pull-down 1.17 to 1.24; the sizing run's table
above), so the ranges and their bounds stand. The medians of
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
tt_025C_1v80 with the kit's widths (the rule's narrower PMOS makes the pull-up weaker still): INV_X4 cell_fall down to -14 ps, INV_X1_LVT -36 ps, INV_X4_LVT -56 ps, NOR2_X1_LVT
B->Y -66 ps (1.5 ns input, 0.5 fF). Liberty and OpenSTA take negative delays; the lint refuses a
negative transition or capacitance, never a measured negative delay, and nothing is clamped.
