# oltrig pad cells

Over-voltage-tolerant I/O pad cells for IHP SG13G2. The pads accept 5 V signals on a 3.3 V VDDIO ring and sit beside the kit's sg13g2_io cells. The pull-down is a stack of two thick-oxide nMOS transistors whose substrate is triggered from the pad through a diode string, after Ker, Lin and Chuang, "On-chip ESD protection design with substrate-triggered technique for mixed-voltage I/O circuits in subquarter-micrometer CMOS process" (IEEE Transactions on Electron Devices, 2004). Every cell is drawn by its own Magic Tcl script, and its LEF is written by our KLayout Python writer from the GDS.

## Cells

| Cell | Content | Ports |
|---|---|---|
| oltrig_stack_finger | one mirrored stacked-nMOS finger, two stacked channels of 24/0.6 um under the kit's ESD marking with SalBlock at every gate edge and ballasted drains, its P+ trigger strip and a closed N-well ring beyond the sources, 13.80 x 29.66 um | pad, gate_top, gate_bottom, trig, iovss |
| oltrig_stack_array | five abutted fingers, 240 um of stacked channel width, one driven finger and four ESD-only fingers, 69.0 x 33.26 um | pad, gate_top, gate_bottom, gate_esd, trig, iovss |
| oltrig_trigger_d4 | trigger circuit: 4 pnpMPA diodes, P1, its series pMOS with the VDDIO / 2 divider, N1 and the rppd gate resistor, 23.99 x 24.08 um | anode, trig, iovdd, iovss |
| oltrig_trigger_d6 | the same with 6 diodes, 30.84 x 24.08 um | anode, trig, iovdd, iovss |
| oltrig_trigger_d8 | the same with 8 diodes, 40.88 x 24.08 um | anode, trig, iovdd, iovss |
| oltrig_pullup | HV pMOS pull-up of 80/0.5 um in a floating N-well, with the well-bias pair, the gate-tracking pMOS, the pass gate from the predriver and a second pass pMOS on a pad-sense node that turns the pull-up fully off on release, inside an iovss P+ ring in a hole of the iovdd tap band, 80 x 56.24 um to fill the template's pad-side N-well band | pad, drive, gate, well, iovdd, iovss |

The cells still to come are the rows of signoff/pending. The bidirectional pad, oltrig_pad_inout_4ma, has its schematic (schematic/oltrig_pad_inout_4ma.spice and the subcircuits it places) and its design note, doc/pad_circuit.md, but no layout yet.

Each LEF is written by oltrig.lef from the GDS and the schematic's .subckt line. A port is a Magic port label, that is text with a pin box, on a metal of the cell's top level. The pin holds all metal joined to that label, vias included, as one PORT, and metal of no port goes to OBS. The writer stops on a port label that the schematic lacks, on a schematic port with no port label or with a plain label only, on a port labelled on two unjoined pieces of metal and on a coordinate off the 1 nm grid. It reads its own output back before it writes the file.

## Benches

Every bench runs on the netlist that `signoff extract` writes, at each corner and at every combination of -40, 27 and 125 C with VDDIO 3.0 and 3.3 V. The finger's bench, benches/finger_dc.py, holds trig and iovss at 0 V and solves four operating points.

| Point | pad | gate_top | gate_bottom | Figure |
|---|---|---|---|---|
| pad_low | 0 | VDDIO | 0 | |
| pad_vddio | VDDIO | VDDIO | 0 | |
| pad_tolerance | V_tol | VDDIO | 0 | leak_na, the pad current |
| sink | 0.4 V | VDDIO | VDDIO | isink_ma, the pad current |

The array's bench, benches/array_dc.py, solves the same points with gate_esd at 0 V and adds pad_cap_ff, the pad's AC capacitance at VDDIO with every gate off. stress_ratio is the largest device voltage over its rating at any of the four points. Our stress checker (oltrig/stress.py) reads every MOS device of the netlist and takes its rating from the SG13G2 Process Specification, sections 2.1, 2.2, 2.4 and 2.5.

