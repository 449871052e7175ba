# bistable-setup-surrogate

We characterise our own sequential cells, built from sky130_fd_pr devices, by transistor-level simulation and write Liberty that OpenSTA and Yosys read. Setup and hold are found by searching the data-to-clock offset under two criteria, pass-fail and a 10% clock-to-Q pushout, on the kit's slew grid at the nominal 1.80 V supply and at a reduced 1.40 V supply. The method is checked against the kit's own `sky130_fd_sc_hd__dfxtp_1`, `sky130_fd_sc_hd__dfrtp_1`, `sky130_fd_sc_hd__sdfxtp_1` and `sky130_fd_sc_hd__edfxtp_1`, characterised by the same code on their extracted layouts. Every transistor carries `sa` and `sb`, the distances from its gate to the ends of its diffusion, since the sky130 models' stress terms move our tables by tens of picoseconds: the kit's cells take them from the kit's layout, and our own, which have no layout, from a rule derived from the layouts of the first three (`cells/stress_rule.toml`). `doc/method.rst` explains the testbench, the criteria and the search, with the figures of the last product run.

The package drives libngspice 45 through ctypes. A worker process sources the sky130 combined model library and one cell's testbench once, then runs thousands of transients against it. Every run's scalar results are cached in SQLite under a hash of everything the run depends on, including the netlist's bytes and our measurement code, and each table entry reaches the cache as soon as it is finished.

## Cells

| cell | circuit | pins | grids from | status |
|---|---|---|---|---|
| `bistable__dff_1` | transmission-gate master-slave D flip-flop, rising edge | CLK D Q | `sky130_fd_sc_hd__dfxtp_1` | built, CI sample with all tables |
| `bistable__dff_2` | the same with the output stage doubled | CLK D Q | `dfxtp_2` | built |
| `bistable__dffr_1` | the same as `dff_1` with an asynchronous active-low reset | CLK D RESET_B Q | `dfrtp_1` | built, CI sample with golden points |
| `bistable__dffr_2` | the reset flip-flop with the output stage doubled | CLK D RESET_B Q | `dfrtp_2` | built |
| `bistable__sdff_1` | the same as `dff_1` with a scan mux: D while SCE = 0, SCD while SCE = 1 | CLK D SCD SCE Q | `sdfxtp_1` | built, CI sample with golden points |
| `bistable__sdff_2` | the scan flip-flop with the output stage doubled | CLK D SCD SCE Q | `sdfxtp_2` | built |
| `bistable__edff_1` | the same as `dff_1` with a hold mux: D while DE = 1, the stored Q while DE = 0 | CLK D DE Q | `edfxtp_1` | built, CI sample with golden points |
| `bistable__edff_2` | the enable flip-flop with the output stage doubled | CLK D DE Q | `edfxtp_1`, loads from `dfxtp_2` (the kit has no `edfxtp_2`) | built |
| `bistable__dlatch_1` | positive latch | GATE D Q | `dlxtp_1` | not built, on `signoff/pending` |
| `bistable__dlatch_2` | the latch with the output stage doubled | GATE D Q | `dlxtp_1`, loads from `dfxtp_2` | not built, on `signoff/pending` |

Recovery and removal of RESET_B belong to the next release.

Setup and hold of a pin are measured in every state of the other inputs in which the pin decides what is stored (D with SCE = 0 and SCD at 0 and at 1, SCD with SCE = 1, SCE with D and SCD unequal, D with DE = 1, DE with D unequal to the stored Q), and each table entry is the largest over those states. Clock-to-Q is the slowest over the states that pass data through D or SCD. The Liberty comments and `bistable report` name the state that set each entry.

DE falling for setup and DE rising for hold pass by keeping the stored Q, so they have no Q edge to push out. Those two tables are filled by a pass-fail search under the glitch rule (Q stays within 10% of VDD of its old value throughout), and every other table by the 10% pushout. The Liberty comment of each such table names its criterion.

Yosys maps a plain register to `bistable__dff_1`, one with an asynchronous reset to `bistable__dffr_1`, and one with a clock enable to `bistable__edff_1`. Synthesis never infers the scan flip-flops `bistable__sdff_1` and `bistable__sdff_2`. Scan insertion places them instead: it swaps a plain register for the scan cell and ties its SCD and SCE to the chain.

## Two libraries

The product library is what `make library` writes: every cell above at both corners, with every table on the full grids. Each of its setup and hold tables has been searched directly between grid points by `bistable offgrid` and held within 5% or 2 ps before it is written. A table or cell that misses is left out and must stand on `signoff/pending` with its measured error, and `signoff run signoff/library.toml` judges the result.

The CI sample library is what `make test` builds on every landing: the fixed list in `cells/sample.toml`. It holds `bistable__dff_1` with all its tables, gated in the same way, and `bistable__dffr_1`, `bistable__sdff_1` and `bistable__edff_1` with their delay tables (clock-to-Q, and clear for the reset cell) but no setup or hold tables, because the full constraint grids of every kind do not fit in the CI time. Their constraints are checked in CI by golden points instead (`tests/cases/golden_dffr_1.json`, `golden_sdff_1.json` and `golden_edff_1.json`): one grid point and one point in the last interval of each table and side state at 1.80 V, searched again from an empty cache and compared with the product run's values within 1 ps. The committed samples in `liberty/` are copies of this library.

