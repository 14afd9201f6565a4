# Runs an engineer can trust (issue 10)

What `partivolt` now does with a run folder, bad input, an interrupt and its printout (docs/runs.md;
tests/test_runs.py asserts every row below). Measured on this machine, 2026-12-17.

## Bad input: one line, its exit code, no work, nothing lost

Each row was run as a user runs it, with run and output roots holding an earlier good run's results:
the refusal is one line on stderr, no run folder is made (no simulation starts), and the earlier
results are byte for byte the same afterwards. `<tmp>` is the test's folder, `<repo>` the checkout's
root and `$PDK_ROOT` the folder of the kits. The rows of issue 33
(the supply and temperature bounds, from `vdd_above_max` to `c-specrange-1 temperature`) were made
afterwards by each row's command, run as `tests/test_runs.py` runs it (`BAD_INPUTS`,
`test_case_specrange_edits_are_refused`, the case `../shared/cases/c-specrange-1/case.toml`), on the
tree of issue 33's commit; `PARTIVOLT_JOBS=2 .venv/bin/python -m pytest tests/test_runs.py -k
"bad_input or specrange or bound"` asserts them again.

| case | command | the line printed | exit | lines | run folder made |
|---|---|---|---|---|---|
| toml_syntax | `partivolt run --spec <tmp>/spec.toml` | `<tmp>/spec.toml: line 85, column 9: TOML syntax error: Invalid value` | 2 | 1 | no |
| lines_0 | `partivolt run --spec <tmp>/spec.toml` | `<tmp>/spec.toml: [bus] lines = 0: must be a whole number >= 2` | 2 | 1 | no |
| lines_1 | `partivolt run --spec <tmp>/spec.toml` | `<tmp>/spec.toml: [bus] lines = 1: must be a whole number >= 2` | 2 | 1 | no |
| length_negative | `partivolt run --spec <tmp>/spec.toml` | `<tmp>/spec.toml: [bus] length = -5: must be above 0 um` | 2 | 1 | no |
| segments_0 | `partivolt run --spec <tmp>/spec.toml` | `<tmp>/spec.toml: [bus] segments = 0: must be a whole number >= 1` | 2 | 1 | no |
| bus12_segments_0 | `partivolt run --spec <tmp>/spec.toml` | `<tmp>/spec.toml: [buses.bus12] segments = 0: must be a whole number >= 1` | 2 | 1 | no |
| vdd_negative | `partivolt run --spec <tmp>/spec.toml` | `<tmp>/spec.toml: [corners.tt_025C_1v80] vdd = -1.8: must be above 0 V` | 2 | 1 | no |
| vdd_above_max | `partivolt run --spec <tmp>/spec.toml` | `<tmp>/spec.toml: [corners.tt_025C_1v80] vdd = 1.9501: must be at most 1.95 V, the kit's highest supply for its 1.8 V devices (its ff_*_1v95 Liberty)` | 2 | 1 | no |
| temperature_above_max | `partivolt run --spec <tmp>/spec.toml` | `<tmp>/spec.toml: [corners.tt_025C_1v80] temperature = 125.01: must be from -40 to 125 C, the specification's range` | 2 | 1 | no |
| temperature_below_min | `partivolt run --spec <tmp>/spec.toml` | `<tmp>/spec.toml: [corners.tt_025C_1v80] temperature = -40.01: must be from -40 to 125 C, the specification's range` | 2 | 1 | no |
| temperature_nan | `partivolt run --spec <tmp>/spec.toml` | `<tmp>/spec.toml: [corners.tt_025C_1v80] temperature = nan: must be from -40 to 125 C, the specification's range` | 2 | 1 | no |
| sweep_vdd_above_max | `partivolt run --spec <tmp>/spec.toml` | `<tmp>/spec.toml: [sweep]: vdd to 1.9501 V: must be at most 1.95 V, the kit's highest supply for its 1.8 V devices (its ff_*_1v95 Liberty)` | 2 | 1 | no |
| sweep_temperature_above_max | `partivolt run --spec <tmp>/spec.toml` | `<tmp>/spec.toml: [sweep]: temperature to 125.01 C: must be from -40 to 125 C, the specification's range` | 2 | 1 | no |
| sweep_temperature_below_min | `partivolt run --spec <tmp>/spec.toml` | `<tmp>/spec.toml: [sweep]: temperature from -40.01 C: must be from -40 to 125 C, the specification's range` | 2 | 1 | no |
| at_vdd_above_max | `partivolt sweep --at 1.9501,25` | `--at '1.9501,25': vdd = 1.9501: must be at most 1.95 V, the kit's highest supply for its 1.8 V devices (its ff_*_1v95 Liberty)` | 2 | 1 | no |
| at_temperature_above_max | `partivolt sweep --at 1.8,125.01` | `--at '1.8,125.01': temperature = 125.01: must be from -40 to 125 C, the specification's range` | 2 | 1 | no |
| at_temperature_below_min | `partivolt sweep --at 1.8,-40.01` | `--at '1.8,-40.01': temperature = -40.01: must be from -40 to 125 C, the specification's range` | 2 | 1 | no |
| c-specrange-1 vdd | `partivolt run --spec <tmp>/spec.toml` | `<tmp>/spec.toml: [corners.tt_025C_1v80] vdd = 5.0: must be at most 1.95 V, the kit's highest supply for its 1.8 V devices (its ff_*_1v95 Liberty)` | 2 | 1 | no |
| c-specrange-1 temperature | `partivolt run --spec <tmp>/spec.toml` | `<tmp>/spec.toml: [corners.tt_025C_1v80] temperature = 300.0: must be from -40 to 125 C, the specification's range` | 2 | 1 | no |
| temperature_missing | `partivolt run --spec <tmp>/spec.toml` | `<tmp>/spec.toml: [corners.tt_025C_1v80]: missing temperature` | 2 | 1 | no |
| temperature_text | `partivolt run --spec <tmp>/spec.toml` | `<tmp>/spec.toml: [corners.tt_025C_1v80] temperature = 'warm': must be a number in C` | 2 | 1 | no |
| section_unknown | `partivolt run --spec <tmp>/spec.toml` | `<tmp>/spec.toml: [corners.tt_025C_1v80] section = 'zz': not a section of sky130A's sky130.lib.spice (it has tt, sf, ff, ss, fs, ll, hh, hl, lh, tt_mm, sf_mm, ff_mm, ss_mm, fs_mm, ll_mm, hh_mm, hl_mm, lh_mm, mc)` | 2 | 1 | no |
| rc_corner_unknown | `partivolt run --spec <tmp>/spec.toml` | `<tmp>/spec.toml: [corners.tt_025C_1v80] rc_corner = 'typ': not one of min, nom, max` | 2 | 1 | no |
| liberty_unknown | `partivolt run --spec <tmp>/spec.toml` | `<tmp>/spec.toml: [corners.tt_025C_1v80] reference_liberty = 'sky130_fd_sc_hd__tt_999C.lib': no such Liberty in $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib` | 2 | 1 | no |
| slews_not_increasing | `partivolt run --spec <tmp>/spec.toml` | `<tmp>/spec.toml: [characterisation] slews: must be strictly increasing (0.02 then 0.01)` | 2 | 1 | no |
| derate_swapped | `partivolt run --spec <tmp>/spec.toml` | `<tmp>/spec.toml: [derate]: early 1.05 and late 0.95 must satisfy early <= 1 <= late` | 2 | 1 | no |
| spec_missing | `partivolt run --spec <tmp>/none.toml` | `no spec file at <tmp>/none.toml` | 2 | 1 | no |
| corner_unknown | `partivolt run --corner warm` | `unknown corner 'warm' (the spec <repo>/spec.toml names: tt_025C_1v80 (nominal), tt_100C_1v80 (hot-nominal), ss_n40C_1v60 (cold-low-supply), ss_100C_1v60 (hot-low-supply), ff_n40C_1v95 (cold-high-supply), ff_100C_1v95 (hot-high-supply); or 'all')` | 2 | 1 | no |
| kit_unknown | `partivolt run --kit nokit` | `nokit: nokit (no folder $PDK_ROOT/nokit)` | 3 | 1 | no |
| tools_missing | `partivolt run ` with PATH=<tmp>/bin | `missing tool: magic, klayout, netgen, openroad, yosys not on PATH (partivolt run needs them)` | 7 | 1 | no |
| kit_no_tools | `partivolt kit ` with PATH=<tmp>/bin | `missing tool: ngspice, magic, klayout, netgen, openroad, sta, yosys not on PATH (partivolt kit needs them)` | 7 | 1 | no |
| sweep_no_ngspice | `partivolt sweep ` with PATH=<tmp>/bin | `missing tool: ngspice not on PATH (partivolt sweep needs them)` | 7 | 1 | no |
| out_not_writable | `partivolt run ` with PARTIVOLT_OUT=<tmp>/plain_file/sub | `output folder <tmp>/plain_file/sub is not writable (a file stands in its path): give a writable one with PARTIVOLT_OUT` | 8 | 1 | no |
| runs_not_writable | `partivolt run ` with PARTIVOLT_RUNS=<tmp>/plain_file/sub | `run folder <tmp>/plain_file/sub is not writable (a file stands in its path): give a writable one with PARTIVOLT_RUNS` | 8 | 1 | no |
| out_read_only_fs | `partivolt run ` with PARTIVOLT_OUT=/proc/partivolt-out | `output folder /proc/partivolt-out is not writable (No such file or directory): give a writable one with PARTIVOLT_OUT` | 8 | 1 | no |
| jobs_abc | `partivolt run ` with PARTIVOLT_JOBS=abc | `PARTIVOLT_JOBS='abc' is not a positive whole number (parallel ngspice runs)` | 9 | 1 | no |
| jobs_0 | `partivolt run ` with PARTIVOLT_JOBS=0 | `PARTIVOLT_JOBS='0' is not a positive whole number (parallel ngspice runs)` | 9 | 1 | no |
| option_unknown | `partivolt run --bogus` | `partivolt: unrecognized arguments: --bogus (see partivolt --help)` | 9 | 1 | no |