| Device | VGS, VGD and VDS at most |
|---|---|
| sg13_lv_nmos, sg13_lv_pmos | 1.65 V |
| sg13_hv_nmos with L of 0.6 um or more, sg13_hv_pmos with L of 0.5 um or more | 3.3 V |
| a shorter sg13_hv_nmos or sg13_hv_pmos | unrated, the bench fails |

A device of another model, a node missing from the result, a failed operating point or a netlist with no MOS device also fails the bench. The bench prints every device's largest stress with its terminal pair and point, then the worst.

The trigger benches, benches/trigger.py, sweep the pad (anode) from 0 to 12 V in 1200 steps with trig held at 0 V, once with VDDIO at the row's value and once with VDDIO at 0 V. von_v is the pad voltage where the pad current reaches the row's ion. The bench builds a reference netlist at the same corner from the stated design in benches/trigger.toml, never from the layout or the schematic, and prints its turn-on as von_design_v and the difference as von_error_v. Three stress points, with the pad at 0 V, VDDIO and V_tol, give stress_ratio. A sweep that never reaches ion, starts above it or crosses it twice fails the bench. doc/datasheet.md defines every figure and tables them.

The pull-up's bench, benches/pullup_dc.py, leaves gate and well to the cell and solves six points: the pad at 0 V, VDDIO and V_tol with the drive high (pull-up off), the pad at 0 V and VDDIO with the drive low, and the pad at VDDIO - 0.4 V with the drive low for ioh_ma. It prints stress_ratio over those points, backflow_na (current from the pad into iovdd at V_tol), well_lag_v and gate_lag_v (pad less well and less gate at V_tol) and contention_ratio, the stress with the drive low against a pad held at V_tol, which is not an operating point and is not bound. The release bench, benches/pullup_release.py, is a transient run of the same netlist. The pull-up starts on, with the pad held through 1 Ohm at VDDIO - 0.4 V or VDDIO - 0.2 V, and the drive goes high in 1 ns. It prints the pad current 1 us later and the current into iovdd 1 us after the held pad steps to VDDIO + 0.3 V, each as a magnitude, with the larger of the two runs as release_na and backflow_na, and stress_ratio over both runs from the stress checker's transient mode, which takes each device's largest voltage over a run with its instant. A third run moves the pad from 0 V to V_tol and back in 1 ns with the drive high and prints edge_stress_ratio and how far the well stays above max(pad, VDDIO) and below the pad. Every bench that holds the pull-up adds the floating well's junction to the substrate, the kit's ddnwpsub sized from the drawn well in the GDS (oltrig/well.py), and prints which model it uses and why. The well-fed bench, benches/wellfed.py, joins the pull-up's netlist to the 6-diode trigger's with the string's anode on the pull-up's well (oltrig/combine.py) and prints von_v, leak_na, peak_na (the largest pad current up to V_tol), stress_ratio and the pad capacitance at VDDIO / 2 with the anode on the well and on the pad.

The pad's schematic study, study/pad_circuit/, flattens the pad's schematics into one netlist (oltrig/flatten.py) and runs the receive edge, the turnaround in both directions, the supply collapse and the DC points at every corner with the stress checker, the delays beside the kit's sg13g2_IOPadInOut4mA (read from its typical Liberty by oltrig/liberty_reader.py) and the pad capacitance. It writes the tables of doc/pad_circuit.md and runs only with `make pad-study`, not in CI.

The Eq. (1) study, study/string_drop.py, compares the paper's string-drop equation with ngspice DC sweeps of the three extracted strings from 1 nA to 10 mA, at every corner and at -40, 27 and 125 C. It judges nothing. Its note in doc/ and the datasheet's string section say where the equation holds, and `make test` fails if a rerun moves them.

## Commands

| Command | What it does |
|---|---|
| `make` | builds every layout, GDS and LEF into build/ and runs `signoff run signoff/padcells.toml` |
| `make test` | runs our own tests (pytest), then `make study-check`, then the same build and sign-off |
| `make views` | layouts, GDS and LEF only |
| `make study` | runs the Eq. (1) study on the trigger cells' extracted strings and rewrites its note, plot and datasheet table |
| `make study-check` | runs the same study into build/study and fails if a voltage of its note or datasheet table moved by more than 0.1 mV, or if anything else in them changed |
| `make pad-study` | runs the pad's schematic study with `PAD_STUDY_JOBS` workers (2 unless set) and rewrites the tables of doc/pad_circuit.md |
| `make update-lef` | copies the rebuilt LEF files into lef/ after a layout change |
| `make clean` | removes build/ |

