# oltrig pad cells: datasheet

## Stack finger and array

The pull-down of the pad is oltrig_stack_array, five copies of oltrig_stack_finger placed side by side. A finger is two stacked thick-oxide nMOS channels of 24/0.6 um, mirrored about the P+ trigger strip that lies between the two drains. From the strip outwards each half holds the drain, the top gate, the shared middle N+, the bottom gate and the source. The finger lies under the kit's ESD recognition layer, and SalBlock borders every gate edge. An N-well ring closes round the whole finger beyond the sources. The pad stripe on Metal2 covers both drains and leaves at the bottom edge. Two iovss stripes on Metal2 cover the sources and meet in a crossing along the top edge, so each reaches its own bus on Metal2 alone. Because pad enters at the bottom and iovss leaves at the top, the Metal2 path is about equally long at every point along the width. Via1 runs the whole length of every source and drain beside its contact row, so the current crosses each Metal1 column sideways.

The array abuts the fingers on a Metal2 pad bar below them and joins their trigger exits with a Metal1 trig bus above. Its 240 um of channel width (5 fingers x 2 x 24 um) matches the paper. The first finger is driven and sinks the 4 mA class at 0.4 V on its own. The other four hold their bottom gates on gate_esd, which the pad keeps at iovss, so they conduct only in an ESD event. The top gates of all five are on gate_top.

| Cell | Size (um) | Channel width (um) |
|---|---|---|
| oltrig_stack_finger | 13.80 x 29.66 | 48 |
| oltrig_stack_array | 69.00 x 33.26 | 240, one driven finger and four ESD-only fingers |

![Layout of oltrig_stack_finger with the kit's layer colours](finger_layout.png)

*Drawn by `python -m study.finger_picture` (study/finger_picture.py) from build/gds/oltrig_stack_finger.gds with KLayout's own renderer and the kit's layer properties.*

| Port (oltrig_stack_finger) | Layer | Direction | Function |
|---|---|---|---|
| pad | Metal2 | inout | both drains, by the pad stripe at the bottom edge |
| gate_top | Metal1 | input | both top gates, by a strap across the full width, so abutting fingers share it |
| gate_bottom | Metal1 | input | both bottom gates, by a strap that stops short of the cell edges |
| trig | Metal1 | inout | the P+ trigger strip, leaving the top edge under the iovss crossing |
| iovss | Metal2 | ground | both sources and the N-well ties, by the crossing along the top edge |

| Port (oltrig_stack_array) | Layer | Direction | Function |
|---|---|---|---|
| pad | Metal2 | inout | the pad bar along the bottom edge, labelled at its left end |
| gate_top | Metal1 | input | the top gates of all five fingers, at the left edge |
| gate_bottom | Metal1 | input | the bottom gates of the driven finger, at the left edge |
| gate_esd | Metal1 | input | the bottom gates of the four ESD-only fingers, at the right edge |
| trig | Metal1 | inout | the trig bus along the top edge |
| iovss | Metal2 | ground | the joined crossings of the fingers, labelled at the left edge |

### Ballast and ESD marking

A snapping channel would otherwise gather its current into a narrow filament. We put unsilicided N+ in series with every part of the drain junction to spread the current along the width.

The finger lies under the kit's ESD recognition layer (Recog.esd), which Magic writes from a MASKHINTS_ESDID box over the finger's active area. Magic's SG13G2 rules read a thick-oxide nFET under that layer as an ESD device and extract it as sg13_hv_nmos, but only where unsilicided N+ meets both sides of its gate. SalBlock therefore borders every gate edge, on the source side of the bottom gate, over the shared middle N+ and on the drain. signoff's own lvs and extraction then read the finger and the array, and no extraction of ours is needed.

Each block overlaps its gate edge by 0.09 um, which is as much as leaves Sal.b of silicided poly along the middle of the 0.6 um gate, so the gates keep their silicide. The source block is as narrow as Sal.a allows, and the source contacts stand Sal.e beyond it. Every block reaches Sal.c past the active and past the gate end caps, and the poly leads to the gate contacts run Sal.d clear of the blocks.

| Drain, middle and source geometry | Value (um) | Rule (SG13G2 Layout Rules, SalBlock rules) |
|---|---|---|
| drain contacts to the top gate | 1.65 | |
| unsilicided drain N+ from the top gate to the block edge (ballast_um) | 1.45 | Sal.e, the block short of the contacts |
| SalBlock over each gate edge | 0.09 | Sal.b, silicided poly left along the gate |
| unsilicided middle N+ between the gates | 0.5 | |
| unsilicided source N+ from the bottom gate to the block edge (source_block_um) | 0.33 | Sal.a, the block's width with its overlap |
| source contacts to the bottom gate | 0.53 | Sal.e, the contacts beyond the block |
| SalBlock past the active at either end | 0.38 | Sal.c, past the gate end caps |

Our layout check, oltrig/finger_layout.py, measures ballast_um and source_block_um from the GDS and fails on silicided N+ at any gate edge, between the gates or inside a block. pytest runs it on the built finger and array.

### Cost of the ESD marking

The table compares the finger and array of 8cff914, which had a drain block only and were read by an extraction of ours with SalBlock set aside, with the cells drawn as above and read by signoff's extraction. The sink current and the pad capacitance are from `signoff sim signoff/padcells.toml array_dc --corner tt --at temp=27 --at vddio=3.3`, run on each revision. The gate figures are from `python3 -m study.gate_delay` on the finger's GDS of each revision, which reads each gate's resistance from the drawn poly (oltrig/gate_line.py) and steps a ladder of the bottom gate with the finger's devices as its load.

| Figure | 8cff914 | d1785e6 |
|---|---|---|
| finger size (um) | 12.96 x 29.66 | 13.80 x 29.66 |
| array size (um) | 64.80 x 33.26 | 69.00 x 33.26 |
| array sink current at 0.4 V, tt, 27 C, VDDIO 3.3 V (mA) | 4.8453 | 4.8453 |
| unsilicided N+ in series with each channel (Ohm) | 4.05 | 6.37 |
| array pad capacitance at VDDIO, tt, 27 C (fF) | 409.17 | 369.81 |
| bottom gate, contact to far end (Ohm) | 284.6 | 409.5 |
| top gate, contact to far end (Ohm) | 428.1 | 409.5 |
| delay added at the bottom gate's far end (ps) | 5.87 | 8.88 |

- The cells grow by 0.42 um on each side of a finger, the source block and its Sal.e clearance.
- Neither netlist holds the unsilicided N+, so the sink current does not move. By hand, the series resistance is the unsilicided length (1.45 um of drain, and now also 0.5 um of middle and 0.33 um of source N+) over the 24 um width at 67 Ohm per square, the kit's Magic extraction rules. At the sink point each channel carries 2.42 mA through about 165 Ohm, so the sink current is about 2.4 % lower than the bench gives for 8cff914 and about 3.7 % lower with the ESD marking. Beside its share of that resistance, the source block lowers the gate drive by 2.2 mV, which costs under 0.1 % of the current.
- The pad capacitance falls by 39 fF because signoff's netlist sets pre_layout=0 on every device, which takes the model's own gate fringe capacitance out on the understanding that the extraction holds it. The array bench's measurement, run once on signoff's netlist with pre_layout=0 removed, gives 408.88 fF, and on 8cff914's netlist with pre_layout=0 added 370.09 fF, so the drawing itself moves the pad capacitance by under 0.3 fF. Magic's extraction adds no matching capacitance between the gate and the drain (4.2 fF from pad to gate_top in both netlists), so the figure from signoff's netlist may be up to 39 fF low.
- Each gate is contacted at one end, and its resistance is the kit's 7 Ohm per square for silicided poly (rsil, typical) times the squares of silicided poly from the contact to the far end of the channel. Along the channel the silicide is 0.42 um wide between the blocks, so each gate has 24 / 0.42 = 57.1 squares there and 1.35 in its lead. In 8cff914 the bottom gate had 0.6 um of silicide and the top gate 0.4 um under the drain block's 0.2 um overlap.
- By hand, a distributed line of resistance R and capacitance C behind a lead of resistance R_lead reaches half its step at 0.377 R C + 0.693 R_lead C. With the bottom device's oxide capacitance over the channel (67 fF, from the kit's oxide thickness of 7.43 nm) that is 10.5 ps with the ESD marking, against 8.88 ps simulated, because the gate holds less than its oxide capacitance below threshold. tests/test_gate_line.py holds the simulation to this hand figure within 35 % and to the linear line's formula within 3 %. The added delay is small against the predriver's edges, so we contact each gate at one end only.

