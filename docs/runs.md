# Runs: folders, refusals, interrupts (issue 10)

## A folder a run

| what | where | made by |
|---|---|---|
| a run's scratch: decks, logs, raw files, its staged outputs | `runs/<YYYYmmdd-HHMMSS>-<job>-<pid>-<random>/` | `workdirs.run(job)` (CLI), `pytest_sessionstart` (a test session) |
| the outputs of a run that ended well | `out/<case>/<run id>/` | `workdirs.publish(case)` |
| the last such run | `out/<case>/latest` (a symlink, replaced by one `rename`) | `workdirs.publish(case)` |

The run id comes from `mkdtemp`, so two processes started in the same second still get two folders.
Every helper that used to write into a shared `runs/<corner>/` now asks `run_dir(...)`, which is
relative to the current run folder (`PARTIVOLT_RUN`, inherited by child processes).

A case names what made the outputs:

| job | case |
|---|---|
| `partivolt run` | `<spec stem>-<sha256 of the spec, 6 hex>/bus<lines>_<layer>_<length>um/<corner>[-sample]` |
| `partivolt sweep` | `<spec tag>/sweep/<section>[-sample]` |
| `python -m partivolt.char` | `<spec tag>/liberty/<corner>` |
| a whole test session that passed | `tests` (its `figures.jsonl`, read by `partivolt report`) |

So a 12-line bus, an edited spec, a sample run and another corner each land in a case of their own.
A run stages everything in its run folder's `out/<case>/` and publishes only when all of its corners
ended well and no figure outside the unmet list missed its bound (else exit 10). Publishing copies the
stage to `out/<case>/.<run id>.incoming`, renames it to `<run id>`, and replaces `latest` with a new
link by `rename`: a reader sees the old run or the new one, never half of one. A failed or interrupted
run publishes nothing; its partial work stays in its run folder, which the last error line names.

## Refusals before any work (`cli.prepare`)

In this order, each a one-line error with the exit code of its kind (README, "Runs, outputs and
refusals"): the options (argparse, one line instead of usage text), `PARTIVOLT_JOBS` (a positive whole
number); the spec: TOML syntax (file, line, column), the tables and their fields (none missing, none
unknown), each field's type and range (`[bus]`: lines >= 2, segments >= 1, victim one of the lines,
length > 0, layer met1..met5; a corner: vdd > 0, temperature a number above absolute zero, rc_corner
min/nom/max; `[sdc]` times and loads; `[derate]` early <= 1 <= late; `[limits]` > 0; the
characterisation grids positive and strictly increasing, the sample a sub-grid of known cells; the
sweep's ranges); the kit (`nokit:`), and the names the spec gives it (each corner's section is a `.lib`
section of the kit's combined library, its reference Liberty ships, the sweep's sections exist); every
tool the job runs on PATH (`tools.NEEDED`, all missing ones in one line); the run and output roots
writable (probed by making and removing a folder in the nearest existing ancestor, which also catches
a read-only file system and a file standing in the path, as root too).

## Interrupts (`procs`, `cli._Stop`)

Every child process (ngspice, Magic, KLayout, Netgen, OpenRCX, OpenSTA, Yosys) starts through
`procs.run`, in a process group of its own: Ctrl-C at the terminal reaches Partivolt alone. Its
SIGINT (or SIGTERM) handler kills every live group, refuses to start another, and unwinds the run
through `KeyboardInterrupt`; worker threads whose child was killed raise `Interrupted`, so the thread
pools drain at once. The CLI prints one line (what was stopped, that nothing was published, the
partial run folder) and exits 130 (143 for SIGTERM). Nothing half-written reaches `out/`, since
outputs are published only at the end.
