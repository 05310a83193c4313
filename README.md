# jetlvf

jetlvf characterises the sequential cells of sky130_fd_sc_hd in ngspice and writes Liberty libraries with NLDM delay and transition tables, leakage and internal power (LVF sigma tables follow). The libraries are for a timing team that signs off an automotive design hot (125 C) and cold (-40 C). A third use, typ, is where the library is proven against the kit's own tables.

## Design

A cell list (`cells.txt`, one full cell name a line) selects catalogue entries under `cells/`. Each entry gives the cell's pins, its storage group with function strings, and for every arc the stimulus that makes the output move. A use from `corners.toml` names the device-model section, supply and temperature, and the kit Liberty from which the header and each table's index values are taken. The kit's templates hold placeholder indices, so the index values come from the kit's own table of the same cell, pin, related pin and kind.

For every cell and use one ngspice deck is built from the templates in `templates/`. It loads the combined sky130 models once, includes the cell's netlist (by default the Magic extraction in `netlists/extracted/`), and runs every slew and load point in a `.control` loop that changes the load with `alter` and the input edges by altering the PWL vector of each source. A deck is made of blocks (calibration, timestep study, grid, probes, refinement rounds, leakage, input power). Each block's results are cached under `build/cache` by the SHA-256 of its own text, the deck's common part (models, section, supply, temperature, options), the netlist text, the model path and the ngspice version. Any ngspice line that starts with `Error`, other than a failed measurement, fails the deck. A failed measurement is never given a value, and its arc is left out of the library and reported.

Delays are taken at the header's 50 % thresholds and slews at its 20 % and 80 % thresholds, with a linear input ramp of slew / 0.6. After the grid run every cell of a table is probed at its centre, and where bilinear interpolation misses the probe by more than 2.5 % or 1 ps the midpoints are added and run, for at most three rounds. A table that still misses keeps its arc out of the library. Setup, hold, recovery, removal and pulse-width tables are found by searches on the offset between two edges, each judged by the criterion of its kind. Their index values start from the kit's and are placed from searches along the table's edges, where each search starts from a forecast of its value, and every cell of the placed grid is then probed at its centre and refined for at most two rounds. Leakage is the supply current of each static state in the catalogue, and internal energy the supply charge of an edge times VDD, less leakage and the charge that rising outputs take into their loads, counted until the supply has settled. An output's table holds its event less the related pin's own energy, shared among the outputs that move, so that a reader adding the pin's and the outputs' tables counts the event once. The method and its measured figures are in `doc/method.rst`, the results in `doc/results.rst`, and the design review in `doc/design_review.rst`.

## Tools

| Tool | Version | Where it comes from |
| --- | --- | --- |
| ngspice | 45 | the machine's build on PATH |
| Magic | 8.3 | the machine's build on PATH, with the kit's `libs.tech/magic/sky130A.magicrc` |
| OpenSTA | 3.1 (`sta`) | the machine's build on PATH |
| Yosys | 0.69 | the machine's build on PATH |
| sky130A kit | 1.0.493 | `$PDK_ROOT/sky130A` (sky130_fd_sc_hd and the combined device models) |
| signoff | 1.6 | the machine's sign-off command on PATH |
| Python | 3.11 | with liberty-parser and numpy from PyPI (`pyproject.toml`) |

The plan names liberty-parser for reading the kit's Liberty, and PyPI serves it (0.0.29). Only the header and the cells in use are cut out of the 13 MB kit files before liberty-parser parses them.

`signoff` is the project's sign-off. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Commands

A fresh clone needs no set-up step. Both commands below create `build/venv` from `pyproject.toml` with `python3 -m venv` and pip when it is missing or older than `pyproject.toml` (`tools/venv.sh`), and then run from it.

The main job characterises the CI sample's rows at the default use (typ) and writes `build/lib/typ.lib` with its report:

```
bin/jetlvf char
```

The test command runs the unit tests, the extraction check, the CI sample at every use, the project's gates and `signoff run signoff/jetlvf.toml`, printing the time of each stage. The CI sample is `ci.rows`, one row a cell, use, table kind (delay, constraint, power or sigma), arc (the timing group as PIN/timing_type, or `*`) and method, chosen so that CI ends within 50 minutes on two cores (`doc/method.rst`, CI budget). A row whose tables are not written fails CI. Every other row is characterised by the release run, `tools/release.sh`, over `release.rows`, which is not part of CI and ends with `signoff run signoff/release.toml`. The libraries under `lib/` are the release run's, with energy tables written in later from a run of the delay and power rows (`doc/results.rst`, Power), and those under `lib/ci/` are CI's. The three uses are characterised side by side, each with every core, so that no core idles once the quickest use has finished. `.ci/run` checks for the machine's tools, installs the Debian packages it lacks and then calls the test command.

```
bash tests/run.sh
```

The individual commands:

```
bin/jetlvf extract cells.txt                   # Magic extraction into netlists/extracted (--check compares)
bin/jetlvf char --rows ci.rows --use cold-40   # the CI sample's rows at cold-40 into build/lib/cold-40.lib
bin/jetlvf char my_cells.txt --use typ         # every arc of the cells in a list of your own, instead of rows
bin/jetlvf char my_cells.txt --use hot150 --corners my_uses.toml   # a use of your own; outside -40..125 C it is flagged
bash tools/release.sh                          # release run: release.rows at every use into build/release
bin/jetlvf paths build/lib/typ.lib --use typ   # timed-path gate: OpenSTA against ngspice on a dfrtp_4 chain
bin/jetlvf paths LIB --use typ --chains dfrtp_4,latch,gated_clock   # also through a transparent dlxtn_1 and a dlclkp_2 clock gate
bin/jetlvf playback build/lib/typ.lib --use typ --rows ci.rows -j 3   # constraint tables against direct searches at the validation points, on a fresh Magic extraction
bin/jetlvf map build/lib/typ.lib               # Yosys maps a shift register with reset to the library
build/venv/bin/python -m jetlvf.merge lib --from build/power   # energy tables of a delay and power run written into lib/USE.lib
signoff run signoff/jetlvf.toml                # sign-off of the CI sample
signoff run signoff/release.toml               # sign-off of the release run
build/venv/bin/python bench/cost.py --against REV   # benchmark: CPU a table point by block kind, against REV (--kinds delay,power for those tables alone)
build/venv/bin/python bench/stimulus.py             # today's stimulus against the first landing's, every side state
build/venv/bin/python bench/clock_inverter.py --use cold-40   # dlclkp_2 with each clock-inverter transistor twice as long
build/venv/bin/python bench/dwell.py                # clear delay of dfrtp_4 against the time CLK has been high
build/venv/bin/python bench/criteria.py -j 8        # one-off searches with today's criteria beside the release tables and the kit's
```

`bin/jetlvf` runs the venv's own `jetlvf`, which is also on PATH in a shell that has run `source tools/venv.sh`. The LVF options of `jetlvf char` (`--method`, `--mc` and `--seed`) stop with an error until LVF is built, because the library would have no sigma tables (`plan:lvf:monte-carlo` and `plan:lvf:sensitivity` in `signoff/pending`).
