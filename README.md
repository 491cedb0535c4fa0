# snipsize

snipsize sizes the front end of a poly-phase-filter (PPF) temperature sensor and its 4:1 analog test mux on SKY130, from the sensor's own equations. It writes every netlist, testbench and layout script itself, and proves the result in ngspice before and after layout.

The front end has four cells. `ppf_core` holds the split-element PPF, its two drivers and the double-tail comparator that decides at each zero crossing. `test_mux4` selects one of the two filter nodes or the two drives, and `test_buf`, the rail-to-rail test buffer on its own supply `vdd_test`, carries that node to the pad. The top cell `ppf_frontend` places the three blocks and wires them. The layout step draws all four cells, and sign-off judges every row on the extracted netlists. `signoff/pending` lists everything that is not built or not met yet.

## Commands

| Command | What it does |
|---|---|
| `make` | the main job on the default specification (`specs/default.toml`): measures the kit figures into `design/kit.toml`, solves the sizes into `design/sizes.toml`, and writes the netlists in `cells/`, the bench decks in `benches/` and the layout (`build/layout/*.tcl`, `build/gds/*.gds`) |
| `make check` | builds every netlist and layout from source, checks that the committed generated files are current, runs pytest, runs `signoff run signoff/ppf_frontend.toml` whole and prints `signoff/pending` |

`.ci/run` also prints the core-minutes of each bench of that sign-off run (`tools/bench_times.py`, from the times of its run folders) and of the run and CI as a whole.

Both create what they need on a fresh machine of this kind: a virtual environment in `.venv` with the Python packages named in `pyproject.toml`. `.ci/run` installs the system packages and calls `make check`.

The steps can also be run one at a time with the `snipsize` command (`.venv/bin/snipsize kit`, `solve`, `netlist`, `layout`). `snipsize kit` prints the measured figures as a table (TC1, TC2, α, the corner ratios and the switch) before it writes `design/kit.toml`, as `snipsize solve` does with the sizes. `snipsize theory` (or `make theory`) prints the derivation's FoM reproduction and the sensitivity, noise and budget tables of the sized filter. `snipsize study NAME` runs a study deck from `benches/studies/` on the schematic at a chosen corner (`--netlist build/extracted/ppf_core.spice` runs it on the extracted core, and `--set NAME=VALUE` replaces a field of the deck, such as `HOLD_OFFSET` of `sampling_hold`), and `doc/design.md` names the studies behind its figures. Every study and kit run gets a new folder of its own under `build/studies` or `build/kit`, named after its conditions with a unique ending, so runs started together never read each other's output. The command prints the folder it used.

`snipsize noise` prints the transient noise sources that stand in for the filter's resistors, sized from a `.noise` run at one corner and temperature. With `--static` it runs the static check (each node's noise from `.noise`, from a transient with the sources, and kT/C_tot), with `--bench` the noise bench at one point, and with `--record design/noise.toml --netlist build/extracted/ppf_frontend.spice` the bench at every point of the `temperature_noise` row, written to that file. The noise runs are of the front end in sensing mode, on the schematic's four cells unless `--netlist` names an extracted `ppf_frontend`. `snipsize cosize` sweeps the mux's gate width on the schematic against the on-resistance, the deselected mux's temperature error and the pad's phase at ss and 125 °C, and prints the table (`--width` picks widths). `snipsize loop` runs the behavioural model of the readout's tracking loop for the worst point of `design/noise.toml`. Their runs go under `build/noise`.

## Tools the project needs

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows on the extracted netlists, and the planted faults |
| ngspice | every simulation |
| Magic | the layout, written by the tool's own Tcl, and the GDS |
| Python 3.11 or newer | the tool, with SymPy, SciPy, NumPy and pytest installed into `.venv` from PyPI |

The SKY130 kit must be installed under `$PDK_ROOT` (`sky130A`). Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A run that ends in `SIGNOFF OPEN` has every failing item on the pending list, and the design is not signed off.

## Layout of the repository

| Path | Contents |
|---|---|
| `src/snipsize/` | the package |
| `specs/` | input specifications |
| `design/sizes.toml` | sizes written by the tool (generated, committed) |
| `design/noise.toml` | the noise bench's figures at every point of its row, written by `snipsize noise --record` (generated, committed) |
| `cells/` | schematic netlists written by the tool (generated, committed) |
| `benches/` | testbench decks and their post-processing; `phase.sp`, `kickback.sp`, `sampling.sp`, the `noise_*.sp`, the `buf_*.sp`, `frontend_phase.sp`, `current.sp`, `mux_ron.sp`, `mux_leak.sp` and `pad_phase.sp` decks are written by `snipsize netlist`; `mux_leak.py` and `noise.py` are sign-off's command benches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design document and review table |
| `tests/` | pytest; `tests/cases/` own inputs, `tests/faults/` fault patches |
| `tools/` | CI helpers: the timer of the sign-off run and the per-bench times |