### N-well ring

The paper runs the N-well under the source, which raises the substrate resistance between the trigger node and the guard ring. NW.e1 (SG13G2 Layout Rules, NWell rules) refuses an N+ active that crosses a well edge, so our well cannot do that. It lies at NW.d1 beyond the sources instead, as a ring 1.54 um wide that closes round the finger and is as wide at the ends as at the sides. An N+ tie in the ring is joined to the source metal, so the well sits on iovss, and every path from the trigger strip to the pad's guard ring passes under it.

The ring forms an N-well to substrate junction between iovss and trig. We measured its drawn area and perimeter with KLayout on the merged NWell of the built GDS. In the array the rings of neighbouring fingers merge, so the array has less perimeter than five fingers.

| Cell | N-well area (um2) | N-well perimeter (um) |
|---|---|---|
| oltrig_stack_finger | 120.24 | 156.16 |
| oltrig_stack_array | 601.22 | 554.24 |

Neither the schematic nor signoff's extraction holds a diode for this junction, so every trigger current quoted in this datasheet leaves it out. In normal operation N1 holds trig at iovss, and a 1 ns pad edge between 0 V and 5.5 V moves trig by at most 0.234 V (row trig_bounce, see N1 and the array's body), so the junction stays off. When the trigger current lifts trig in an ESD event, the junction is forward biased alongside the sources and takes part of that current.

### Results

The array's bench, benches/array_dc.py, solves the finger's four operating points with gate_esd at 0 V and runs one AC point for the pad capacitance, with the pad at VDDIO and every gate off. The figures below are from `signoff sim signoff/padcells.toml array_dc --corner X --at temp=-40,27,125` on signoff's extraction of the array at d1785e6.

| Corner | Temp (C) | isink_ma at VDDIO 3.0 V | isink_ma at VDDIO 3.3 V | pad_cap_ff at VDDIO 3.3 V |
|---|---|---|---|---|
| tt | -40 | 5.89 | 6.28 | 368 |
| tt | 27 | 4.51 | 4.85 | 370 |
| tt | 125 | 3.19 | 3.46 | 372 |
| ss | -40 | 5.47 | 5.83 | 386 |
| ss | 27 | 4.19 | 4.51 | 388 |
| ss | 125 | 2.97 | 3.22 | 391 |
| ff | -40 | 6.39 | 6.82 | 350 |
| ff | 27 | 4.89 | 5.26 | 352 |
| ff | 125 | 3.46 | 3.75 | 354 |

- One driven finger meets the 4 mA class at tt, 27 C and VDDIO 3.3 V (the row array_sink). At 125 C it gives 2.97 to 3.75 mA, so a pad that must sink 4 mA hot needs a second driven finger.
- stress_ratio is 1.000 at VDDIO 3.3 V and 0.909 to 0.939 at 3.0 V at every corner and temperature, as for the finger, because the top gate sits at VDDIO over a source at 0 V.
- The pad capacitance of one finger is 69.27 fF from the schematic and 72.35 fF from signoff's extraction (tt, 27 C, pad and gate_top at 3.3 V, `pytest tests/test_finger_capacitance.py -s`). The extraction adds wiring on the pad, most of it to the substrate (trig, in the finger), and sets pre_layout=0, which takes out the model's gate fringe capacitance (see Cost of the ESD marking).
- The unsilicided N+ lowers the sink current by about 3.7 % against the table, by hand calculation (see Cost of the ESD marking).

### Current density on the pull-down path

This is a hand calculation. We read the cut counts and the widths from the built GDS with a short KLayout session and computed the currents by hand. The limits are the DC averages of the kit's technology LEF (DCCURRENTDENSITY AVERAGE), which gives no limit for Cont. Two cases are shown:

- DC: 4 mA in the driven finger alone.
- HBM: 1.33 A, the peak of a 2 kV HBM discharge through 1.5 kOhm, shared equally by the five fingers.

The current divides as follows. It enters the pad bar at the array's pad port and turns up into each finger's pad stripe, which carries the whole current of its finger at its lower end. Each finger has two drains and two sources, so each half of a finger, from its drain through its two channels to its source, carries half of the finger's current. Each source rises through Via1 into its own iovss stripe (4.98 um wide where two fingers share one, with the same density), and the stripes hand the current to the crossing, which carries it to the iovss port. Only the pad bar and the crossing carry the current of several fingers. In the DC case the driven finger stands next to the ports at the left end, so the bar carries its full current and the crossing the share of its right-hand source. In the finger alone the iovss port sits at the centre of the crossing and the crossing carries the same share. A Metal1 column is crossed sideways from its Via1 columns to its contact row, so the width it offers is its length and not its drawn width (1.12 um at a drain, 1.80 um at a source).

| Conductor | Width (um) or cuts | DC limit | DC current (mA) | DC per um or cut (mA) | DC ratio | HBM current (mA) | HBM per um or cut (mA) | HBM ratio |
|---|---|---|---|---|---|---|---|---|
| pad bar, Metal2, between the port and the first finger | 3.00 | 2 mA/um | 4 | 1.33 | 0.67 | 1333 | 444 | 222 |
| pad stripe of a finger, Metal2, at its lower end | 3.08 | 2 mA/um | 4 | 1.30 | 0.65 | 267 | 87 | 43 |
| Via1 of one drain | 116 cuts | 0.4 mA per cut | 2 | 0.017 | 0.043 | 133 | 1.15 | 2.9 |
| Metal1 column of one drain | 23.70 | 1 mA/um | 2 | 0.084 | 0.084 | 133 | 5.6 | 5.6 |
| drain contact row | 69 cuts | none | 2 | 0.029 | | 133 | 1.93 | |
| source contact row | 69 cuts | none | 2 | 0.029 | | 133 | 1.93 | |
| Metal1 column of one source | 23.70 | 1 mA/um | 2 | 0.084 | 0.084 | 133 | 5.6 | 5.6 |
| Via1 of one source | 116 cuts | 0.4 mA per cut | 2 | 0.017 | 0.043 | 133 | 1.15 | 2.9 |
| iovss stripe, Metal2, at its upper end | 2.49 | 2 mA/um | 2 | 0.80 | 0.40 | 133 | 54 | 27 |
| iovss crossing, Metal2, next to the port | 2.00 | 2 mA/um | 2 | 1.0 | 0.50 | 1200 | 600 | 300 |

In the DC case the pad bar and the pad stripe come closest to the limit, at two thirds of it. In the HBM case the crossing carries nine of the ten source shares next to the array's port, so the pad should tap the crossing and the pad bar along their length rather than at one end. The kit gives no pulsed current limit, so the HBM columns are compared with the DC limits only for scale. The kit's compact models say nothing about snapback, so the array's ESD behaviour is not simulated.

## Trigger circuits

The trigger circuit feeds the P+ trigger strips of the stack fingers. A string of m pnpMPA units runs from the pad to P1. Each unit's N-well base feeds the next unit's emitter, and every collector is the substrate. P1 turns on when the pad rises above VDDIO by its own |VSG| plus the string drop, and the current then flows through the series device into trig. N1 holds trig at iovss in normal operation, on the pad's edges as well as against leakage (see N1 and the array's body below). With VDDIO at 0 V, as in an ESD event on an unpowered chip, the gates of P1, N1 and the series device are at 0 V, so P1 conducts once the pad exceeds the string drop and two thresholds.

