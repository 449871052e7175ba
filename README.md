# bistable-setup-surrogate

We characterise our own sequential cells, built from sky130_fd_pr devices, by transistor-level simulation and write Liberty that OpenSTA and Yosys read. Setup and hold are found by searching the data-to-clock offset under two criteria, pass-fail and a 10% clock-to-Q pushout, on the kit's slew grid at the nominal 1.80 V supply and at a reduced 1.40 V supply. The method is checked against the kit's own `sky130_fd_sc_hd__dfxtp_1`, characterised by the same code on its extracted layout. `doc/method.rst` explains the testbench, the criteria and the search, with the figures of the last full run.

The package drives libngspice 45 through ctypes. A worker process sources the sky130 combined model library and one cell's testbench once, then runs thousands of transients against it, and every run's scalar results are cached in SQLite under a hash of everything the run depends on.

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

`WORKERS=N` sets the number of worker processes (default: the number of cores). The `bistable` command (`characterise`, `liberty`, `report`, `offgrid`, `golden`, `verilog`) is installed in `.venv/bin`. `make results` writes `doc/results.rst` from the last full run.

## Tools it needs

ngspice 45 with libngspice, OpenSTA (`sta`), Yosys, the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`), and the sign-off command `signoff`. Python 3.11 with numpy, scipy, scikit-learn, tqdm and pytest, which `make` installs from PyPI.

## Sign-off

The project is signed off by `signoff run signoff/bistable.toml` and `signoff run signoff/reference.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `signoff/pending` lists every figure not yet met and every part of the plan not yet built, and `make test` prints it.
