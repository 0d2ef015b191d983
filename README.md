# ProbeCap

ProbeCap measures the input and three-state pin capacitance of sky130 standard cells in ngspice and writes it as Liberty pin groups that OpenSTA and Yosys read. The twelve cells of `config/probecap.toml` exist in both sky130_fd_sc_hd and sky130_fd_sc_hdll and are measured at the corners tt_025C_1v80 and ff_100C_1v95. nand3_2, a21oi_2, mux2i_1, xor2_1, ebufn_4, dfrtp_1 and inv_2 are the cells of the specification. nand2_1 and buf_1 are added because Yosys needs a 2-input NAND and a buffer to map a design, and clkinv_1, clkinv_2 and clkinvlp_2 are added because they set the class bound of the inversion voltage. Every capacitance in a ProbeCap library comes from the project's own ngspice runs. The kit's Liberty is read only for its header, pin directions, functions and states, and the kit's shipped values are used only for comparison.

Each input pin is driven by an ideal ramp at the library's reference slew, with its side inputs tied to the rails, and each edge of a combinational case starts from its own DC operating point. The rise capacitance is the charge delivered between the rising slew thresholds divided by the voltage between them, and the fall capacitance is found the same way on the falling edge. The written value of a pin is the largest over its sensitising side vectors. The three-state buffer ebufn_4 and the flop dfrtp_1 are measured in the enable and storage states listed in `config/cells.toml`, and the three-state output of ebufn_4 is measured with its driver off.

The ageing path shifts every transistor of a cell by a stated scenario (`scenarios/aged_nmos_dominant.toml`, NMOS |Vth| +6 % and mobility -35 %, PMOS |Vth| +1 %). `probecap age` writes self-contained aged netlists for each library and corner, in which every device calls an aged copy of its kit subcircuit with its own `dvth` and `u0_ratio`, and `probecap idvg` shows in Id-Vg sweeps that the shifts take effect. Every ageing scenario in `scenarios` of `config/probecap.toml` is characterised on these aged netlists with the same bench and written as its own libraries, named `KITNAME__SCENARIO`. The direct-run check holds the aged values to the same bound, and `reports/findings_SCENARIO.md` compares each of them with the fresh value. `probecap vinv` predicts the inversion voltage of every inverter fresh and aged from its devices' Id-Vg figures, simulates it, and holds inv_2 to the bound that the clock inverters set (`reports/vinv.md`).

The kit's transistor netlists carry no wiring, and the kit's shipped values do, so the plain libraries read low on pins with long wires of their own. `probecap extract` runs Magic in batch mode with the kit's `sky130A.magicrc` on every configured cell, from the hd `.mag` views and from the hdll GDS with the CDL read for the port order, and writes `build/netlists/extracted/LIB/LIB__CELL.sp` with every coupling capacitance and the drain and source areas of each device. The scenario `fresh_extracted`, named in `[extracted]` of `config/probecap.toml`, runs these netlists through the same bench and writes its own libraries, named `KITNAME__fresh_extracted`. The direct-run check holds them to the same bound. `reports/findings_fresh_extracted.md` gives the plain and the extracted value of every pin and edge against the kit, and the median error of each extracted library and corner must be at most 10 %.

## Set-up and use

On a fresh machine, from the project's root:

| command | what it does |
| --- | --- |
| `make` | builds `probecap`, reads the kit, writes the aged and extracted netlists, runs the input-charge benches in ngspice and writes the fresh, aged and extracted libraries |
| `make age` | writes the aged netlists of every scenario in `[ageing]` of `config/probecap.toml` |
| `make idvg` | sweeps the devices fresh and aged, writes `reports/idvg.md` with its plots, and fails when the ageing proof misses |
| `make vinv` | predicts and simulates the inversion voltage of the inverters fresh and aged, writes `reports/vinv.md`, and fails when inv_2 misses the sign, the class bound or the overdrive limit |
| `make vinv-bound` | measures the class bound again and states it in `config/vinv_bound.toml` (not part of `make check`) |
| `make extract` | extracts every cell of both libraries from the kit's layouts with Magic (`scripts/magic/extract.tcl`), checks its ports and devices against the plain netlist and writes the extracted netlists |
| `make signoff-config` | rewrites `signoff/probecap.toml`, `signoff/aged_nmos_dominant.toml` and `signoff/probecap_extracted.toml` from the lists of `config/probecap.toml`, the bound in `config/vinv_bound.toml` and the faults files in `signoff/` |
| `make samples` | copies the fresh libraries to `liberty/` and those of every other scenario to `liberty/SCENARIO/` |
| `make benchmark` | times the bench on nand3_2 and dfrtp_1 at tt against one ngspice run per case and edge through `.lib`, writes `reports/benchmark.md` and fails when the two disagree by more than `max_difference_ff` of `[benchmark]` (not part of `make check`) |
| `make model-study` | runs the fresh bench at tt and ff on the kit's ngspice model set and writes `reports/model_study.md` with the ff/tt ratios beside the combined models' and the kit's (not part of `make check`) |
| `make check` | builds the project and passes every unit test, the extraction, the flow, the aged netlists, the Id-Vg proof, the inversion voltage, the direct-run check and the findings of every scenario with the kit-median gates on the fresh and extracted ones, the Yosys mapping, the OpenSTA read-back and `signoff run` on every sign-off configuration |

