# itwin

itwin measures the setup and hold constraints of sky130_fd_sc_hd sequential cells with ngspice and writes them as Liberty that OpenSTA and Yosys read. Each constraint is found by bisection over the data-to-clock skew and judged by the 10% clock-to-output pushout criterion of "Methodology of calculating dependent timing constraints for libraries of standard digital cells" (Section III). The cells are simulated on the kit's layout extracted with capacitance, which is the netlist that signoff also simulates. The written Liberty holds the independent setup and hold of every grid point. The dependent values at the centre grid point, the Dependent-Setup and Dependent-Hold margin sweeps of the same paper (Section IV), the setup-hold contour and the least setup plus hold sum are published in a study report beside them, with plots and a table of least-sum pairs.

The itwin user guide and the design review, which names the test or run that covers each finding, are in the `doc` folder.

## What the machine needs

| Tool | Used for |
|---|---|
| make | running `make audit` and `make test` |
| git | the commit that every run records, and the test of a fresh clone |
| Python 3.11 with its `venv` module | the virtual environment `build/venv`, made with `python3 -m venv` |
| GNU patch | the fault check of `signoff`, which patches the code before it runs a test |
| ngspice | every simulation |
| OpenSTA (`sta`) | reading the written Liberty and checking its slew and load limits in the tests |
| Yosys | reading the written Liberty in the tests, and mapping the counter of `synth/` onto every merged library (`make map`) |
| Icarus Verilog (`iverilog`, `vvp`) | simulating the kit's Verilog model of a cell in the tests, against the `ff` group of the written Liberty, and the mapped counter against its source |
| `signoff` | extracting the netlists and judging the written libraries |
| `PDK_ROOT` | the folder that holds sky130A, whose models, Liberty, LEF and SPICE netlists are read where they are installed |

Both commands first make the virtual environment `build/venv` with `python3 -m venv` and install into it the package in editable mode and the pinned packages of `requirements.txt` (numpy, scipy, liberty-parser, matplotlib, pytest) from PyPI. The environment is made once and used again by every later run, and it is installed again when `requirements.txt` or `pyproject.toml` changes. The Makefile runs itwin as `build/venv/bin/python -m itwin.cli`. To run the `itwin` command yourself, put `build/venv/bin` on your path. `make install` makes the environment alone.

## Running it

These two commands work on a fresh machine that has the tools above and can reach PyPI:

```sh
make audit
make test
```

`make audit` runs the whole flow with its defaults. It extracts the netlists with `signoff extract signoff/itwin.toml --to build/extracted`, characterises every cell of `cells.toml` that `signoff/pending` does not list as not built at each corner of the specification with the study point, on the grids of `grids.toml` where they are grown, and writes the Liberty files (`itwin characterise --study`), then sweeps every written constraint (`itwin verify --split`) and times a register-to-register path at every corner (`itwin paths`). It then characterises the sample of signoff's rebuilt check again through the Liberty path alone into `build/lib` (`make sample`, which `.ci/run` runs too), runs `signoff run signoff/itwin.toml`, whose report gives the kit comparison figure, then writes the study reports (`itwin study`), and last audits the kit's tables (`itwin audit`). Because make stops at the first command that fails, `itwin study` runs only when characterisation ended without an error and signoff did not end in FAIL or ERROR. `itwin audit` runs after the study even when the study fails, and `make audit` then ends with the study's failure. `itwin study` fails after writing the reports when a relaxation check moved a value 0.05 ps or more toward the restrictive side (a larger setup or hold), a convergence check moved it 0.05 ps or more either way, a check ended in an error or is missing, a plain netlist comparison failed, the margin sweeps ended in an error, the direct run at a least-sum pair failed, or a history band is incomplete. `make test` runs the tests (`build/venv/bin/python -m pytest -q`).

On this 8-core machine, in the run at commit 0759a7c, the three corner jobs of `itwin characterise --study` on the kit's grids ran side by side, one session each, and took 2143 s (tt), 2255 s (ff) and 2342 s (ss), about two thirds of it in the margin sweeps and the contour. On the grown grids at commit eb23d25, with `--workers 2`, the tt and ff jobs took 2590 s and 2698 s while other runs kept the machine's load near 12. At commit 74959d4 the ss job on its 12 x 12 grid took 1106 s with `--workers 6`, and its study point another 1164 s with `--workers 4`, the grid read back from the journal. `itwin paths` at tt and ff (three clock transitions each, `--jobs 2`) took 122 to 270 s per run at commit 673945b, and `itwin audit` 563 s (tt), 656 s (ff) and 692 s (ss) at commit aa1e88c, its three jobs side by side. `make sample` on the grown grids of `grids.toml` (10 x 8 points at tt, 9 x 8 at ff) took 1500 s at commit bea3353, with its two jobs side by side, and the 353 tests of `make test` took 271 s in `.ci/run` at commit 517c136, held to two cores. The time of `.ci/run` on two cores is measured for every change and given with its core count in the closing note of that change.

Every library and study report that itwin writes names the command and the runs that wrote it. The libraries also say in their header comment that they are generated.

