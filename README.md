# Gribo

Gribo is a Python 3.11 library of layout primitives for matched analog circuits on SKY130. Each primitive is a parameterised Python object that writes a Magic 8.3 Tcl script. The script calls the kit's own device generators, places the devices, draws rings and routing, labels the ports on metal and writes GDS. Every layout is compared with an xschem schematic drawn apart from it.

Release 0.1 holds the common-centroid pair (`CommonCentroidPair`) at six sizes, the interdigitated mirror (`InterdigitatedMirror`) at four sizes and the cascode mirror (`CascodeMirror`) at five, the guard ring (`GuardRing`) at three and the isolated well (`IsolatedWell`) at three sizes of each kind, an nfet in its own p-well over deep n-well and a pfet in its own n-well. `gribo check` reads each built cell's GDS and fails it when its matched groups do not share a centroid or a ring is open. The OTA and the monitor follow, and `signoff/pending` lists what is not built or not met yet.

Release 0.2 adds the OTA (`gribo_ota`), a rail-to-rail folded cascode whose cascodes are gain-boosted through the bodies of their boost devices, with every bias generated on chip. `gribo size ota` sizes it from gm/ID tables of the kit's four core devices, its xschem schematic is built from instances of the primitives' reference cells, and `signoff/ota.toml` holds it to the specification on the schematic until its layout exists.

## 1 Commands

The commands are listed in the following table. Each of them but `make check` creates a virtual environment in `.venv/` and installs the package into it first, so each works alone on a fresh machine.

| Command | Action |
|---|---|
| `make signoff` | builds every layout and netlist into `build/`, then runs `signoff run` on every configuration in `signoff/` |
| `make check` | runs `gribo check` on every cell of `layout/sizes.toml` in `build/`, and fails when a cell's groups file is missing or a groups file in `build/tcl/` belongs to no cell of the table (it builds nothing itself). `CHECKED` and `SIZES` name another build folder and size table, as `make probe` does for `build/probe/` |
| `make gmid` | sweeps the kit's four core devices into gm/ID tables in `build/gmid/` (one ngspice run per device, corner and temperature, `JOBS` at a time) and runs their second routes (`gribo gmid-check`) |
| `make size` | runs `gribo size ota` on the gm/ID tables into `build/size/` (its report, a JSON file of every figure and the sizes) and fails when `design/ota.sizes.toml` differs from its output or a rule or row is predicted to fail without a pending row |
| `make probe` | draws the off-table sizes of `tests/cases/probe_sizes.toml` into `build/probe/` and runs DRC, LVS and extraction on them |
| `make test` | runs the unit tests, the build with the gm/ID tables, the checker, the off-table sizes and the sign-off, then prints `signoff/pending` |

`make test` is the project's test command, and `.ci/run` calls it. `make` alone builds the layouts and reference netlists. After `make test` on a clean tree, `python3 doc/tables.py` writes the datasheet's tables from that run into `doc/generated/`.

## 2 Tools

The following tools must be on the machine. None of them is installed by the project, and `.ci/run` stops when one is missing. It installs `make`, `rsync` and `patch` with `apt-get` where they are missing.

| Tool | Use |
|---|---|
| Magic 8.3 | device generators, layout, extraction |
| netgen | LVS |
| KLayout | the kit's DRC deck, GDS reading |
| xschem 3.4 | reference schematics, the OTA's schematic, their netlists and the datasheet's figure of the schematic |
| ngspice 45 | benches |
| SKY130 kit (`sky130A`) under `$PDK_ROOT` | devices, rules and models |
| `signoff` | DRC, LVS, extraction, specification and lock checks |

The Python packages `klayout`, `numpy` and `pytest` come from PyPI and are installed into the virtual environment. `matplotlib` (the optional group `doc`) draws the design charts of `doc/figures/` and is needed only to draw them again.

## 3 Sign-off

`signoff` is the project's sign-off. The project configures it in `signoff/NAME.toml` and writes none of its checks. A configuration is signed off only when the last line that `signoff` prints is `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is on `signoff/pending`, which is not a sign-off.

The locked specification is kept as an equal copy in `signoff/*.limits.toml`, and each configuration includes its own.

## 4 Repository

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `src/gribo/` | geometry on the 5 nm grid, Tcl writer, kit devices and rules, the size table reader, Magic runner, netlisting, the matched-group checker (`check.py`), the wiring balance (`wiring.py`), the gm/ID sweep, reader and second routes (`gmidsweep.py`, `gmid.py`, `gmidcheck.py`), the gmb/gm study (`gmbstudy.py`), the datasheet grid tables (`rst.py`), the OTA's circuit (`ota.py`) and sizing (`otasize.py`), the kit's threshold matching (`matching.py`), block schematics and their netlists (`schematic.py`, `blocksizes.py`), and the `op` bench with its netlist reader (`opbench.py`, `spicenet.py`) |
| `src/gribo/primitives/` | the primitives |
| `layout/` | `sizes.toml`, with every cell's primitive and size; `gribo layout` draws every cell of it |
| `xschem/primitives/` | reference cells of the primitives |
| `xschem/ota/` | the OTA's schematic, written by `draw.py` from `design/ota.sizes.toml`, and its symbol |
| `design/` | `ota.sizes.toml`, written by `gribo size ota` |
| `benches/` | ngspice decks that `signoff` runs |
| `signoff/` | configurations, locked limits and the pending list |
| `doc/` | datasheets and the review table, in reStructuredText; `tables.py` writes `generated/` from a run, `figures/charts.py` draws the design charts from the gm/ID tables, and `figures/schematic.py` exports the OTA's schematic as a figure |
| `tests/` | unit tests, with `cases/` (inputs written here) and `fixtures/` (files from elsewhere) |