| Cell | Diodes | Size (um) |
|---|---|---|
| oltrig_trigger_d4 | 4 | 23.99 x 24.08 |
| oltrig_trigger_d6 | 6 | 30.84 x 24.08 |
| oltrig_trigger_d8 | 8 | 40.88 x 24.08 |

| Port | Direction | Function |
|---|---|---|
| anode | inout | the pad |
| trig | output | trigger current to the fingers' strips |
| iovdd | power | VDDIO |
| iovss | ground | IOVSS and the substrate |

Every cell has the same devices apart from the string length.

| Device | Model | Size (um) | Connection |
|---|---|---|---|
| string unit | pnpMPA | emitter 2.0 x 0.7 | emitter on the previous base, collector on the substrate |
| P1 | sg13_hv_pmos | 10 / 0.5 | cathode to p1_drain, gate on gate, own N-well on its source |
| series device | sg13_hv_pmos | 10 / 0.5 | p1_drain to trig, gate on half, own N-well on its source |
| N1 | sg13_hv_nmos | 4 x 10 / 0.6, one row of four fingers | trig to iovss, gate on gate |
| gate resistor | rppd | 0.5 x 20 | iovdd to gate |
| divider | two sg13_hv_pmos, diode-connected | 0.5 / 12 each | iovdd to half to iovss, each in its own N-well on its source |

The paper's gate resistor is an N+ diffusion. We use rppd because it is a modelled resistor of the kit.

### Series device

P1 alone would take the pad voltage less the string drop between its source and drain, which exceeds the 3.3 V rating at the tolerance level with four diodes. The series pMOS shares that voltage because its gate sits at VDDIO / 2 from the divider. Both divider devices have the same size and each has its well on its own source, so the midpoint follows VDDIO / 2 at every corner. We sized the divider devices (0.5 / 12 um) for less than 1 uA from iovdd. The sign-off run of the results below measured 0.34 to 0.84 uA (ss at 125 C and VDDIO 3.0 V, ff at -40 C and VDDIO 3.3 V).

We compared the alternatives once on the reference netlists of the stated design (`python3 -m study.series_device`, ngspice on the kit's models at tt, ss and ff, -40, 27 and 125 C, VDDIO 3.0 and 3.3 V, pad at 5.5 V and trig at 0 V). A pMOS with its gate at iovss takes almost nothing, and an nMOS with its gate at iovdd is fully on, so only the divider keeps P1 clear of its rating.

| Cell | Series device | P1 VDS (V) | Series device VDS (V) |
|---|---|---|---|
| oltrig_trigger_d4 | pMOS, gate at the divider (built) | 1.32 to 1.65 | 1.45 to 1.88 |
| oltrig_trigger_d4 | pMOS, gate at iovss | 2.65 to 3.29 | 0.13 to 0.32 |
| oltrig_trigger_d4 | nMOS, gate at iovdd | 2.87 to 3.52 | 0.00 to 0.00 |
| oltrig_trigger_d6 | pMOS, gate at the divider (built) | 0.29 to 1.55 | 0.84 to 1.48 |
| oltrig_trigger_d6 | pMOS, gate at iovss | 1.36 to 2.94 | 0.00 to 0.22 |
| oltrig_trigger_d6 | nMOS, gate at iovdd | 1.56 to 2.97 | 0.00 to 0.00 |
| oltrig_trigger_d8 | pMOS, gate at the divider (built) | 0.00 to 0.94 | 0.23 to 1.14 |
| oltrig_trigger_d8 | pMOS, gate at iovss | 0.20 to 1.85 | 0.00 to 0.17 |
| oltrig_trigger_d8 | nMOS, gate at iovdd | 0.34 to 1.87 | 0.00 to 0.00 |

### N1 and the array's body

trig is the body of every channel in the array, and the array's ten drain junctions couple each pad edge into it. In normal operation N1 alone holds trig at iovss, because the fingers have no substrate contact of their own. N1 is therefore sized for the pad's edges. It stands as one row of four 10/0.6 um fingers left of the divider, and the cells keep their sizes.

The bench benches/trig_bounce.py joins the array's netlist to the 6-diode trigger's netlist from `signoff extract`, with the trigger's anode on the pad and trig left free. The pad is driven through 50 Ohm from 0 V to 5.5 V and back with 1 ns edges, each followed by a 100 ns hold. gate_top and iovdd are at VDDIO, and gate_bottom, gate_esd and iovss at 0 V. The run uses Gear integration with a 5 ps largest step, and the bench fails if trig is more than 10 mV from iovss when an edge starts. It prints the most positive and the most negative trig (trig_high_v, trig_low_v) and the larger magnitude of the two (trig_peak_v), which the row trig_bounce holds to 0.3 V.

| N1 | Revision | VDDIO (V) | trig_high_v (V) | trig_low_v (V) |
|---|---|---|---|---|
| 2 / 0.6 | fc03bfc | 3.0 | 0.751 | -1.756 |
| 2 / 0.6 | fc03bfc | 3.3 | 0.749 | -1.769 |
| 4 x 7.5 / 0.6 | c42f53f with 7.5 um fingers | 3.0 | 0.314 | -0.298 |
| 4 x 7.5 / 0.6 | c42f53f with 7.5 um fingers | 3.3 | 0.293 | -0.286 |
| 4 x 10 / 0.6 | 927ed25 | 3.0 | 0.234 | -0.230 |
| 4 x 10 / 0.6 | 927ed25 | 3.3 | 0.220 | -0.219 |

The table gives the three widths we compared at the worst corner, ss and 125 C. The 2 um and 10 um rows come from `signoff sim signoff/padcells.toml trig_bounce --at temp=-40,27,125 --at vddio=3.0,3.3` and the 7.5 um rows from the same command with `--corner ss --at temp=125`. The 2 um and 7.5 um runs took the array's netlist from the extraction of ours that 8cff914 still had, and the 10 um run signoff's extraction of the array under its ESD marking, whose larger sources add junction capacitance from trig to iovss. The same 10 um design on our old extraction (b3fb4af) gave 0.235 V at VDDIO 3.0 V. The 7.5 um fingers were drawn by setting n1_width to 7.5 in layout/lib/trigger.tcl and the same width in the 6-diode schematic, and were not committed. With 2 um the array's source junctions are forward biased on the rise and N1's drain on the fall. In every run of the 2 um and 10 um designs the positive peak comes on the rise edge and the negative one on the fall edge. N1 at 30 um still misses the row at VDDIO 3.0 V, where its gate drive is lowest.

The same run on 927ed25 gives the figures below, the largest magnitude of each corner over the three temperatures and both VDDIO values.

| Corner | trig_peak_v (V) | at | Edge |
|---|---|---|---|
| tt | 0.207 | 125 C, VDDIO 3.0 V | rise |
| ss | 0.234 | 125 C, VDDIO 3.0 V | rise |
| ff | 0.182 | 125 C, VDDIO 3.0 V | fall |

The figures are high rather than low, because the netlists hold neither the N-well ring's junction from trig to iovss nor the substrate between the fingers' strips and the pad's guard ring. Both would hold trig closer to iovss.

The wider N1 moves none of the trigger figures in the tables below at their printed precision. Between fc03bfc and c42f53f, `signoff sim signoff/padcells.toml trigger_d4` (and likewise trigger_d6 and trigger_d8) moved von_v, vesd_v, iesd_ma and leak_na by less than 0.01 % in every run, because every trigger bench holds trig at 0 V, where N1 carries no current. With VDDIO at 0 V the gate of N1 is at 0 V too, so N1 is off in the ESD case that vesd_v and iesd_ma describe.

### String unit

The unit is the smallest pnpMPA that the kit's generator draws, an emitter of 2.0 x 0.7 um in a base well of 3.64 x 2.34 um. At 125 C each well leaks to the substrate, and each stage multiplies that leakage by (beta + 1) on its way to the pad. In the kit's model this leakage grows with the emitter area, as does the current at which the unit goes into high injection. A larger unit therefore gives more trigger current in an ESD event and more hot leakage.

We ran the 6-diode cell's stated design with wider emitters once (`python3 -m study.unit_size`, reference netlists on the kit's models). Each doubling of the emitter gives about 1.6 times the trigger current and 3.4 to 3.8 times the hot leakage, and an 8 um emitter misses the 10 uA limit. The hot leakage row is the binding one, so we kept the smallest unit.