Both `make` and `make test` create the Python environment in build/venv first (requirements.txt). The template is measured again from the kit by `$PYTHON_EXE template/measure.py`, and a test holds template/padring.json to that measurement.

## Tools

The machine image provides Magic, Netgen, ngspice, KLayout with its Python module ($PYTHON_EXE), the IHP SG13G2 kit under $PDK_ROOT and the `signoff` command. `signoff` is the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on signoff/pending, whose rows are still open, and no release is cut while the list holds a row. `SIGNOFF FAIL` and `SIGNOFF ERROR` fail the build.

.ci/run installs the Debian packages it uses (make, patch, tcllib), checks that the tools above are present and runs `make test`.

## CI budget

CI must end within 60 minutes on a 2-core machine. The times below come from `bash .ci/run` on a clean clone of 88c7ed0, held to two cores with `taskset -c 0,1` on an 8-core machine. The sign-off time is the run's time for tests and sign-off less the times of pytest and of the study check.

| Stage | Time (s) |
|---|---|
| apt and pip install | 19 |
| layout build and LEF | 5 |
| pytest (layer table, GDS and LEF readers, LEF writer, template measurement, stress checker and its transient mode, pad sweep, joining of cells, floating well, benches, turn-on reading, Eq. (1) and its study, finger layout checks, gate lines and their delay, trig bounce, datasheet generators) | 171 |
| Eq. (1) study check | 7 |
| sign-off, the fault runs included | 560 |
| whole .ci/run | 762 |

The study check's time is that of `make study-check` run alone afterwards on the same clone and cores (6.6 s). In the sign-off, signoff's logic check took 178 s, its spec check 455 s, the five fault runs 104 s and drc 21 s for all six cells. The checks run side by side, so these times add up to more than the sign-off's. Run alone with `signoff sim` on the clone of 0f95ca1 that the previous table came from, on the same cores and each with its netlist extraction, the pull-up's DC bench took 28 s for its 19 runs, the release bench 37 s for its 18 runs and the well-fed bench 37 s for its 30 runs. The trig bounce bench, run alone in the same way on the clone of 88c7ed0, took 167 s for its 18 runs. The earlier runs of this table (on 0afaefa) gave 223 s for the benches of the finger, the array and the trigger cells. signoff's three DRC decks, run alone on one GDS at a time on two cores with the GDS files of d88fcbe, took 19.6 and 20.9 s on the finger and 17.5 and 23.3 s on the array (two runs each), so most of such a run is the decks' own start-up.

## Repository

| Path | Content |
|---|---|
| template/ | pad-ring template numbers, the script that measures them from the kit and its Magic probe |
| layout/ | one Magic Tcl script per cell, shared procedures in layout/lib/ |
| schematic/ | hand-written SPICE subcircuits, port order equal to the LEF pin order where a cell has a LEF |
| lef/ | committed LEF, generated by oltrig.lef |
| oltrig/ | Python package: the kit's layer table, the GDS, LEF, SPICE netlist and raw-file readers, the stress checker with its transient mode, the pad sweep, the joining of two extracted cells into one, the floating well read from the GDS, the turn-on reading and reference builder, Eq. (1) with the unit's reading, the LEF writer, the pad capacitance, the finger's layout checks and gate lines, the flattening of a hierarchy of subcircuits and the kit's Liberty tables |
| benches/ | signoff command benches, and the trigger cells' stated designs |
| signoff/ | sign-off configuration, the locked limits copy and the pending list |
| study/ | short studies (the second review's cases, the series-device alternatives, the diode unit size, Eq. (1) against the extracted strings, the pad's circuit, the finger's gate delay) and the generators of the datasheet's trigger and pull-up tables and plots and of the finger's picture |
| tests/ | pytest, with tests/cases (inputs we write), tests/fixtures (files from elsewhere) and tests/faults (planted faults) |
| doc/ | datasheet, template note, review table, the Eq. (1) note and the pad's circuit note, whose tables their studies write |