| Path | Contents |
|---|---|
| `build/extracted/CELL.spice` | extracted netlists |
| `build/runs/CORNER/CELL/` | one run folder per job, with its deck, the ngspice session logs, the journal, `result.json` and, while a run works in it, `run.lock` |
| `build/map/CORNER/` | the Yosys run of `itwin map` with its log and the mapped netlist `mapped.v`, and the testbench and simulation log under `simulation/` |
| `lib/CORNER/CELL.lib` | one library per characterised cell |
| `lib/itwin_CORNER.lib` | the merged library of a corner |
| `grids.toml` | the grown constraint grids, written by `itwin grow` |
| `reports/CORNER/study.md` | the study report of a corner |
| `reports/CORNER/verify.md` | the direct-run verification of the written constraints of a corner |
| `reports/CORNER/paths.md` | the timed register-to-register path of a corner, OpenSTA against ngspice |
| `reports/CORNER/findings.md` | the audit of the kit's constraint tables: entry and pair flags, and the kit medians |
| `reports/CORNER/CELL_PIN_TIMINGTYPE_EDGE_errors.png` | the histogram of the signed errors of a flagged kit table |
| `reports/CORNER/pairs.csv` | the least-sum setup and hold pairs of a corner whose direct run passed |
| `reports/CORNER/CELL_PIN_PAIRING_sums.png`, `..._contour.png` | the sums against margin, and the contour with the kit's pair |

`make map` runs `itwin map`, which maps the four-bit counter `synth/counter.v` with Yosys onto every merged library `lib/itwin_CORNER.lib`, its registers with `dfflibmap` onto the written cells and its logic with `abc` onto the kit's cells of the same corner, and prints Yosys's count of the written cells. It fails unless every register matches a written cell directly and Yosys prints no error or warning other than two known notes of ABC. The mapped netlist is then simulated with the kit's Verilog models against the source in one Icarus Verilog testbench, over 200 input vectors drawn with a fixed seed, and any difference, x or z fails. `.ci/run` runs it after the tests. The itwin user guide describes it under Mapping.

`make verify` runs `itwin verify`, which sweeps every written setup and hold value with fresh direct runs and writes `reports/CORNER/verify.md`, and `make verify-sample` probes the study point and one point between grid points of every committed table at the written or interpolated value plus and minus B, as `.ci/run` does. `make paths` runs `itwin paths`, which times a register-to-register path of two dfrtp_4 at every corner and every clock transition of the kit's constraint grid with OpenSTA on the written library and with ngspice on the extracted netlists, and writes `reports/CORNER/paths.md`. It fails when OpenSTA's least clock period or hold-breaking skew, for either edge of the launched value, lies more than 10% from ngspice, when the setup or hold time that OpenSTA looked up for either edge lies more than 2B from the constraint part of the ngspice path (the least period less the launch delay to D, or the launch delay less the breaking skew), or when the library lacks a table that the path needs. `make paths-sample` does the same on the rebuilt tt and ff libraries, as `.ci/run` does. The itwin user guide describes it under Timed paths.

`itwin audit` judges every shipped setup and hold entry of the kit against the written independent value at the same point, and every shipped pair by a direct run and by its sum's distance below the least measured sum, and writes `reports/CORNER/findings.md`. Flags are findings about the kit and never fail the run; an error, or an arc that is left out of the written library, does, unless `--as-it-stands` is given for a corner whose left-out arcs are listed in `signoff/pending`. `make audit` runs it last. The itwin user guide describes it under Audit.

`itwin grow` checks every written library between its grid points and grows the grids that miss into `grids.toml`, which every later characterisation reads. The itwin user guide describes both under Verification.

A job is one cell at one corner. `itwin jobs` prints one command line per job, so that you can run the jobs on a scheduler you already have and then write the libraries with `itwin liberty`. A job appends every finished search to `journal.jsonl` in its run folder, with the commit, the integrator settings and hashes of its inputs, and writes its `result.json` only when it is complete. `itwin characterise --resume` keeps every job whose `result.json` has no arc that ended in an error, and continues every other job from its journal, so a stopped run loses at most the searches in progress. It refuses a journal made under another commit, deck, netlist, kit model section, cell entry or integrator settings, and names what changed. A run folder is locked while a command works in it, so a second run on it stops at once. SIGTERM or Ctrl-C ends every worker and ngspice session of the run and prints what each job kept and the command that continues it with `--resume`. Each finished search prints a progress line with the count of searches done, the total and an estimate of the time left. `--workers N` lets one job search the rows of its constraint grids in N ngspice sessions side by side, with the same results as in one session; the itwin user guide gives the order that keeps them equal.

## Sign-off

`make signoff` runs `signoff run signoff/itwin.toml`, which judges the committed libraries `lib/itwin_CORNER.lib`. The Makefile puts `build/venv/bin` first on the path of every signoff run, because the fault check runs the tests with `python3`. Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, where the parts that are not built yet stand.

An arc that itwin leaves out of a library must have its own row in `signoff/pending`, keyed `spec:arc:CELL/PIN/TIMING_TYPE/KIND/CORNER`. `itwin characterise` and `itwin liberty` write the libraries and then stop with an error when a left-out arc has no row, or when such a row names an arc that is now written. The itwin user guide gives the key in full under Liberty output.