| Emitter (um) | leak at 5.5 V, ff, 125 C, VDDIO 3.0 V (nA) | von at 10 uA, same (V) | iesd at 8 V, tt, 27 C (mA) |
|---|---|---|---|
| 2 x 0.7 | 886 | 6.38 | 0.065 |
| 4 x 0.7 | 2999 | 6.21 | 0.108 |
| 8 x 0.7 | 11462 | 3.11 | 0.170 |

### Figures

The trigger benches (benches/trigger.py) run on the netlist that `signoff extract` writes. Each sweeps the pad from 0 to 12 V in 1200 steps with trig held at 0 V.

| Figure | Definition |
|---|---|
| von_v | pad voltage where the pad current reaches ion (1 uA at -40 and 27 C, 10 uA at 125 C), VDDIO at the row's value |
| von_design_v | the same from a reference netlist built from the stated design (benches/trigger.toml) |
| von_error_v | von_v less von_design_v |
| leak_na | pad current at 5.5 V |
| isub_na | the part of leak_na that leaves by the substrate, that is leak_na less itrig_tol_na |
| itrig_tol_na | trigger current at 5.5 V |
| itrig_6v_ua to itrig_10v_ua | trigger current at a pad of 6 to 10 V |
| vesd_v | pad voltage where the pad current reaches ion with VDDIO at 0 V |
| iesd_ma | trigger current at a pad of 8 V with VDDIO at 0 V |
| stress_ratio | largest device voltage over its rating at a pad of 0 V, VDDIO and 5.5 V |
| p1_tol_v, series_tol_v | largest of VGS, VGD and VDS of P1 and of the series device at 5.5 V |
| iovdd_ua | iovdd current with the pad at 0 V, the divider's current |

vesd_v and iesd_ma are printed and not bound, because the compact models show no snapback.

### Results

Every figure below comes from `signoff run signoff/padcells.toml` on the tree of this change, with the runs in build/signoff/padcells/spec, at the three corners and every combination of -40, 27 and 125 C with VDDIO 3.0 and 3.3 V.

- The 4- and 6-diode cells meet every row. The 8-diode cell misses its two hot rows at ff and 125 C: its pad current reaches 10 uA at 4.69 V, and it leaks 10.98 uA at 5.5 V, almost all of it into the substrate. Both rows stand on signoff/pending.
- The pad uses 6 diodes. At 125 C the 4-diode cell turns on at 5.62 V (ff, VDDIO 3.0 V), only 0.12 V above the tolerance level, and the 8-diode cell fails as above. The 6-diode cell turns on at 6.38 V or more at 125 C and leaks at most 880 nA there.
- At 5.5 V the largest voltage across P1 is 1.82 V with 4 diodes, 2.46 V with 6 and 3.07 V with 8, and across the series device 1.88 V. The 8-diode figure is P1's VGS, because its source sits near 0 V while its gate is at VDDIO.
- stress_ratio is exactly 1.000 at VDDIO 3.3 V in every cell, from the gates of P1 and N1 at VDDIO over a pad at 0 V. The rating is stated at 27 C, so 3.3 V at 125 C lies outside the specification's stated condition.
- von_error_v is at most 0.054 V (8 diodes, ff, 125 C) and under 6 mV in the other cells. The extracted netlist differs from the stated design only by its wiring capacitance and the drawn junction areas of its transistors, so its DC turn-on follows the stated design closely. The fault diode_short, which shorts one diode of the 6-diode cell in layout and schematic alike, moves it by -0.59 to -0.80 V and fails trigger_d6_turnon.
- With VDDIO at 0 V the trigger current at 8 V is 0.45 mA with 4 diodes, 65 uA with 6 and 3.0 uA with 8 (tt, 27 C). Over the corners the 6-diode cell gives 22 to 102 uA. Whether that is enough to trigger the fingers' lateral npn cannot be shown with the kit's compact models. These currents leave out the fingers' N-well ring junction, which is in no netlist (see the N-well ring above).

The plot shows the trigger current of the three extracted cells against the pad voltage at tt and 27 C, with VDDIO at 3.3 V and at 0 V, from the same run (`python3 -m study.trigger_datasheet`).

![Trigger current against pad voltage](trigger_current.png)

The tables give each cell at every corner and combination. The rows at -40 and 27 C use ion = 1 uA and those at 125 C use 10 uA.

<!-- BEGIN TRIGGER TABLES -->
Written by `python3 -m study.trigger_datasheet` from the runs in `build/signoff/padcells/spec`.

**oltrig_trigger_d4**

| Corner | Temp (C) | VDDIO (V) | von (V) | leak (nA) | isub (nA) | vesd (V) | iesd (mA) | stress_ratio |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 3.0 | 6.95 | 0.104 | 0.104 | 3.98 | 0.545 | 0.909 |
| tt | -40 | 3.3 | 7.25 | 0.104 | 0.104 | 3.98 | 0.545 | 1.000 |
| tt | 27 | 3.0 | 6.34 | 3.14 | 3.00 | 3.37 | 0.449 | 0.909 |
| tt | 27 | 3.3 | 6.64 | 0.518 | 0.506 | 3.37 | 0.449 | 1.000 |
| tt | 125 | 3.0 | 5.75 | 2777 | 2753 | 2.80 | 0.324 | 0.909 |
| tt | 125 | 3.3 | 6.05 | 607 | 602 | 2.80 | 0.324 | 1.000 |
| ss | -40 | 3.0 | 7.03 | 0.0800 | 0.0800 | 4.06 | 0.536 | 0.909 |
| ss | -40 | 3.3 | 7.33 | 0.0800 | 0.0800 | 4.06 | 0.536 | 1.000 |
| ss | 27 | 3.0 | 6.44 | 1.59 | 1.47 | 3.47 | 0.457 | 0.909 |
| ss | 27 | 3.3 | 6.74 | 0.288 | 0.280 | 3.47 | 0.457 | 1.000 |
| ss | 125 | 3.0 | 5.90 | 1344 | 1319 | 2.94 | 0.350 | 0.909 |
| ss | 125 | 3.3 | 6.19 | 293 | 288 | 2.94 | 0.350 | 1.000 |
| ff | -40 | 3.0 | 6.87 | 0.133 | 0.133 | 3.90 | 0.554 | 0.909 |
| ff | -40 | 3.3 | 7.17 | 0.133 | 0.133 | 3.90 | 0.554 | 1.000 |
| ff | 27 | 3.0 | 6.24 | 6.13 | 5.96 | 3.27 | 0.442 | 0.909 |
| ff | 27 | 3.3 | 6.54 | 0.937 | 0.921 | 3.27 | 0.442 | 1.000 |
| ff | 125 | 3.0 | 5.62 | 5441 | 5415 | 2.67 | 0.303 | 0.909 |
| ff | 125 | 3.3 | 5.92 | 1191 | 1185 | 2.67 | 0.303 | 1.000 |

**oltrig_trigger_d6**

