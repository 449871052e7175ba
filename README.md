# bistable-setup-surrogate

We characterise our own sequential cells, built from sky130_fd_pr devices, by transistor-level simulation and write Liberty that OpenSTA and Yosys read. Setup and hold are found by searching the data-to-clock offset under two criteria, pass-fail and a 10% clock-to-Q pushout, on the kit's slew grid at the nominal 1.80 V supply and at a reduced 1.40 V supply. The method is checked against the kit's own `sky130_fd_sc_hd__dfxtp_1`, characterised by the same code on its extracted layout. `doc/method.rst` explains the testbench, the criteria and the search, with the figures of the last full run.

The package drives libngspice 45 through ctypes. A worker process sources the sky130 combined model library and one cell's testbench once, then runs thousands of transients against it. Every run's scalar results are cached in SQLite under a hash of everything the run depends on, including the netlist's bytes and our measurement code, and each table entry reaches the cache as soon as it is finished.

## Cells

| cell | circuit | pins | status |
|---|---|---|---|
| `bistable__dff_1` | transmission-gate master-slave D flip-flop, rising edge | CLK D Q | built, both corners |

The other cells of the plan (drive 2, reset, scan-mux, enable flip-flops and the latch) are listed in `signoff/pending` until they are built.

## Commands

Both commands set up `.venv` on a fresh machine first.

| command | what it does |
|---|---|
| `make library` | characterises every built cell at both corners on the full grid, with the run cache in `build/cache.sqlite`, and writes `build/lib/bistable__tt_025C_1v80.lib` and `bistable__tt_025C_1v40.lib` |
| `make test` | unit tests, the CI sample (`bistable__dff_1` at both corners on the full grid, and the kit's `dfxtp_1` at `tt_025C_1v80` on its extracted layout), the checks on the built libraries (direct setup and hold searches on and between grid points, OpenSTA check values, Yosys mapping, a timed two-register path), `signoff run` of both configurations, and a print of `signoff/pending` |

`WORKERS=N` sets the number of worker processes (default: the cores this process may use). The `bistable` command is installed in `.venv/bin`, and `bistable COMMAND --help` lists its options. `make results` writes `doc/results.rst` from the last full run.

## Where the results are

| path | contents |
|---|---|
| `build/results/CELL__CORNER.json` | every measured table of one cell at one corner, both criteria, with the run's identifier, its grids and run counts |
| `build/lib/bistable__CORNER.lib` | the libraries that `make library` writes, one a corner |
| `build/lib/reference__tt_025C_1v80.lib` | the kit's `dfxtp_1` as we characterise it, for the comparison with the kit's tables |
| `build/signoff/` | the sign-off command's reports |
| `liberty/` | committed copies of `build/lib/bistable__*.lib` from the run that `doc/method.rst` quotes; `signoff run` requires a fresh build to equal them within 1% or 0.5 ps |

A result is looked at with `bistable report`, which prints every table, the runs an entry took and any entry that failed, for instance

    .venv/bin/bistable report --cell bistable__dff_1 --corner tt_025C_1v80 --corner tt_025C_1v40

Cells are named as in the table above (and `sky130_fd_sc_hd__dfxtp_1` for the reference), and corners are `tt_025C_1v80` and `tt_025C_1v40`.

A run that is stopped with Ctrl-C, or loses a worker, keeps every finished table entry in the cache, so running the same command again simulates only the rest. A run on part of the grid or of the checks (`--grid`, `--delay-grid`, `--check`, or `--kit-points` for our own cells) is partial. It never replaces the result of a whole run, and `bistable liberty` writes a library from it only when asked with `--partial`. Any expected error ends the command with one line naming its cause, and `bistable --debug` prints the traceback as well.

## Tools it needs

ngspice 45 with libngspice, OpenSTA (`sta`), Yosys, the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`), and the sign-off command `signoff`. Python 3.11 with numpy, scipy, scikit-learn, tqdm and pytest, which `make` installs from PyPI.

## Sign-off

The project is signed off by `signoff run signoff/bistable.toml` and `signoff run signoff/reference.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `signoff/pending` lists every figure not yet met and every part of the plan not yet built, and `make test` prints it.
