# itwin

itwin measures the setup and hold constraints of sky130_fd_sc_hd sequential cells with ngspice and writes them as Liberty that OpenSTA and Yosys read. Each constraint is found by bisection over the data-to-clock skew and judged by the 10% clock-to-output pushout criterion of "Methodology of calculating dependent timing constraints for libraries of standard digital cells" (Section III). The cells are simulated on the kit's layout extracted with capacitance, which is the netlist that signoff also simulates. The written Liberty holds the independent setup and hold of every grid point. The dependent values at the centre grid point are published in a study report beside them.

The user guide is in `doc/guide.rst`, and the review of the design, with the test that covers each finding, is in `doc/design_review.rst`.

## What the machine needs

| Tool | Used for |
|---|---|
| ngspice | every simulation |
| OpenSTA (`sta`) | reading the written Liberty in the tests |
| Yosys | reading the written Liberty in the tests |
| sky130A under `$PDK_ROOT` | kit models, Liberty, LEF and SPICE netlists, read where they are installed |
| Python 3.11 with the packages of `pyproject.toml` | itwin itself (numpy, scipy, liberty-parser, matplotlib, pytest) |
| `signoff` | extracting the netlists and judging the written libraries |

`make install` installs the package in editable mode, which puts the `itwin` command on your path. The Makefile runs itwin as `python3 -m itwin.cli`, so `make audit` also works before that.

## Running it

These two commands work on a fresh machine that has the tools above:

```sh
make audit
make test
```

`make audit` runs the main job with its defaults. It extracts the netlists with `signoff extract signoff/itwin.toml`, characterises every cell of `cells.toml` at each corner of the specification with the study point, writes the Liberty files and then writes the study reports. `make test` runs the tests (`python3 -m pytest -q`).

Every file that itwin writes is generated and says so in its header comment, which names the command and run that wrote it.

| Path | Contents |
|---|---|
| `build/extracted/CELL.spice` | extracted netlists |
| `build/runs/CORNER/CELL/` | one run folder per job, with its deck, the ngspice session log and `result.json` |
| `lib/CORNER/CELL.lib` | one library per characterised cell |
| `lib/itwin_CORNER.lib` | the merged library of a corner |
| `reports/CORNER/study.md` | the study report of a corner |

A job is one cell at one corner. `itwin jobs` prints one command line per job, so that you can run the jobs on a scheduler you already have and then write the libraries with `itwin liberty`. A job writes its `result.json` only when it is complete, and `itwin characterise --resume` skips every job that has one.

## Sign-off

`make signoff` runs `signoff run signoff/itwin.toml`, which judges the committed libraries `lib/itwin_CORNER.lib`. Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, where the parts that are not built yet stand.