| Corner | Temp (C) | VDDIO (V) | von (V) | leak (nA) | isub (nA) | vesd (V) | iesd (mA) | stress_ratio |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 3.0 | 8.53 | 0.201 | 0.201 | 5.56 | 0.0913 | 0.909 |
| tt | -40 | 3.3 | 8.83 | 0.201 | 0.201 | 5.56 | 0.0913 | 1.000 |
| tt | 27 | 3.0 | 7.59 | 0.961 | 0.961 | 4.62 | 0.0649 | 0.909 |
| tt | 27 | 3.3 | 7.88 | 0.961 | 0.961 | 4.62 | 0.0649 | 1.000 |
| tt | 125 | 3.0 | 6.58 | 341 | 341 | 3.64 | 0.0311 | 0.909 |
| tt | 125 | 3.3 | 6.88 | 324 | 324 | 3.64 | 0.0311 | 1.000 |
| ss | -40 | 3.0 | 8.64 | 0.139 | 0.139 | 5.66 | 0.102 | 0.909 |
| ss | -40 | 3.3 | 8.93 | 0.139 | 0.139 | 5.66 | 0.102 | 1.000 |
| ss | 27 | 3.0 | 7.73 | 0.509 | 0.509 | 4.77 | 0.0814 | 0.909 |
| ss | 27 | 3.3 | 8.03 | 0.509 | 0.509 | 4.77 | 0.0814 | 1.000 |
| ss | 125 | 3.0 | 6.80 | 121 | 121 | 3.86 | 0.0465 | 0.909 |
| ss | 125 | 3.3 | 7.10 | 105 | 105 | 3.86 | 0.0465 | 1.000 |
| ff | -40 | 3.0 | 8.43 | 0.287 | 0.287 | 5.46 | 0.0831 | 0.909 |
| ff | -40 | 3.3 | 8.73 | 0.287 | 0.287 | 5.46 | 0.0831 | 1.000 |
| ff | 27 | 3.0 | 7.45 | 1.73 | 1.73 | 4.49 | 0.0530 | 0.909 |
| ff | 27 | 3.3 | 7.75 | 1.73 | 1.73 | 4.49 | 0.0530 | 1.000 |
| ff | 125 | 3.0 | 6.38 | 880 | 880 | 3.44 | 0.0218 | 0.909 |
| ff | 125 | 3.3 | 6.67 | 861 | 861 | 3.44 | 0.0218 | 1.000 |

**oltrig_trigger_d8**

| Corner | Temp (C) | VDDIO (V) | von (V) | leak (nA) | isub (nA) | vesd (V) | iesd (mA) | stress_ratio |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 3.0 | 10.07 | 0.274 | 0.274 | 7.10 | 0.00153 | 0.909 |
| tt | -40 | 3.3 | 10.37 | 0.274 | 0.274 | 7.10 | 0.00153 | 1.000 |
| tt | 27 | 3.0 | 8.75 | 2.65 | 2.65 | 5.80 | 0.00300 | 0.909 |
| tt | 27 | 3.3 | 9.05 | 2.65 | 2.65 | 5.80 | 0.00300 | 1.000 |
| tt | 125 | 3.0 | 7.21 | 3110 | 3110 | 4.30 | 0.00136 | 0.909 |
| tt | 125 | 3.3 | 7.51 | 3111 | 3111 | 4.30 | 0.00136 | 1.000 |
| ss | -40 | 3.0 | 10.21 | 0.179 | 0.179 | 7.24 | 0.00173 | 0.909 |
| ss | -40 | 3.3 | 10.50 | 0.179 | 0.179 | 7.24 | 0.00173 | 1.000 |
| ss | 27 | 3.0 | 8.95 | 1.15 | 1.15 | 6.00 | 0.00475 | 0.909 |
| ss | 27 | 3.3 | 9.25 | 1.15 | 1.15 | 6.00 | 0.00475 | 1.000 |
| ss | 125 | 3.0 | 7.56 | 712 | 712 | 4.63 | 0.00296 | 0.909 |
| ss | 125 | 3.3 | 7.86 | 712 | 712 | 4.63 | 0.00296 | 1.000 |
| ff | -40 | 3.0 | 9.94 | 0.414 | 0.414 | 6.98 | 0.00139 | 0.909 |
| ff | -40 | 3.3 | 10.24 | 0.414 | 0.414 | 6.98 | 0.00139 | 1.000 |
| ff | 27 | 3.0 | 8.56 | 5.68 | 5.68 | 5.61 | 0.00199 | 0.909 |
| ff | 27 | 3.3 | 8.86 | 5.69 | 5.69 | 5.61 | 0.00199 | 1.000 |
| ff | 125 | 3.0 | 4.70 | 10955 | 10955 | 4.04 | 0.000698 | 0.909 |
| ff | 125 | 3.3 | 4.69 | 10979 | 10979 | 4.04 | 0.000698 | 1.000 |

<!-- END TRIGGER TABLES -->

### String drop

Eq. (1) of the paper, in its Section II-C after Maloney and Dabral, gives the drop of a string of m diodes from one unit's drop V_1, its ideality factor n and the beta of its parasitic vertical pnp. We compare it with ngspice on the three extracted strings, with VDDIO, trig and iovss at 0 V, at the three corners and at -40, 27 and 125 C (`make study`, which runs `python3 -m study.string_drop`). Its note, "Eq. (1) against the extracted diode strings", gives the method, the unit's figures, every half decade of each sweep and the current ranges of agreement. `make test` runs the study again and fails if its note or the table below moves by more than 0.1 mV.

- Eq. (1) counts the first unit's drop across its N-well base resistance m times, so from 100 uA up it lies above the simulated drop in every run.
- The bases of a string stand volts above the substrate, where the model's Early effect raises beta, so even the ideal region leaves a difference that grows with the diode count. The 8-diode string agrees within 10 mV at no point at 27 C.
- At 125 C the N-well leakage takes the current of the last units at low string current, which Eq. (1) leaves out.

The table gives, at 27 C, the largest difference (Eq. (1) less ngspice) below 100 uA and the first string current at which the two lie more than 50 mV apart. The trigger benches simulate the strings and use Eq. (1) nowhere.

<!-- BEGIN STRING DROP -->
Written by `python3 -m study.string_drop`.

| Cell | Corner | largest difference below 100 uA (mV) | at | first above 50 mV |
|---|---|---|---|---|
| oltrig_trigger_d4 | tt | 47.29 | 89.1 uA | 100 uA |
| oltrig_trigger_d4 | ss | 49.70 | 89.1 uA | 100 uA |
| oltrig_trigger_d4 | ff | 44.18 | 89.1 uA | 112 uA |
| oltrig_trigger_d6 | tt | 92.40 | 89.1 uA | 50.1 uA |
| oltrig_trigger_d6 | ss | 99.22 | 89.1 uA | 44.7 uA |
| oltrig_trigger_d6 | ff | 85.21 | 89.1 uA | 50.1 uA |
| oltrig_trigger_d8 | tt | 143.51 | 89.1 uA | 25.1 uA |
| oltrig_trigger_d8 | ss | 155.41 | 89.1 uA | 22.4 uA |
| oltrig_trigger_d8 | ff | 131.95 | 89.1 uA | 28.2 uA |
<!-- END STRING DROP -->

![String drop against current, Eq. (1) and ngspice](string_drop.png)

For context only, the paper's own string comes from its 0.25 um process. Its trigger circuit uses six diodes, and the mixed-voltage buffer with that circuit leaks 1.1 nA at 25 C with 3.3 V on the pad and a 2.5 V supply (Section III-B). The paper gives no values of V_1, n or beta for its diodes.

### Current density

In operation the largest DC current of a trigger cell is its pad current at 5.5 V, at most 5.44 uA (4 diodes, ff, 125 C, VDDIO 3.0 V). It enters through 8 Via1 cuts at the anode, and the narrowest metal of the anode-to-trig path is 0.5 um of Metal1. That is 0.68 uA per cut and 0.011 mA/um, against the DC limits of the kit's technology LEF of 0.4 mA per Via1 cut and 1 mA/um on Metal1. The trigger current of an ESD event is a pulse and is not judged against these DC limits. For scale, the 6-diode cell carries at most 102 uA at 8 V with VDDIO at 0 V, which is 15 uA per cut at the 7 Via1 cuts of trig and 0.20 mA/um of Metal1.

## Pull-up

oltrig_pullup is the pad's pull-up with its N-well self-bias and gate tracking, after Pelgrom and Dijkmans ("A 3/5 V compatible I/O buffer", IEEE JSSC, 1995). An HV pMOS of 80/0.5 um pulls the pad to iovdd. Its bulk is a floating well. With the pad below VDDIO the well is held at iovdd through XWELL_SUPPLY, and once the pad rises above VDDIO by a threshold XWELL_PAD ties the well to the pad. XTRACK then pulls the pull-up's gate to the pad, so the pull-up stays off and no pMOS junction or channel conducts from the pad to iovdd. The predriver drives the gate through a pass gate. Its nMOS passes a low drive at any pad voltage. Its pMOS, XPASS_P, passes a high drive while the pad is low and opens once the pad approaches VDDIO, so a gate that tracks the pad is never pulled back to the drive.