A real read-only file system, a tmpfs mounted `ro` in a user and mount namespace (no test runs it:
mounting needs that namespace, which the tests do not assume), run at commit 51a54e2 from the repo
root with
`unshare -r -m sh -c 'd=$(mktemp -d) && mount -t tmpfs -o ro tmpfs "$d" && PARTIVOLT_OUT="$d/out" .venv/bin/partivolt run'`:
`output folder <d>/out is not writable (Read-only file system): give a writable one with
PARTIVOLT_OUT`, exit 8, no run folder made; the same command remakes it.
A run that fails after it began (a supply of 0.6 V, too low for the drive measure) exits 4 with the
ngspice line naming the deck and a second line `nothing published; the partial run folder is ...`;
the earlier results stay as they were (tests/test_runs.py::test_a_failed_run_leaves_earlier_results).

## Two runs at once, and Ctrl-C

- Two `partivolt run --sample` started together on the same checkout and roots: both exit 0, each in
  its own run folder, each published to its own `out/spec-<digest>/bus4_met1_300um/tt_025C_1v80-sample/<run id>/`
  with the same file list; their per-line CSVs are equal (the same inputs gave the same numbers);
  `latest` points at one of them.
- SIGINT during the WR-TP runs: `interrupted (SIGINT): stopped 2 ngspice; nothing published; the
  partial run folder is .../runs/20261217-040120-run-11951-s9mxnycx`, exit 130, no ngspice left
  running, the output root unchanged. The same with SIGINT sent to the whole process group (a
  terminal's Ctrl-C).

## What a run prints (the default case, tt_025C_1v80, 8 cores)

Progress with counts (corner k of n, WR-TP sweep k of at most 30, characterisation arcs done of 14),
the patterns defined, the thresholds and units, each line's own far-end edge, the victim's push-out,
the path's push-out and pull-in, every file written, each step's wall time and one verdict line:

```
   patterns (every driver and receiver INV_X1):
     single      line 2 (victim) switches; lines 1, 3, 4 are quiet (inputs low, so held high)
   delay: driver input at 50 % of VDD to far end at 50 %; slew: far end 20 % to 80 % (thresholds of sky130_fd_sc_hd__tt_025C_1v80.lib); glitch: a quiet far end's largest excursion from its level. Times in ps, glitch in mV; agree: WR-TP within its bound of the full run.
 pattern victim far end  line                          role far end quantity    full   WR-TP  error  bound unit agree
  single          falls     2                        victim   falls    delay  183.58  183.57  -0.00   9.18   ps   yes
  single          falls     2                        victim   falls     slew  276.96  276.95  -0.00  13.85   ps   yes
  single          rises     2                        victim   rises    delay  368.31  368.21  -0.10  18.42   ps   yes
  single          rises     2                        victim   rises     slew  659.60  659.40  -0.20  32.98   ps   yes
  single          falls     4             quiet (held high)   quiet   glitch -143.79 -143.77   0.02  36.00   mV   yes
  single          rises     4             quiet (held high)   quiet   glitch   78.44   78.45   0.00  36.00   mV   yes
opposite          falls     2                        victim   falls    delay  417.29  417.37   0.08  20.86   ps   yes
opposite          falls     2                        victim   falls     slew  532.18  532.15  -0.03  26.61   ps   yes
opposite          rises     2                        victim   rises    delay 1037.47 1037.51   0.04  51.87   ps   yes
opposite          rises     2                        victim   rises     slew  679.09  679.04  -0.05  33.95   ps   yes
opposite          falls     4             quiet (held high)   quiet   glitch  168.33  168.26  -0.07  36.00   mV   yes
opposite          rises     4             quiet (held high)   quiet   glitch -502.11 -501.93   0.18  36.00   mV   yes
   crosstalk, victim line 2 far end falls: 183.58 ps with its neighbours quiet, 417.29 ps with both switching against it: push-out +233.71 ps
   crosstalk, victim line 2 far end rises: 368.31 ps with its neighbours quiet, 1037.47 ps with both switching against it: push-out +669.16 ps
...
wall time of each step:
  layout, sign-off, extraction                     2.6 s
  tt_025C_1v80: full run and WR-TP 'single'       10.7 s
  tt_025C_1v80: full run and WR-TP 'opposite'      8.0 s
  tt_025C_1v80: characterisation                  17.9 s
  tt_025C_1v80: views, OpenSTA, Yosys              0.3 s
  tt_025C_1v80: crosstalk and noise               12.1 s
  total                                           51.6 s
...
verdict tt_025C_1v80: met: layout (Magic DRC 0, KLayout DRC 0, LVS match); WR-TP against the full run 24 of 24 figures within bound; views read by OpenSTA and mapped by Yosys with no warning; OpenSTA path max -0.30 % of SPICE (bound 10 %); OpenSTA path min -0.04 % of SPICE (bound 10 %). Unmet: 3 row(s) of the unmet list (unmet.toml) apply: wire.c.nom.line1.ground measured OpenRCX 0.05616 fF/um, 0.6021 of an isolated line's; field solve 0.5172 (+16.4 %), bound 10 %; wire.c.nom.line4.ground measured OpenRCX 0.05616 fF/um, 0.6021 of an isolated line's; field solve 0.5172 (+16.4 %), bound 10 %; tt_025C_1v80/kitref.INV_X4.A->Y.cell_rise measured 33.14 % (signed median -33.14 %, 72 points), bound 25 %. Design: noise fails (worst glitch 1012 mV on line 2 held high, margin 772 mV).
```