`scripts/install-deps.sh` installs the Debian packages that the build needs (run it as root once; `.ci/run` calls it). `PDK_ROOT` must point at the kit folder that holds `sky130A` and `sky130_fd_sc_hdll`.

## Outputs

| path | contents |
| --- | --- |
| `build/lib/SCENARIO/LIB__CORNER.lib` | merged Liberty of one scenario, library and corner |
| `build/cells/SCENARIO/LIB__CORNER/LIB__CELL.lib` | one cell group |
| `build/results/SCENARIO/LIB__CORNER/LIB__CELL.json` | every measured case, with its windows and the written values in fF |
| `build/netlists/LIB/LIB__CELL.sp` | the netlist that was characterised; hdll rewrites are listed in `build/netlists/sky130_fd_sc_hdll/REWRITES.md` |
| `build/corners/LIB__CORNER.json` | header values and cell views read from the kit |
| `build/netlists/extracted/LIB/LIB__CELL.sp` | the cell's subcircuit as Magic extracted it, with every coupling capacitance |
| `build/reports/extract.md` | devices, capacitors, total extracted capacitance and seconds of every extracted cell |
| `build/netlists/SCENARIO/LIB__CORNER/LIB__CELL.sp` | aged netlist of one cell, with the aged device subcircuits of that corner inside it |
| `build/reports/age_SCENARIO.md` | the fresh threshold, `dvth` and `u0_ratio` of every device geometry at each corner |
| `reports/idvg.md` | the Id-Vg proof and the scenario's shifts, with plots in `reports/idvg/SCENARIO/` (committed, made by `make idvg`) |
| `reports/findings.md` | hd against hdll and each against the kit's shipped values, with histograms in `reports/findings/` (committed, made by `make findings`) |
| `reports/findings_SCENARIO.md` | every aged value against the fresh one, with the change in fF and in percent and whether it lies within the direct-run bound (committed, made by `make findings`) |
| `reports/findings_fresh_extracted.md` | every plain and extracted value against the kit, with the medians of both and the pins that moved most, and histograms in `reports/findings/extracted_*.svg` (committed, made by `make findings`) |
| `reports/benchmark.md` | the last `make benchmark`, committed |
| `reports/model_study.md` | the last `make model-study`, committed |
| `build/reports/direct_SCENARIO.md` | every written value of one scenario against a direct ngspice run (`make check-direct`) |
| `build/cache/` | raw ngspice outputs keyed by the SHA-256 of the expanded deck, the model files it reads and the `ngspice -v` text |
| `build/lists.mk` | libraries, corners, scenarios and cells of `config/probecap.toml` for the Makefile, written by `probecap list --make` |
| `reports/vinv.md` | the inversion voltage of every inverter, fresh and aged, predicted and simulated (committed, made by `make vinv`) |
| `build/signoff-config/NAME.toml` | a sign-off configuration written fresh by `make signoff`, which the committed `signoff/NAME.toml` must equal |
| `build/signoff/NAME/report.json` | the sign-off report of `signoff/NAME.toml` (`probecap`, `aged_nmos_dominant` or `probecap_extracted`) |
| `liberty/`, `liberty/SCENARIO/` | committed sample libraries, copied from `build/lib/fresh` and `build/lib/SCENARIO` by `make samples` |

## Tools

The project needs ngspice 45, a C++17 compiler with CMake, Magic 8.3 for `make extract`, and the `signoff` command, which judges the written libraries with OpenSTA, Yosys and its own ngspice runs. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of items not built or not met yet, which CI prints.

To add a cell or a corner, you edit `config/probecap.toml` and run `make`, `make signoff-config` and `make samples`. The user guide explains the other files that a new cell needs and what fails when a step is left out. The user guide is `doc/user_guide.rst`, and the design review table is `doc/design_review.rst`.