With the pad near VDDIO neither device of that pass gate brings a released gate above VDDIO - VTN, and the pull-up would stay partly on. A second pass pMOS, XPASS_SENSE, therefore takes its gate from an inner node, sense. While the pull-up is on, XRESET pulls sense down to the low gate, and sense keeps that level when the drive goes high, so XPASS_SENSE takes the gate the rest of the way to VDDIO. Once the pad rises above VDDIO by a threshold, XSENSE lifts sense to the well, which opens XPASS_SENSE before XTRACK lifts the gate. When the pad falls again, XSENSE_DOWN pulls sense down behind it, to a threshold above the pad and at the lowest to iovdd, so sense does not keep the tolerance level once the pad has come down.

The cell is 80.00 x 56.24 um and fills the pad-side N-well band of the pad-ring template (y 5.38 to 61.62 in the pad). Its N-well, N+ tap and Metal1 meet both side edges at the template's heights and carry iovdd, so a neighbouring kit cell's band joins them. The floating well sits in a hole of that iovdd well inside a closed P+ ring on iovss, which also holds the pass nMOS. The two wells stand 2.04 um apart.

| Port | Layer | Direction | Function |
|---|---|---|---|
| pad | Metal2 | inout | the pull-up drains, by a 4 um trunk at the bottom edge |
| drive | Metal2 | input | the predriver's pull-up drive, low to turn the pull-up on, at the top edge |
| gate | Metal2 | inout | the pull-up gate, for the benches, at the top edge |
| well | Metal2 | inout | the floating well, for the benches and the well-fed trigger, at the top edge |
| iovdd | Metal1 | power | the tap band and the pull-up sources |
| iovss | Metal2 | ground | the P+ ring, by a strip on its left side that the pad's iovss bus can reach with Via2 |

| Device | Model | Size (um) | Connection |
|---|---|---|---|
| XPULLUP1 to XPULLUP8 | sg13_hv_pmos | 8 x 10 / 0.5 | pad to iovdd, gate on gate, bulk on well |
| XWELL_SUPPLY | sg13_hv_pmos | 2 / 0.5 | iovdd to well, gate on pad |
| XWELL_PAD | sg13_hv_pmos | 2 / 0.5 | pad to well, gate on iovdd |
| XTRACK | sg13_hv_pmos | 4 / 0.5 | pad to gate, gate on iovdd |
| XPASS_P | sg13_hv_pmos | 4 / 0.5 | drive to gate, gate on pad |
| XPASS_N | sg13_hv_nmos | 4 / 0.6 | drive to gate, gate on iovdd, body on iovss |
| XPASS_SENSE | sg13_hv_pmos | 2 / 0.5 | drive to gate, gate on sense |
| XRESET | sg13_hv_pmos | 2 / 0.5 | sense to gate, gate on gate |
| XSENSE | sg13_hv_pmos | 2 / 0.5 | well to sense, gate on iovdd |
| XSENSE_DOWN | sg13_hv_pmos | 2 / 0.5 | iovdd to sense, gate on pad |

One 10 um finger sources 61 uA per um at VDDIO - 0.4 V (tt, 27 C, VDDIO 3.3 V, gate at 0 V), so 80 um gives the 4 mA drive class with margin for the corners and the wiring.

The drive must stay high, with the pull-up off, while the pad is above VDDIO. A low drive then pulls the gate down against XTRACK and puts up to the full pad voltage across XPASS_P's oxide. That case is contention and not an operating point. The pull-up cannot bring such a pad down itself, because XTRACK holds its gate at the pad, so a released bus at 5.5 V stays there with the drive high. Another path, the pad's stack, must first bring the pad to VDDIO, and only then may the drive go low (the turnaround of the pad, whose rows cover that sequence).

### Figures

The bench (benches/pullup_dc.py) runs on the netlist that `signoff extract` writes, with gate and well left to the cell at every point.

| Point | pad | drive |
|---|---|---|
| off_low | 0 | VDDIO |
| off_vddio | VDDIO | VDDIO |
| off_tolerance | 5.5 V | VDDIO |
| on_low | 0 | 0 |
| on_vddio | VDDIO | 0 |
| source | VDDIO - 0.4 V | 0 |

| Figure | Definition |
|---|---|
| stress_ratio | largest device voltage over its rating at the six points |
| backflow_na | current from the pad into iovdd at off_tolerance, positive into iovdd |
| well_lag_v | pad less well at off_tolerance |
| gate_lag_v | pad less gate at off_tolerance |
| ioh_ma | pad current sourced at the source point |
| contention_ratio | largest device voltage over its rating with the drive low and the pad held at 5.5 V, printed and not bound |

The bench also sweeps the pad from 0 to 12 V with the drive high and keeps the well and gate voltages for the plot below.

Magic extracts no junction for the floating well, so every bench that holds the pull-up adds one from the well to iovss. The bench reads the drawn well from the GDS (oltrig/well.py), 18.84 x 15.04 um, and gives its area and perimeter to the kit's ddnwpsub. The kit has no model of a plain N-well to substrate junction, and ddnwpsub is its junction of an N-well over nBuLay, which the DRC deck also puts under a well this wide. Each bench prints the model and the size it used.

### Results

Every figure below comes from `signoff run signoff/padcells.toml` on the tree of this change, with the runs in build/signoff/padcells/spec, at the three corners and every combination of -40, 27 and 125 C with VDDIO 3.0 and 3.3 V. Every pullup_* row is met but pullup_edge_stress (see Release and pad edges).

- stress_ratio is 1.000 at VDDIO 3.3 V, from the pull-up and the devices whose gates sit at VDDIO over a pad at 0 V, as in the trigger cells. With the pad at 5.5 V the largest device voltage is 2.50 V, the pad less VDDIO at 3.0 V.
- The backflow at the tolerance level is at most 6.1 nA (ff, 125 C, VDDIO 3.0 V), against the hot limit of 10 uA, and under 0.03 nA at 27 C and below.
- With the well's junction in place, the well follows the pad within 5.3 uV at 5.5 V and the gate within 3.3 uV.
- The pull-up sources 4.91 mA at VDDIO - 0.4 V (tt, 27 C, VDDIO 3.3 V), against the drive row's 4 mA. Over the corners it gives 3.09 mA (ss, 125 C, VDDIO 3.0 V) to 6.68 mA (ff, -40 C, VDDIO 3.3 V). Only the typical corner is bound, as for the kit's own I/O cells.
- With the drive low against a pad held at 5.5 V, XPASS_P's gate oxide sees the full 5.5 V (contention 1.667 at every corner). The pad must never drive the pull-up on in that state.

The plot shows the well and the gate against the pad with the drive high, from the bench's sweep at tt, 27 C and VDDIO 3.3 V in the same run (`python3 -m study.pullup_datasheet`). In this slow sweep both sit at VDDIO while the pad is below it and follow the pad above it. On fast edges the well lags, as the next section shows.

![Well and gate of the pull-up against pad voltage](pullup_tracking.png)

<!-- BEGIN PULLUP TABLE -->
Written by `python3 -m study.pullup_datasheet` from the runs in `build/signoff/padcells/spec`.

