# skims

skims is a Python tool that sizes current-limited sense-FET switches on SKY130. Saturation-only gm/ID tools get this kind of block wrong, because the pass device sits in deep triode, the sense ratio error comes from the VDS mismatch between sense and main fingers, and the spread of the limit is set by mirror mismatch at ratios in the thousands. skims builds triode and gm/ID tables per corner from ngspice sweeps and fits Pelgrom coefficients from short Monte Carlo runs. From these it chooses the sense ratio, the widths, Rset and the compensation, and it writes the xschem schematic.

The tool is proved on two blocks. The first is a bidirectional switch of two common-source nfet_g5v0d10v5 devices that holds its current at a programmed limit. The second is the undervoltage lockout on its floating gate supply. Both are laid out with Magic's device generators and klayout.db and signed off over corners and mismatch.

## Status

The power stage (`power_stage`) is drawn and signed off on its own rows: the pair's on resistance and the sense ratio error after rc extraction, at every corner and over 40 mismatch samples. Its metal and vias are held to the current ratings of the kit's technology LEF (`doc/power_stage.rst`). Its finger sizes come from `design/power_stage.json`, a first cut written by hand. The characterisation layer is built: triode and gm/ID tables of nfet_g5v0d10v5 and pfet_g5v0d10v5 at every corner of the specification, and Pelgrom coefficients fitted to fixed-seed mismatch runs (`doc/tables.rst`).

The limiter is sized and drawn as a schematic (`doc/sizing.rst`). `python -m skims size` chooses the sense ratio, Rset and the matched devices from the tables and writes `design/limiter.json` with its predictions, and the schematic writer draws the control cells and the `limiter` cell around the power stage. Each loop has a Miller R-C from its gate to its comparison node, preset while the loop is idle, a comparison-node clamp, a take-over pull-down and a release detector, and the sizing chooses the compensation from the tables and predicts the settling at each corner. SET tied to VDDG releases the limit through the `set_release` cell, which the sizing places above the end of the reference's linear range at every corner. On the schematic the limit and settling rows of both steps, with 50 Ohm and with 50 Ohm and 10 mH, hold at the six corners and over 40 samples, and so do the on-resistance and quiescent rows (figures in `doc/sizing.rst`). These runs keep res_xhigh_po flat over temperature, because ngspice drops the coefficient that the kit's card gives it. With that coefficient the limit leaves the window at ff_hot and ss_cold and the quiescent current passes 100 uA at ff_hot, and with the extracted power stage in place of its schematic the 10 mH step settles after 20 us at tt. The sizing predicts the quiescent current term by term and Ron at each corner, and `python -m skims predictions` holds both within 10 % of the schematic's sign-off run. The `loop` bench measures each loop's phase margin, which is below the 45 degrees of its own rows at several corners, and the `sweep` bench shows that the limit is wrong below about 0.35 V of SET, where at the cold corners the switch can be fully on with no limit. The sizing also predicts the loop with MA in triode at 0.2 V and 0.35 V and in saturation at 7 V, into 50 Ohm and with 10 mH, and the `loop` bench runs the 0.35 V point as well. The six `overload` benches hold a 10 mH load at 1.2 and 2.0 times its demand, release and repeat an overload, ramp the source into the limit, dwell just below the limit, step to a low source and reverse the source, and the `sense` bench measures the sense chain's lag and its time to report a step. Most of these rows fail on the present loop and stand in `signoff/pending` with their figures, for the loop's redesign. `python -m skims published` sets the published design's arithmetic and limit-against-setting curve beside ours (`doc/published.rst`). The limiter has no layout yet, and the undervoltage lockout is not built. Every row, bench, cell, view and fault of the specification that is still missing stands in `signoff/pending` with its reason.

## Tools

| Tool | Version | Used for |
| --- | --- | --- |
| ngspice, batch mode | 45 | simulation |
| xschem | 3.4 (3.4.7 on this machine) | schematics and netlists |
| Magic | 8.3 | the kit's device generators, extraction and DRC |
| klayout.db | | placing and wiring the layout |
| netgen | | LVS |
| OpenVAF | | compiling the Verilog-A model of the switch (not used yet) |
| `signoff` | | sign-off of the blocks: DRC, LVS, extraction and the specification over corners and mismatch |

`signoff` is installed on the machine and is not part of this repository. The kit is sky130A under `PDK_ROOT` (by default /opt/pdk). The Python packages are numpy, scipy, pandas, klayout (for klayout.db) and matplotlib (for the comparison plot), with pytest for the tests, all installed from PyPI.

## Running

```
make
make test
```

`make` is the main job. It builds the device tables and the mismatch fit, netlists the committed schematics, builds the layout, sizes the limiter again and writes a fresh copy of the generated views, then runs the sign-off, compares the sizing's predictions with it and sets the published design beside the sweep. `make test` runs the same steps with pytest after the characterisation, because the sizing's tests read the full tables.

The characterisation has targets of its own:

| Target | Command | Output |
| --- | --- | --- |
| `make tables` | `python -m skims tables` | `build/tables/*.pkl`, and Ron times W at every corner |
| `make pelgrom` | `python -m skims pelgrom` | `build/pelgrom/fit.json`, and A_VT and A_beta of each device |
| `make characterise` | both | |
| `make benchmark` | both, timed | the wall time of each |
| `make size` | `python -m skims size` | `design/limiter.json`, from the tables and the fit |
| `make schematic` | `python -m skims schematic` | the xschem views in `xschem/` |
| `make metal` | `python -m skims metal` | the power stage's metal and vias against the kit's current ratings, at the highest limit and at the step's peak (`make layout` runs it too) |
| `make predictions` | `python -m skims predictions` | the sizing's limit, sigma, Ron and quiescent current against the last sign-off run, and its loop crossover and margin against the `loop` bench's 50 Ohm and triode cases |
| `make overload` | `signoff sim` of each overload bench | every overload figure at tt, ss_hot, ss_cold, ff_hot and ff_cold in `build/overload/figures.md`, the long run that chose each overload row's three corners |
| `make review` | `bash doc/review/run.sh` | the review decks at their corners, outside `make test` |
| `make published` | `python -m skims published` | the published design beside ours, from the last sign-off run's sweep (`PUBLISHED_PLOT=doc/published.png` for the committed figure) |

ngspice runs go side by side, one thread each. `JOBS=N` sets how many run at once (every core by default).

Both targets need the Python packages of `pyproject.toml` installed in the interpreter that `PYTHON` names (python3 by default). `.ci/run` installs them before it calls `make test`, and it is what CI runs on every landing.

## Sign-off

Only a run whose last line is SIGNOFF PASS is signed off. A run whose last line is SIGNOFF OPEN exits 0, but the items listed in `signoff/pending` remain open. They are still run and printed on every run. SIGNOFF FAIL exits 1 and fails CI. The specification is `signoff/limiter.limits.toml`, a locked copy that is never edited here.

## Repository

| Path | Contents |
| --- | --- |
| `skims/` | the Python package |
| `design/` | sized designs and their predictions (generated, committed) |
| `xschem/` | schematics and symbols (generated by skims, committed) |
| `benches/` | ngspice testbenches that `signoff` runs |
| `signoff/` | sign-off configuration, the locked specification and the pending list |
| `tests/` | pytest, with `cases/` for inputs we write, `fixtures/` for inputs taken from elsewhere and `faults/` for the planted fault patches |
| `doc/` | datasheet, design review table, the modelling study and the comparison with the published design |