## Commands

Both commands set up `.venv` on a fresh machine first.

| command | what it does |
|---|---|
| `make library` | the product library: characterises every built cell at both corners on the full grids, with the run cache in `build/cache.sqlite`, searches every setup and hold table between grid points, writes `build/lib/bistable__tt_025C_1v80.lib` and `bistable__tt_025C_1v40.lib` from what passed, checks them with OpenSTA and Yosys, and runs `signoff run signoff/library.toml` |
| `make test` | unit tests, the CI sample of `cells/sample.toml`, the kit's `dfxtp_1`, `dfrtp_1`, `sdfxtp_1` and `edfxtp_1` at `tt_025C_1v80` on their extracted layouts with `sa` and `sb` from the kit's layout, the stress rule's check against that layout, the golden points and the checks on the built libraries (direct setup and hold searches, OpenSTA check values, Yosys mapping, a timed two-register path), `signoff run` of the sample and reference configurations, and a print of `signoff/pending` |

`bistable stress` handles `sa` and `sb`: `annotate` adds the kit layout's values to the netlists of `signoff extract` (in `build/annotated/`), `derive` writes the rule from the kit's layouts, `own` writes the rule's values into our netlists in `cells/` (with `--check`, it only fails when they differ), and `check` characterises each kit cell with the rule's values in place of its layout's and compares the two.

`WORKERS=N` sets the number of worker processes (default: the cores this process may use). The `bistable` command is installed in `.venv/bin`, and `bistable COMMAND --help` lists its options. `make results` writes `doc/results.rst` from the drive 1 cells of the last product run and the reference comparison, and `bistable report --plan product --summary` prints one line a cell and corner with its runs, time a run and worst direct search.

## Where the results are

| path | contents |
|---|---|
| `build/results/PLAN/CELL__CORNER.json` | every measured table of one cell at one corner, both criteria, with the run's identifier, its grids and run counts; PLAN is `product` or `sample` |
| `build/results/PLAN/CELL.offgrid.json` | the direct searches between grid points that gate the cell's setup and hold tables, each row with a hash of the whole table it judged; a run on one corner or check replaces only the rows of the tables it searched |
| `build/lib/staging/` | ungated copies that the direct searches judge; never a release |
| `build/lib/bistable__CORNER.lib` | the library of the last `make library` or `make test`, one a corner (both write the same path, which the sign-off limits name) |
| `build/lib/reference__tt_025C_1v80.lib` | the kit's `dfxtp_1`, `dfrtp_1`, `sdfxtp_1` and `edfxtp_1` as we characterise them, for the comparison with the kit's tables |
| `build/annotated/`, `build/rule/` | the kit cells' extracted netlists with `sa` and `sb` from their layout (what the reference run and `signoff/reference.toml` simulate), and with the rule's values instead (what `bistable stress check` compares) |
| `build/stress_check.txt` | the rule's check: the worst entry of each kit cell against its bound, and any entry past it |
| `build/signoff/` | the sign-off command's reports |
| `liberty/` | committed copies of the CI sample library from the run that `doc/method.rst` quotes; `signoff run` requires a fresh sample build to equal them within 1% or 0.5 ps |

A result is looked at with `bistable report`, which prints every table, the runs an entry took and any entry that failed, for instance

    .venv/bin/bistable report --plan product --cell bistable__dffr_1 --corner tt_025C_1v80 --corner tt_025C_1v40

Cells are named as in the table above (and `sky130_fd_sc_hd__dfxtp_1`, `sky130_fd_sc_hd__dfrtp_1`, `sky130_fd_sc_hd__sdfxtp_1` and `sky130_fd_sc_hd__edfxtp_1` for the reference), and corners are `tt_025C_1v80` and `tt_025C_1v40`.

A run that is stopped with Ctrl-C, or loses a worker, keeps every finished table entry in the cache, so running the same command again simulates only the rest. A run on part of the grid or of the checks (`--grid`, `--delay-grid`, `--check`, or `--kit-points` for our own cells), or with another `--constraint-load` than the plan's 5 fF, is partial. It never replaces the result of a whole run of the same plan, and `bistable liberty` writes a library from it only when asked with `--partial`. Any expected error ends the command with one line naming its cause, and `bistable --debug` prints the traceback as well. A command that fails leaves the file it would have written as it was.

## Tools it needs

ngspice 45 with libngspice (`BISTABLE_LIBNGSPICE` may name the shared library, and then it must exist), OpenSTA (`sta`), Yosys, a Python interpreter with KLayout's `klayout` module named by `$PYTHON_EXE` (default `/opt/eda/bin/python3`) for the layout reader, the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`), and the sign-off command `signoff`. Python 3.11 with numpy, scipy, scikit-learn, tqdm and pytest, which `make` installs from PyPI.

## Sign-off

The CI sample is signed off by `signoff run signoff/bistable.toml` and `signoff run signoff/reference.toml`, and the product library by `signoff run signoff/library.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `signoff/pending` lists every figure not yet met and every part of the plan not yet built, and `make test` prints it.