| Corner | Temp (C) | VDDIO (V) | stress_ratio | backflow (nA) | well lag (uV) | gate lag (uV) | ioh (mA) | contention |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 3.0 | 0.909 | 0.0000527 | 0.0657 | -1.69 | 5.17 | 1.667 |
| tt | -40 | 3.3 | 1.000 | 0.0000289 | 0.0735 | 0.0000579 | 5.63 | 1.667 |
| tt | 27 | 3.0 | 0.909 | 0.00364 | 0.0779 | 0.000734 | 4.50 | 1.667 |
| tt | 27 | 3.3 | 1.000 | 0.00331 | 0.0863 | -0.00477 | 4.91 | 1.667 |
| tt | 125 | 3.0 | 0.909 | 2.50 | 4.41 | 0.341 | 3.74 | 1.667 |
| tt | 125 | 3.3 | 1.000 | 2.41 | 4.69 | 0.375 | 4.09 | 1.667 |
| ss | -40 | 3.0 | 0.909 | 0.0000254 | 0.0801 | 0.000172 | 4.23 | 1.667 |
| ss | -40 | 3.3 | 1.000 | 0.0000224 | 0.0874 | -0.00519 | 4.48 | 1.667 |
| ss | 27 | 3.0 | 0.909 | 0.000938 | 0.0923 | -0.000485 | 3.67 | 1.667 |
| ss | 27 | 3.3 | 1.000 | 0.000908 | 0.101 | -0.0370 | 3.91 | 1.667 |
| ss | 125 | 3.0 | 0.909 | 1.20 | 4.69 | 0.155 | 3.09 | 1.667 |
| ss | 125 | 3.3 | 1.000 | 1.14 | 4.91 | 0.167 | 3.30 | 1.667 |
| ff | -40 | 3.0 | 0.909 | 0.00286 | 0.0631 | -0.0410 | 6.08 | 1.667 |
| ff | -40 | 3.3 | 1.000 | 0.000941 | 0.0658 | -3.28 | 6.68 | 1.667 |
| ff | 27 | 3.0 | 0.909 | 0.0240 | 0.103 | 0.00170 | 5.26 | 1.667 |
| ff | 27 | 3.3 | 1.000 | 0.0168 | 0.0917 | 0.00182 | 5.79 | 1.667 |
| ff | 125 | 3.0 | 0.909 | 6.06 | 4.97 | 0.815 | 4.33 | 1.667 |
| ff | 125 | 3.3 | 1.000 | 5.87 | 5.21 | 0.902 | 4.76 | 1.667 |
<!-- END PULLUP TABLE -->

### Release and pad edges

The release bench (benches/pullup_release.py) runs transients on the same netlist, with the well's junction, from the operating point with the drive low. The pad is held through 1 Ohm at VDDIO - 0.4 V in one run and at VDDIO - 0.2 V in the other. Each run has the same sequence:

| Time | Event |
|---|---|
| 100 ns | the drive rises to VDDIO in 1 ns |
| 1.101 us | the pad current is read |
| 1.2 us | the held pad steps to VDDIO + 0.3 V in 1 ns |
| 2.201 us | the current into iovdd is read |

A third run, edges, holds the drive high and moves the pad from 0 V to 5.5 V in 1 ns at 100 ns and back to 0 V in 1 ns at 1.101 us.

| Figure | Definition |
|---|---|
| release_low_na, release_near_na | pad current 1 us after the drive edge, pad held at VDDIO - 0.4 V and VDDIO - 0.2 V, as a magnitude |
| step_low_na, step_near_na | current into iovdd 1 us after the step, from each released state, as a magnitude |
| release_na, backflow_na | the larger of the two runs, bound by the rows pullup_release_cold, pullup_release_hot, pullup_release_backflow_cold and pullup_release_backflow_hot |
| gate_lag_v | VDDIO less the gate at the pad-current read, the larger of the two runs |
| stress_ratio | largest device voltage over its rating over both release runs, from the stress checker's transient mode, bound by pullup_release_stress |
| edge_stress_ratio | the same over the edges run, bound by pullup_edge_stress |
| well_above_v | largest excess of the well over max(pad, VDDIO) in the edges run |
| well_forward_v | largest excess of the pad over the well in the edges run, the forward bias of the pull-up's drains to the well |

The currents are magnitudes because a released pull-up leaves only leakage and charging currents of either sign.

Every figure below comes from the same `signoff run signoff/padcells.toml`. The released pull-up is fully off at every corner and `at` combination:

- The gate is within 2.2 mV of VDDIO 1 us after release (ff, 125 C, VDDIO 3.0 V), so the pull-up's VGS is near zero.
- The pad current 1 us after release is at most 1.8 nA at -40 and 27 C (ss, 27 C, VDDIO 3.0 V) and 5.0 nA at 125 C (ff), against 1 uA and 10 uA.
- After the step to VDDIO + 0.3 V, iovdd takes at most 16.7 nA at -40 and 27 C (ff, 27 C, from VDDIO - 0.2 V) and 88 nA at 125 C (ss, VDDIO 3.3 V), against the same limits.
- The release runs' stress_ratio is 0.909 at VDDIO 3.0 V and 1.000 at VDDIO 3.3 V, from devices whose gates sit at VDDIO over 0 V.

Before the sense node, the same bench, run with `signoff sim` on the previous layout, gave a gate 0.70 to 1.00 V below VDDIO 1 us after release, a pad current of up to 349 uA (ss, -40 C, VDDIO 3.3 V, pad at VDDIO - 0.2 V) and up to 579 uA into iovdd after the step from that state. The fault sense_reset, which takes XRESET off sense in layout and schematic alike, brings that back, and the row pullup_release_cold must fail on it.

On the edges run the well lags the pad both ways. On the rising edge the pad stands up to 0.57 V above the well (ss, 27 C, VDDIO 3.0 V), so the pull-up's drains forward-bias into the well for a few nanoseconds and charge it. On the falling edge the well stays above max(pad, VDDIO) by up to 1.28 V, and XWELL_SUPPLY and XWELL_PAD bring it down to VDDIO only after the pad has reached 0 V. At VDDIO 3.0 V that leaves every device within 0.949 of its rating. At VDDIO 3.3 V the well is still 18 to 56 mV above VDDIO when the pad reaches 0 V, and XWELL_PAD's drain to source reaches 3.32 to 3.36 V (edge_stress_ratio 1.006 to 1.017) in every run at that supply. The row pullup_edge_stress is missed there and stands on signoff/pending. The pad's own receive-edge row will bind the same edge on the assembled pad.

<!-- BEGIN RELEASE TABLE -->
Written by `python3 -m study.pullup_datasheet` from the runs in `build/signoff/padcells/spec`.

