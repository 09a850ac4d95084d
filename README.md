# itwin

itwin measures the setup and hold constraints of sky130_fd_sc_hd sequential cells with ngspice and writes them as Liberty that OpenSTA and Yosys read. Each constraint is found by bisection over the data-to-clock skew and judged by the 10% clock-to-output pushout criterion of "Methodology of calculating dependent timing constraints for libraries of standard digital cells" (Section III). Each hold is searched twice, with the data's previous edge before and after the opposite clock edge, and the larger is written. The cells are simulated on the kit's layout extracted with capacitance, which is the netlist that signoff also simulates. The written Liberty holds the independent setup and hold of every grid point. The dependent values at the centre grid point, the Dependent-Setup and Dependent-Hold margin sweeps of the same paper (Section IV), the setup-hold contour and the least setup plus hold sum are published in a study report beside them, with plots and a table of least-sum pairs. The index points of each table are placed from the measured curvature of the constraints, so that OpenSTA's interpolation between them stays within the accuracy bound, and every shipped setup and hold entry of the kit is audited against the measured values at the typical, hot and cold corners.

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

`make audit` runs the whole flow with its defaults. It extracts the netlists with `signoff extract`, characterises every cell of `cells.toml` that `signoff/pending` does not list as not built at each corner of the specification with its study point, on the grids of `grids.toml` (`itwin characterise --study`), sweeps every written constraint (`itwin verify --split`), times a register-to-register path at every corner (`itwin paths`), rebuilds the sample of signoff's rebuilt check (`make sample`), runs `signoff run signoff/itwin.toml`, writes the study reports (`itwin study`) and last audits the kit's tables (`itwin audit`). `make test` runs the tests (`build/venv/bin/python -m pytest -q`). The grids are placed by `itwin grow`, which you run on its own when a cell or corner is added. The itwin user guide in `doc/guide.rst` gives every command, target and output file, and `doc/design_review.rst` names the test or run that covers each finding of the design review.

| Run | Time | Commit |
|---|---|---|
| `itwin grow` of dfrtp_4 at ss_100C_1v60: line scans, a 17 x 17 placement, one full pass and 256 cell centres, `--workers 5` | 3986 s | 2dda2d6 |
| `itwin grow` of dfbbn_1 at tt_025C_1v80 (11 x 12 points) and ff_n40C_1v95 (10 x 10), side by side, `--workers 2` each | 6493 s and 5267 s | 3a51436 |
| `itwin characterise --study` of dfrtp_4 at tt_025C_1v80 (10 x 8 points) and ff_n40C_1v95 (9 x 8), `--workers 1` each, of dfrtp_4 at ss_100C_1v60 (17 x 17 points, with the DC-start searches), `--workers 3`, and of dfbbn_1 at tt_025C_1v80 (11 x 12), `--workers 2`, and ff_n40C_1v95 (10 x 10), `--workers 3` after a resumed stop, all side by side on eight cores | 5146 s, 5699 s, 7358 s, 6424 s and 3826 s | 13e59f3 |
| `itwin verify --split`, one run per cell and corner with `--jobs 2` and one to three sessions per pairing, side by side with the characterisation, paths and audit runs on eight cores: dfrtp_4 at tt, ff and ss (320, 288 and 1156 values), dfbbn_1 at tt (528, stopped once and resumed) and ff (400) | 2817 s, 3484 s and 4084 s, 1334 s after the resume, and 2204 s | 8473ba9 to 36129e8 |
| `itwin paths --jobs 3` of dfrtp_4 and dfbbn_1 at tt and ff and of dfrtp_4 at ss (15 runs, three clock transitions each, beside verify and audit runs on an overfull machine) | 177 to 333 s per run | 48ea45f |
| `itwin audit --jobs 3` at the three corners, beside verify and paths runs on an overfull machine | 784 to 2890 s per cell and corner | 6874f1f to 6744184 |
| `make test` (618 tests, with the virtual environment made first) inside `.ci/run`, held to two cores | 565 s | ab9099f |
| `.ci/run` on a fresh clone with an empty HOME, held to two cores, other runs on the other six | 2498 s | ab9099f |

## Sign-off

`make signoff` runs `signoff run signoff/itwin.toml`, which judges the committed libraries `lib/itwin_CORNER.lib`. The Makefile puts `build/venv/bin` first on the path of every signoff run, because the fault check runs the tests with `python3`. Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, where the parts that are not built yet stand.

An arc that itwin leaves out of a library must have its own row in `signoff/pending`, keyed `spec:arc:CELL/PIN/TIMING_TYPE/KIND/CORNER`. `itwin characterise` and `itwin liberty` write the libraries and then stop with an error when a left-out arc has no row, or when such a row names an arc that is now written. The itwin user guide gives the key in full under Liberty output.
