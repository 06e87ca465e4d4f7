# CLINC

CLINC re-characterises standard cells of sky130 (`sky130_fd_sc_hd`) and IHP SG13G2 (`sg13g2_stdcell`) at the corners that their shipped Liberty lacks, and writes Liberty libraries with NLDM delay and slew tables, pin capacitance, internal power, leakage and noise tables (`noise_immunity_low` and `_high`, `propagated_noise_height`, `_width` and `_peak_time_ratio`, low and high). Every number comes from ngspice, which runs inside the Python process through libngspice (InSpice's `NgSpiceShared`), one session per kit, corner and cell.

A run passes through these stages, each reading what the one before wrote under `build/`:

| stage | reads | writes |
|---|---|---|
| corners | `signoff/<kit>.limits.toml`, the kit's model library and RCX rules | model lines, supply, temperature, wiring scale |
| header | the kit's shipped Liberty of the same condition | units, thresholds, driver waveform, voltage map, operating conditions |
| netlists | `signoff extract` for each cell | `build/netlists/<kit>/<corner>/<cell>.sp` |
| characterise | corner, header, netlist, `decks/cell.sp` | `build/shards/<kit>/<corner>/<cell>.json`, timing per cell and noise per input and rest level |
| verify noise | shards, fresh ngspice runs | `build/verify/noise_<kit>_<corner>.csv`, a verdict with a digest for every noise table |
| liberty | shards, header, noise verdicts | `build/lib/<kit>/<library>.lib` without the noise tables that missed, read back after writing |
| verify | Liberty, shards, fresh ngspice runs, OpenSTA, Yosys | `build/verify/*.csv` |
| report | `signoff`'s reference table and the noise verification | histograms and a summary under `build/report/` |

The corner table is the locked `signoff/<kit>.limits.toml`; `signoff/<kit>.toml` adds each built corner's library. The method is described in `doc/`, and the measured results, each with the commit and command of its run, are in `doc/results.rst`.

## Built so far

| kit | cells | corners (1.80 V or 1.20 V, 25 C) | libraries |
|---|---|---|---|
| sky130 | sky130_fd_sc_hd__nand3_4, __inv_1, __buf_1, __nand2_1, __mux2_1 | tt, sf, fs, ll, hh | `clinc_sky130_fd_sc_hd__<corner>_025C_1v80` |
| ihp-sg13g2 | sg13g2_nor2_1, sg13g2_inv_1, sg13g2_buf_1, sg13g2_xor2_1 | tt, sf, fs, ll, hh | `clinc_sg13g2_stdcell_<corner>_1p20V_25C` |

`clinc run` builds every corner of the locked table unless `--corner` names some. sf and fs are the skewed transistor corners at typical R, C and wiring, and ll and hh are the tt transistors with the low and high R and C corners and the min and max wiring rules. The corners, their checks and their measured figures are described in `doc/corners.rst`. The passive corner deck of both kits (a precision poly resistor at two lengths, a MIM capacitor and their low-pass) runs at tt, ll and hh, and its figures are in `doc/passive.rst`.

Everything of the specification that is not built or not met yet stands in `signoff/pending`, one row each with its reason.

## Commands

The main job characterises every built cell at every corner of the locked tables of both kits, judges the noise tables, writes the Liberty and reports under `build/`, checks the corner witness and the wiring scale of the netlists (`check witness`, `check wiring`), runs `signoff run` on the full configurations (`signoff/sky130.toml`, `signoff/ihp.toml`) compares the tables it left out with `signoff/pending`, and writes a short report of the run to `runs/<commit>.rst` (`python -m clinc record`):

    make lib

The tests run the unit tests, then the same job on the fixed CI sample of `signoff/sky130-sample.toml` and `signoff/ihp-sample.toml` (inv_1, buf_1, the two-input cell of each kit, and sky130 mux2_1 and IHP xor2_1 with their conditional arcs), CLINC's own checks of the written Liberty (noise read-back, `verify paths`, `verify map`, the second simulations), the passive corner deck of both kits (`check passive`), the corner witness and the wiring scale (`check witness`, `check wiring`) and `signoff run` on the sample configurations, whose planted faults repeat the passive deck, the timing of inv_1 and one of its noise tasks of each kit at hh, draw the histograms, and print the pending list:

    make test

The libraries committed under `lib/` are the sample's, which the sample configurations compare with the rebuilt ones. The sample builds timing and power of its four cells of each kit at every corner, but only eight of the 180 noise tasks (one input at one rest level, in one side state where the input has several), spread over kits, corners, rest levels and side inputs, with one task each of mux2_1 and xor2_1 (`SAMPLE_NOISE` in `clinc/cli.py`), because every noise table of these cells at every corner would take about five hours on two cores (597 min of CPU in the full run of 33e5d905065c). The run prints the tasks built of the total for each kit. The main job builds every noise table at every corner. The cost of the noise tables, phase by phase, is in `doc/cost.rst`, and `python -m clinc benchmark --before COMMIT` compares it with an earlier commit.

Rows of `signoff/pending` are keyed by configuration. A row whose name is `sky130*` or `ihp*` stands for both the full and the sample configuration of that kit, and a row named `sky130` or `ihp` for the full one alone. Rows under `clinc:` are the project's own: `clinc pending --shards` judges the `clinc:omitted:` rows of the cells that the last run built, so CI judges the sample's rows and the main command all of them, and each such row names the full run that left its table out.

Both commands set up a fresh clone themselves, given the tools below on the PATH. Every make target that runs Python first creates `.venv` with `/usr/bin/python3 -m venv` and installs CLINC into it with the pinned packages of `pyproject.toml` and its `cluster` extra (`pip install -e ".[cluster]"`), which holds Dask's `distributed` for the cluster run below, and compiles the time-step callback `clinc/step.c` with the C compiler (`cc`) into `.venv/lib/libclincstep.so`. The install is repeated when `pyproject.toml` or `clinc/step.c` is newer than it. `.ci/run` installs the system packages, checks that the tools below are on the PATH and calls `make test` with an empty HOME. The main job shows its progress as tasks done of the total; `JOBS=2 make lib` limits the worker processes. `make unit` runs the unit tests alone.

## Tools

CLINC needs, on the PATH: ngspice with libngspice, a C compiler (`cc`), OpenSTA (`sta`), Yosys, Magic (through `signoff extract`), and `signoff`, the sign-off command for the written Liberty (kind `models`). `signoff run signoff/<kit>.toml` (or `signoff/<kit>-sample.toml`) ends with its verdict on the last line. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. The kits are read from `$PDK_ROOT` (sky130A and ihp-sg13g2). Python 3.12 or newer is needed, because InSpice needs it; the pinned packages are in `pyproject.toml`.

## Running on a Dask cluster

The main job can send its tasks to a Dask `distributed` scheduler in place of its own worker processes, so that the cells are characterised on several machines:

    .venv/bin/python -m clinc run --scheduler tcp://HOST:8786

The tasks, their order and the retry rule are those of a local run, and `build/report/tasks.csv` lists every attempt as before. As many tasks run at a time as the cluster's workers have threads, and `--jobs` is ignored. The netlist extraction, the Liberty stage and the reports stay on the machine that runs `clinc`.

The scheduler is started on one machine and the workers on each machine that computes, with N at most its core count:

    DASK_DISTRIBUTED__SCHEDULER__ALLOWED_FAILURES=1 .venv/bin/dask scheduler
    DASK_DISTRIBUTED__WORKER__DAEMON=False .venv/bin/dask worker tcp://HOST:8786 --nworkers N --nthreads 1

| setting | value | reason |
|---|---|---|
| `distributed.scheduler.allowed-failures` | 1 | a task whose worker is lost runs once more, as in a local run; `clinc run` stops with exit 2 on any other value |
| `distributed.worker.daemon` | False | a task starts its ngspice session in a child process, which a daemon process can't have; such a worker stops the run |
| `--nthreads` | 1 | a worker that dies is charged with the one task it held |

Each worker machine needs the kits under `$PDK_ROOT`, ngspice with libngspice, and Python 3.12 or newer with CLINC installed with the pinned packages and the `cluster` extra and the step callback compiled, as the make targets install them. The scheduler needs the same Python and `distributed` only. The project folder must be at the same path on every machine, on a shared file system, because the tasks read the corner tables and netlists and write their shards and run folders under `build/`.