| Corner | Temp (C) | VDDIO (V) | pad at -0.4 V (nA) | pad at -0.2 V (nA) | iovdd after step from -0.4 V (nA) | iovdd after step from -0.2 V (nA) | gate lag (mV) | stress_ratio | edge stress_ratio | well above (V) | well forward (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 3.0 | 1.26 | 0.00307 | 0.0242 | 0.114 | 0.0282 | 0.909 | 0.935 | 1.15 | 0.55 |
| tt | -40 | 3.3 | 1.26 | 0.00373 | 0.0237 | 0.0776 | 0.0202 | 1.000 | 1.009 | 0.98 | 0.48 |
| tt | 27 | 3.0 | 1.60 | 1.58 | 11.2 | 1.46 | 0.0420 | 0.909 | 0.941 | 1.12 | 0.56 |
| tt | 27 | 3.3 | 1.59 | 1.60 | 11.1 | 1.44 | 0.0315 | 1.000 | 1.013 | 1.05 | 0.48 |
| tt | 125 | 3.0 | 1.90 | 1.54 | 2.70 | 8.33 | 0.139 | 0.909 | 0.940 | 1.05 | 0.51 |
| tt | 125 | 3.3 | 1.90 | 1.54 | 2.68 | 11.0 | 0.108 | 1.000 | 1.012 | 1.13 | 0.42 |
| ss | -40 | 3.0 | 1.34 | 0.00272 | 0.00321 | 0.0928 | 0.0523 | 0.909 | 0.942 | 1.28 | 0.57 |
| ss | -40 | 3.3 | 1.33 | 0.00303 | 0.00361 | 0.0621 | 0.0310 | 1.000 | 1.012 | 1.12 | 0.47 |
| ss | 27 | 3.0 | 1.80 | 0.863 | 1.13 | 0.0612 | 0.0438 | 0.909 | 0.949 | 1.24 | 0.57 |
| ss | 27 | 3.3 | 1.79 | 1.09 | 1.12 | 0.00696 | 0.0320 | 1.000 | 1.017 | 1.08 | 0.48 |
| ss | 125 | 3.0 | 0.257 | 2.14 | 1.75 | 60.3 | 1.92 | 0.909 | 0.947 | 1.06 | 0.51 |
| ss | 125 | 3.3 | 0.297 | 2.16 | 1.73 | 88.2 | 1.98 | 1.000 | 1.016 | 1.16 | 0.42 |
| ff | -40 | 3.0 | 1.17 | 0.0807 | 0.589 | 0.157 | 0.0201 | 0.909 | 0.928 | 1.05 | 0.54 |
| ff | -40 | 3.3 | 1.17 | 0.135 | 0.586 | 0.115 | 0.0155 | 1.000 | 1.006 | 1.09 | 0.47 |
| ff | 27 | 3.0 | 0.431 | 1.53 | 0.794 | 16.7 | 0.0974 | 0.909 | 0.934 | 1.17 | 0.55 |
| ff | 27 | 3.3 | 0.533 | 1.54 | 0.803 | 16.7 | 0.0267 | 1.000 | 1.009 | 0.97 | 0.48 |
| ff | 125 | 3.0 | 5.00 | 1.23 | 5.01 | 4.98 | 2.16 | 0.909 | 0.933 | 1.01 | 0.50 |
| ff | 125 | 3.3 | 5.00 | 1.24 | 5.00 | 4.97 | 1.56 | 1.000 | 1.009 | 0.97 | 0.43 |
<!-- END RELEASE TABLE -->

### Current density

This is a hand calculation at the largest source current of the run, 6.68 mA (ff, -40 C, VDDIO 3.3 V). We read the widths and cut counts from the built GDS with a short KLayout session. The limits are the DC averages of the kit's technology LEF.

| Path | Width (um) or cuts | Current (mA) | Density | Limit |
|---|---|---|---|---|
| source or drain strip between two fingers, Metal2 | 1.2 | 1.67 | 1.39 mA/um | 2 mA/um |
| the same strip, Via1 | 46 cuts | 1.67 | 0.036 mA per cut | 0.4 mA per cut |
| pad bar, Metal2, at the middle drain | 4.0 | 3.34 | 0.84 mA/um | 2 mA/um |
| pad trunk to the bottom edge, Metal2 | 4.0 | 6.68 | 1.67 mA/um | 2 mA/um |
| iovdd bus onto the tap band, Via1 | 182 cuts | 6.68 | 0.037 mA per cut | 0.4 mA per cut |
| tap band Metal1 above the hole, towards each side edge | 12.0 | 3.34 | 0.28 mA/um | 1 mA/um |

The pad trunk comes closest, at 84 % of the limit. The pull-up's drain current in a short to iovss is larger, but it lasts only as long as the fault, and the limits are averages.

## Well-fed trigger

In the paper's modified connection the trigger string takes its anode from the pull-up's floating well instead of the pad. In a slow pad sweep the pad reaches the well through XWELL_PAD, and in an ESD event through the pull-up's drain-to-well junction, so the string adds no capacitance of its own to the pad. On 1 ns pad edges the well lags the pad (see Release and pad edges). The bench wellfed_d6 (benches/wellfed.py) joins the netlists that `signoff extract` writes for oltrig_pullup and oltrig_trigger_d6 into one cell (oltrig/combine.py), with the drive high and the well and gate left to the cell. It measures von_v, leak_na and stress_ratio as the trigger bench does, and the pad capacitance at VDDIO / 2 once with the anode on the well and once on the pad. peak_na is the largest pad current of the sweep up to 5.5 V.

The well-fed trigger meets every wellfed_* row and our own wellfed_stress row. Its turn-on lies 1 to 40 mV above the pad-fed trigger's, because XWELL_PAD drops only microvolts to a few millivolts at the string's current. Taking the anode off the pad lowers the pad capacitance by 3.6 to 3.9 fF at -40 and 27 C, the string's own junction and wiring, and by up to 28.6 fF at 125 C, where the pad-fed string conducts its hot leakage and adds diffusion capacitance.

At 125 C the pad current of the well-fed trigger has a peak just above VDDIO, where the well's supply passes from XWELL_SUPPLY to XWELL_PAD and the string's hot leakage is drawn from the pad through the pull-up's drain junction. It reaches 2.4 uA (ff, VDDIO 3.3 V), under the 10 uA of the hot rows, and falls back to the leakage at 5.5 V. A current level of 1 uA would be crossed twice there, so our stress row runs at the hot level of 10 uA at every temperature.

<!-- BEGIN WELLFED TABLE -->
Written by `python3 -m study.pullup_datasheet` from the runs in `build/signoff/padcells/spec`.

| Corner | Temp (C) | VDDIO (V) | von (V) | leak (nA) | peak (nA) | well lag (uV) | pad cap (fF) | pad-fed cap (fF) | stress_ratio | pad-fed von (V) | pad-fed leak (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 3.0 | 8.53 | 0.223 | 0.248 | 0.666 | 76.1 | 79.7 | 0.909 | 8.53 | 0.201 |
| tt | -40 | 3.3 | 8.83 | 0.223 | 0.306 | 0.746 | 75.6 | 79.2 | 1.000 | 8.83 | 0.201 |
| tt | 27 | 3.0 | 7.59 | 0.987 | 1.31 | 3.40 | 76.4 | 80.1 | 0.909 | 7.59 | 0.961 |
| tt | 27 | 3.3 | 7.89 | 0.986 | 1.84 | 3.81 | 75.8 | 79.6 | 1.000 | 7.88 | 0.961 |
| tt | 125 | 3.0 | 6.61 | 344 | 718 | 1435 | 76.9 | 91.6 | 0.909 | 6.58 | 341 |
| tt | 125 | 3.3 | 6.91 | 327 | 760 | 1526 | 76.4 | 96.0 | 1.000 | 6.88 | 324 |
| ss | -40 | 3.0 | 8.64 | 0.161 | 0.161 | 0.586 | 77.5 | 81.2 | 0.909 | 8.64 | 0.139 |
| ss | -40 | 3.3 | 8.94 | 0.161 | 0.161 | 0.641 | 77.0 | 80.7 | 1.000 | 8.93 | 0.139 |
| ss | 27 | 3.0 | 7.73 | 0.532 | 0.667 | 2.21 | 77.8 | 81.7 | 0.909 | 7.73 | 0.509 |
| ss | 27 | 3.3 | 8.03 | 0.532 | 0.860 | 2.42 | 77.3 | 81.1 | 1.000 | 8.03 | 0.509 |
| ss | 125 | 3.0 | 6.84 | 122 | 208 | 609 | 78.4 | 89.3 | 0.909 | 6.80 | 121 |
| ss | 125 | 3.3 | 7.14 | 107 | 214 | 581 | 77.8 | 90.3 | 1.000 | 7.10 | 105 |
| ff | -40 | 3.0 | 8.43 | 0.312 | 0.374 | 0.791 | 74.7 | 78.3 | 0.909 | 8.43 | 0.287 |
| ff | -40 | 3.3 | 8.73 | 0.310 | 0.496 | 0.889 | 74.2 | 77.8 | 1.000 | 8.73 | 0.287 |
| ff | 27 | 3.0 | 7.45 | 1.78 | 2.12 | 5.21 | 74.9 | 78.6 | 0.909 | 7.45 | 1.73 |
| ff | 27 | 3.3 | 7.75 | 1.77 | 3.18 | 5.89 | 74.5 | 78.2 | 1.000 | 7.75 | 1.73 |
| ff | 125 | 3.0 | 6.40 | 886 | 1902 | 3202 | 75.6 | 94.3 | 0.909 | 6.38 | 880 |
| ff | 125 | 3.3 | 6.70 | 867 | 2448 | 3539 | 75.0 | 103.6 | 1.000 | 6.67 | 861 |
<!-- END WELLFED TABLE -->
