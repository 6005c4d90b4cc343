# Bidirectional pad: circuit

oltrig_pad_inout_4ma is the 5.5 V-tolerant bidirectional pad of release 1. This note gives its circuit as drawn in the hand-written schematics, before any layout. Every figure comes from the schematic study, `python3 -m study.pad_circuit`, whose tables close the note.

The pad joins the cells that are already drawn (the finger array, the 6-diode trigger and the pull-up) with four new blocks: the predriver, the top-gate bias, the pad sense and the receiver.

| Port | Direction | Domain | Function |
|---|---|---|---|
| pad | inout | 0 to 5.5 V | the pad |
| c2p | in | VDD | data to the pad |
| c2p_en | in | VDD | driver enable, high drives |
| p2c | out | VDD | data from the pad |
| iovdd, iovss | supply | VDDIO | pad ring supply |
| vdd, vss | supply | VDD | core supply |

| Schematic | Content |
|---|---|
| oltrig_pad_inout_4ma | the assembled pad |
| oltrig_stack_array, oltrig_stack_finger | five stacked-nMOS fingers, one driven |
| oltrig_trigger_d6 | the 6-diode trigger |
| oltrig_pullup | the self-biased pull-up |
| oltrig_predriver | level shifters, hold latch, sequencing, bottom-gate and pull-up drivers, boost |
| oltrig_level_up, oltrig_vdd_detect | the VDD to VDDIO shifter and the VDD-low detector it obeys |
| oltrig_top_bias | the top stack gate's bias |
| oltrig_pad_sense | pad above VDDIO, pad low |
| oltrig_receiver | series rppd, pass nMOS, VDDIO inverter with keeper, level-down to VDD |
| oltrig_logic_hv | inverter, AND and OR of the VDDIO domain |

Every device is an sg13_hv_nmos of L 0.6 um or more or an sg13_hv_pmos of L 0.5 um or more, apart from the receiver's last inverter and the shifters' input inverters, which are sg13_lv devices on VDD. The top-gate bias uses two cap_cmim capacitors.

## Output stage

The finger array pulls the pad down. Its driven finger (2 x 24/0.6 um of stacked channel) takes its bottom gates from the predriver, and the four ESD-only fingers hold theirs at iovss. The top gates of all five fingers share gate_top. The array's trig and the guard ring round it share the substrate, so the schematic joins trig to iovss through the ptap1 XSUBSTRATE and the pad has no trig port. The 6-diode trigger's trig is that same net. In the layout its strap must reach the trigger strip of every finger, which the trig connectivity check of the pad will prove.

The pull-up drives the pad high through its 80/0.5 um pMOS. Its drive comes from the predriver, low for on. Its floating well, max(pad, VDDIO), also biases the pMOS of the top-gate bias.

## Predriver

Two level shifters bring c2p and c2p_en from VDD to VDDIO. Each is a latch of thick-oxide devices pulled by thick-oxide input nMOS from thin-oxide inverters on VDD. The VDD-low detector is a thick-oxide nMOS with its gate on vdd against a 1.6 MOhm rhigh load. Its output, vdd_low, asserts as VDD falls below about 0.8 V. As VDD rises it releases only above 1.08 V at VDDIO 3.3 V at ss, 27 C and 125 C, and at tt and ff, 125 C, so after a power-up to VDD 1.08 V the pad fails to drive at those corners. While vdd_low is high both shifters are forced to 0 from any state, and they also stay at 0 while VDDIO comes up with VDD at 0 V. The driver is therefore off whenever VDD is low (S3).

The hold latch remembers whether the pad was last above VDDIO. The pad sense sets it when the pad rises a few tens of millivolts above VDDIO and clears it when the pad falls below about 2.5 V. With hold clear the predriver is an ordinary tri-state predriver:

- enabled low, the bottom gates go to VDDIO;
- enabled high, the pull-up drive goes low;
- disabled, the bottom gates sit at iovss and the drive at VDDIO.

The two drives are break-before-make. The bottom gates turn on only once the pull-up drive is back at VDDIO, and the pull-up turns on only once the bottom gates are below the threshold of an inverter.

With hold set, a driver enabled low or high takes the careful sequence of the turnaround below. The logic is built from inverters and from AND and OR gates that pass one input through a transmission gate. A gate with two devices in series leaves the node between them floating while both are off, and the channel charge of the two devices as they turn off lifts that node above VDDIO or takes it below iovss. At VDDIO 3.3 V that puts its neighbours past their rating.

## Top-gate bias

With the top gate at VDDIO, a pad that rises in 1 ns from a long low to 5.5 V leaves the top device with more than 3.3 V from drain to source at VDDIO 3.0 V, because the middle node of the stack starts at 0 V and the top device charges it only as far as VDDIO less a threshold (R13). The top-gate bias raises the top gate with the pad:

- XFLOOR, a pMOS from iovdd with its gate on the pad, holds gate_top at VDDIO while the pad is low.
- On a rising pad the top devices' own channel charge lifts gate_top as the middle nodes rise. XCLAMP, a pMOS diode of 60/0.5 um from gate_top to iovdd in a well of its own, and XDECAP, 1 pF of MIM to iovss, hold that lift to about VDDIO + |VTP|. The middle nodes then settle between pad - 3.3 V and 3.3 V.
- XBLEED, a 0.5/100 um pMOS from iovdd with its gate at VDDIO / 2, returns a lifted gate_top to VDDIO over some 20 us. A pad held high for long thus leaves gate_top at VDDIO and not at a level set by leakage.
- XPUMP, 0.67 pF of MIM from gate_top to boost, lifts gate_top by about a quarter of VDDIO when the predriver raises boost.
- XRESTORE, a 2/0.5 um pMOS from iovdd, returns gate_top to VDDIO while the predriver's restore is high. Its gate goes to VDDIO / 2 and not to iovss, so that it stays within its rating whatever the level of gate_top.

## Pad sense

A thick-oxide nMOS with its gate on the pad gives follow = min(VDDIO, pad - VTN), and a wider one with its gate on iovdd gives VDDIO - VTN at the same current. A comparator of the two sets pad_high once the pad is a few tens of millivolts above VDDIO. An inverter on follow gives pad_low. Only gates load the pad, so the sense draws no pad current.

## Receiver

The pad passes XESD, an rppd of 1/2 um (584 Ohm at tt), and XPASS, a 6/0.6 um nMOS with its gate on iovdd, to rx. A VDDIO inverter reads rx, and its keeper pMOS lifts rx to VDDIO once the pad is high. XPASS then has gate and source at VDDIO, blocks the pad up to 5.5 V and passes no current, and the inverter's pMOS is fully off. A thick-oxide inverter on VDD takes rx down to the core domain, helped on the falling pad by an nMOS follower from vdd, and a thin-oxide inverter drives p2c. No thin-oxide gate sees more than VDD.

## Special cases

### Receive edge

A 1 ns edge from a long low to 5.5 V with the driver off keeps every device within its rating at VDDIO 3.0 V. The receive table gives the worst case over all corners, with the device and the instant.

The study also runs a 1 ns fall from 5.5 V after 1 us high, and a 1 ns edge to 5.5 V from a pad that sat at VDDIO for 1 us. The second is harder for the top device than the edge from 0 V: its middle node starts at VDDIO less a threshold, so the channel is barely on and lifts gate_top only a little.

### Turnaround

A released bus holds the pad at 5.5 V with 50 pF when the driver is enabled. The top device can carry current from such a pad within its rating only with its gate raised to about pad - 1.5 V and its current limited. With the gate at VDDIO even 1 uA puts it past 3.3 V at VDDIO 3.0 V (R12). We compared two candidates by the same transient, the driver enabled low:

- the limited pull-down alone, with the top gate where the receive edge and XBLEED leave it;
- the limited pull-down after a pump has lifted the top gate.

Discharging the pad through the pull-up is not a candidate. Its tracking pMOS holds its gate at the pad while the pad is above VDDIO + |VTP|, and no device of the VDDIO domain can pull that gate down to VDDIO (R21).

The chosen sequence runs while hold is set, for the driver enabled low and high alike:

1. boost rises over about 20 ns through a weak pMOS. XPUMP lifts gate_top, and XCLAMP takes any charge beyond VDDIO + |VTP|. Once raised, boost stays up until hold clears, even if the driver is disabled or VDD falls first, because boost falling with the pad still high would take gate_top below VDDIO.
2. About 60 ns later (an rhigh and a gate capacitor) the bottom gates go to the level of a diode-connected 2/0.6 um nMOS fed by a 0.5/10 um pMOS. The driven finger mirrors its current 24 times, and the pad discharges into the stack at about 100 uA.
3. When the pad falls below about 2.5 V, pad_low clears hold. boost falls and takes gate_top below VDDIO, and for 200 ns after that the predriver's restore turns on XRESTORE, a 2/0.5 um pMOS from iovdd whose gate goes to VDDIO / 2, which brings gate_top back to VDDIO. XFLOOR alone would not, because a pull-up that brings the pad back to VDDIO turns it off. The bottom gates go to VDDIO, or for the driver enabled high the pull-up turns on.

The pull-up gate stays at VDDIO until step 3, when the pad is already below 2.5 V (R14). The bus dips to about 2.5 V before the pull-up brings it to VDDIO.

### Supply collapse

When VDD falls while the driver is enabled, the detector forces both shifters to 0. The driver turns off from either state within the shifters' delay, and a pad then driven to 5.5 V meets only the leakage of the pad. A weak pMOS adds to the detector's load once vdd_low has risen, so a VDD that falls slowly through the trip point switches vdd_low once and not back and forth.

## Operating conditions

- VDDIO 3.0 to 3.3 V, as for the cells. See Results for what the study found at 3.3 V.
- VDD 1.08 to 1.32 V. At VDDIO 3.3 V the pad fails to drive at the bottom of that range after a power-up, at the corners that Predriver names, because vdd_low stays asserted.
- A bus held above VDDIO from outside while the driver is enabled is contention, as the plan states. The limited pull-down then sinks its 100 uA, and once XBLEED has let the pump's lift decay the top device sees the drain-to-source voltage that the DC table gives as contention VDS.
- The turnaround takes the time of the tables, because the pull-down is limited until the pad is below 2.5 V. The study ran it with 50 pF. The pump's lift decays through XBLEED with a time constant of some 20 us, so a bus that takes more than a few microseconds to discharge is outside the study.
- An open-drain bus pulled up to 5 V must source less than the limited current, about 100 uA, into a pad at 2.5 V. A stronger pull-up, for example 10 kOhm to 5 V, holds the pad above 2.5 V, so the driver enabled low never leaves the limited mode.

## Results

The study runs every case at the three corners of the kit's I/O cells, at -40, 27 and 125 C and at VDDIO 3.0 and 3.3 V, on the flattened schematics with the pull-up's well junction added from its drawn well. The stress figure is the largest device voltage over its rating at any sample of a run, from the project's stress checker. Every case starts from a low pad, whose operating point is well defined, and builds any other history by transient, because a pad held high in an operating point leaves the stack's middle nodes to leakage of femtoamperes at -40 C. The cases at VDD 1.08 V, the ss rows, start from an operating point with vdd_low released, which a power-up does not reach at VDDIO 3.3 V. There, at ss, 27 C and 125 C, the pad fails to drive after a power-up, so those rows of the DC and transient tables do not describe a chip that has powered up. The cases that the review of the circuit found run at the review's corners and at the typical corner.

At VDDIO 3.0 V every device stays within its rating in every case but two:

- The 1 ns fall of the pad from 5.5 V. The array's drain junctions take trig below iovss, and the trigger's N1 sees more than 3.3 V from gate to drain. This is R17 of the plan's review. The study ran with N1 at 2/0.6 um, and N1 has since become four 10/0.6 um fingers, which keep trig within 0.234 V on the array's own bench (row trig_bounce). The study as a whole has not been rerun with it. A rerun of the receive edge alone at every corner (`python3 -m study.pad_circuit --only receive_edge` on 927ed25, kept out of this note's tables) moves the fall's worst device from N1 to the pull-up's XWELL_SUPPLY, at up to 1.032 at VDDIO 3.0 V and 1.095 at 3.3 V (ss, 125 C), so P5 is now the miss on the fall. The pull-up's floating well also lags the fall, and the review found XWELL_SUPPLY 1 % past its rating there (P5 of the review table).
- A 1 ns edge to 5.5 V from a pad that the pull-up had driven to VDDIO after a turnaround, at ss, -40 C. The top gate is lifted less from VDDIO than from 0 V, and the top device passes its rating by 1.2 %. The plain edge from VDDIO meets it with no margin at the same corner.

At VDDIO 3.3 V every case misses by 4 to 8 %, and the fall by up to 18 %. The misses lie in the VDDIO-domain gates, the shifters, the pad sense and the receiver, where switching edges couple a node 0.1 to 0.3 V past a rail while a neighbour holds the other rail. The pull-up's own edge row misses at 3.3 V in the same way. The layout issue must find that margin, for example by running the gates from a supply a few hundred millivolts below VDDIO and levelling up only the final drivers.

The turnaround with the pumped top gate meets its rating at every corner at VDDIO 3.0 V, and the same limited pull-down without the pump misses at every corner where it was run. The transient table gives its time from 5.5 V to VDDIO next to a hand calculation: the 60 ns delay plus 50 pF taken from 5.5 V to VDDIO at 24 times the reference current, which a separate operating point of the reference pair gives. At 125 C the two agree within 8 %. At -40 C the run is up to 1.6 times slower, because the top device, with its gate lifted only to about VDDIO + |VTP|, limits the current for part of the discharge.

The c2p to pad delay at 1 pF is 1.6 to 2.4 ns longer than the kit's, spent in the shifter and in the predriver's gates and break-before-make. At 10 pF the driven finger's strength takes over and the pad is faster than the kit's. The pad to p2c delay is within 0.2 ns of the kit's. The pad capacitance with the driver off is 2.2 times the kit's at VDDIO and 7.6 times at VDDIO / 2, where the top devices are on and couple the pad to their gates and middle nodes. Both come from the five fingers of 240 um of stacked channel that ESD needs.

The collapse leakage is read 2.35 us after the pad reached 5.5 V and still holds the diode string's charging current (R22). Every collapse run turns the driver off, and the current stays within the leakage rows' limits.

<!-- BEGIN PAD STUDY TABLES -->
Written by `python3 -m study.pad_circuit` from build/study/pad_circuit/results.json, made by runs on 53d74bb.

**Worst device voltage over its rating, each case over all 18 corners**

| Case | Worst ratio | Where |
|---|---|---|
| receive edge, rising | 1.060 | ff, 27 C, VDDIO 3.3 V: xpredriver.xhold.xn (sg13_hv_nmos, L 0.6 um) VGS 3.4986 V of 3.3 V, ratio 1.0602, at rise, t 0.1010 us |
| receive edge, falling | 1.182 | ss, 125 C, VDDIO 3.3 V: xtrigger.xn1 (sg13_hv_nmos, L 0.6 um) VGD 3.9018 V of 3.3 V, ratio 1.1824, at fall, t 1.2010 us |
| receive edge from VDDIO | 1.050 | ff, 125 C, VDDIO 3.3 V: xpredriver.xhold_or.xa_late.xp (sg13_hv_pmos, L 0.5 um) VDS 3.4658 V of 3.3 V, ratio 1.0502, at from_vddio, t 1.2020 us |
| turnaround, enabled low | 1.044 | tt, 27 C, VDDIO 3.3 V: xpredriver.xhold_or.xa_late.xp (sg13_hv_pmos, L 0.5 um) VDS 3.4454 V of 3.3 V, ratio 1.0441, at low, t 0.1659 us |
| turnaround, enabled high | 1.059 | ff, -40 C, VDDIO 3.3 V: xpredriver.xhold.xn (sg13_hv_nmos, L 0.6 um) VGS 3.4957 V of 3.3 V, ratio 1.0593, at high, t 2.8084 us |
| supply collapse, enabled low | 1.061 | ff, -40 C, VDDIO 3.3 V: xpredriver.xhold.xn (sg13_hv_nmos, L 0.6 um) VGS 3.5012 V of 3.3 V, ratio 1.0610, at low, t 0.5510 us |
| supply collapse, enabled high | 1.081 | tt, 27 C, VDDIO 3.3 V: xpredriver.xup_data.xlow (sg13_hv_nmos, L 0.6 um) VDS 3.5659 V of 3.3 V, ratio 1.0806, at high, t 0.1854 us |
| DC points | 1.058 | tt, 27 C, VDDIO 3.3 V: xpredriver.xhold.xn (sg13_hv_nmos, L 0.6 um) VGS 3.4921 V of 3.3 V, ratio 1.0582, at vdd_0_pad_tolerance, t 0.1501 us |

**Transient cases**

| Corner | Temp (C) | VDDIO (V) | receive rise | receive fall | receive from VDDIO | turnaround low | turnaround high | 5.5 V to VDDIO, low (us) | 5.5 V to VDDIO, high (us) | by hand (us) | collapse low | collapse high | collapse low leak (nA) | collapse high leak (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 3.0 | 0.962 | 1.060 | 0.981 | 0.969 | 0.969 | 1.88 | 1.88 | 1.20 | 0.963 | 0.980 | 41.3 | 41.8 |
| tt | -40 | 3.3 | 1.059 | 1.151 | 1.043 | 1.041 | 1.059 | 1.32 | 1.32 | 0.87 | 1.056 | 1.077 | 42.5 | 42.8 |
| tt | 27 | 3.0 | 0.964 | 1.070 | 0.960 | 0.953 | 0.953 | 1.77 | 1.77 | 1.46 | 0.965 | 0.981 | 240 | 240 |
| tt | 27 | 3.3 | 1.058 | 1.161 | 1.046 | 1.044 | 1.046 | 1.24 | 1.24 | 1.05 | 1.057 | 1.081 | 247 | 247 |
| tt | 125 | 3.0 | 0.962 | 1.082 | 0.954 | 0.946 | 0.954 | 1.86 | 1.86 | 1.87 | 0.965 | 0.979 | 3315 | 3315 |
| tt | 125 | 3.3 | 1.059 | 1.172 | 1.049 | 1.042 | 1.050 | 1.31 | 1.31 | 1.35 | 1.055 | 1.076 | 3640 | 3640 |
| ss | -40 | 3.0 | 0.965 | 1.070 | 1.000 | 0.990 | 0.990 | 2.07 | 2.07 | 1.30 | 0.964 | 0.980 | 25.2 | 25.4 |
| ss | -40 | 3.3 | 1.059 | 1.161 | 1.039 | 1.043 | 1.049 | 1.45 | 1.45 | 0.93 | 1.059 | 1.058 | 26.2 | 26.3 |
| ss | 27 | 3.0 | 0.964 | 1.080 | 0.979 | 0.974 | 0.974 | 1.95 | 1.95 | 1.58 | 0.966 | 0.979 | 109 | 109 |
| ss | 27 | 3.3 | 1.055 | 1.171 | 1.049 | 1.041 | 1.050 | 1.36 | 1.36 | 1.13 | 1.056 | 1.076 | 113 | 113 |
| ss | 125 | 3.0 | 0.962 | 1.091 | 0.950 | 0.948 | 0.948 | 2.06 | 2.06 | 2.03 | 0.965 | 0.979 | 1086 | 1087 |
| ss | 125 | 3.3 | 1.057 | 1.182 | 1.045 | 1.039 | 1.050 | 1.44 | 1.44 | 1.46 | 1.059 | 1.076 | 1189 | 1189 |
| ff | -40 | 3.0 | 0.965 | 1.050 | 0.961 | 0.950 | 0.965 | 1.71 | 1.71 | 1.11 | 0.964 | 0.980 | 66.8 | 67.3 |
| ff | -40 | 3.3 | 1.056 | 1.141 | 1.050 | 1.041 | 1.059 | 1.20 | 1.20 | 0.81 | 1.061 | 1.059 | 68.2 | 68.6 |
| ff | 27 | 3.0 | 0.966 | 1.060 | 0.955 | 0.952 | 0.956 | 1.61 | 1.61 | 1.35 | 0.965 | 0.984 | 489 | 490 |
| ff | 27 | 3.3 | 1.060 | 1.150 | 1.050 | 1.039 | 1.048 | 1.13 | 1.13 | 0.98 | 1.060 | 1.053 | 502 | 502 |
| ff | 125 | 3.0 | 0.965 | 1.072 | 0.954 | 0.950 | 0.950 | 1.67 | 1.67 | 1.74 | 0.965 | 0.981 | 8714 | 8714 |
| ff | 125 | 3.3 | 1.056 | 1.162 | 1.050 | 1.041 | 1.048 | 1.17 | 1.17 | 1.26 | 1.058 | 1.076 | 9559 | 9557 |

**Turnaround candidates, driver enabled low**

| Corner | Temp (C) | VDDIO (V) | Pumped top gate | Top gate unpumped | Pumped, 5.5 V to VDDIO (us) | Unpumped, 5.5 V to VDDIO (us) |
|---|---|---|---|---|---|---|
| tt | 27 | 3.0 | 0.953 | 1.056 | 1.77 | 1.83 |
| tt | 27 | 3.3 | 1.044 | 1.128 | 1.24 | 1.29 |
| ss | -40 | 3.0 | 0.990 | 1.042 | 2.07 | 2.21 |
| ss | 125 | 3.0 | 0.948 | 1.026 | 2.06 | 2.10 |

**Cases of the circuit review**

| Case | Corner | Temp (C) | VDDIO (V) | Worst ratio | Where |
|---|---|---|---|---|---|
| disabled 200 ns into the turnaround | tt | 27 | 3.0 | 0.967 | xpredriver.xup.xa_late.xn (sg13_hv_nmos, L 0.6 um) VDS 3.1921 V of 3.3 V, ratio 0.9673, at disabled, t 1.4009 us |
| disabled 200 ns into the turnaround | tt | 27 | 3.3 | 1.057 | xpredriver.xup.xa_late.xn (sg13_hv_nmos, L 0.6 um) VDS 3.4870 V of 3.3 V, ratio 1.0567, at disabled, t 1.4009 us |
| disabled 200 ns into the turnaround | ss | -40 | 3.0 | 0.990 | xarray.xdriven.xtop_right (sg13_hv_nmos, L 0.6 um) VDS 3.2669 V of 3.3 V, ratio 0.9900, at disabled, t 0.2014 us |
| disabled 200 ns into the turnaround | ss | -40 | 3.3 | 1.055 | xpredriver.xup.xa_late.xn (sg13_hv_nmos, L 0.6 um) VDS 3.4803 V of 3.3 V, ratio 1.0546, at disabled, t 1.4010 us |
| disabled 200 ns into the turnaround | ff | 125 | 3.3 | 1.053 | xpredriver.xenable.xhigh_p (sg13_hv_pmos, L 0.5 um) VGS 3.4759 V of 3.3 V, ratio 1.0533, at disabled, t 1.4002 us |
| 5.5 V edge after a turnaround enabled high | tt | 27 | 3.0 | 0.968 | xarray.xdriven.xtop_right (sg13_hv_nmos, L 0.6 um) VDS 3.1950 V of 3.3 V, ratio 0.9682, at again, t 4.5045 us |
| 5.5 V edge after a turnaround enabled high | tt | 27 | 3.3 | 1.057 | xpredriver.xdown.xa_late.xn (sg13_hv_nmos, L 0.6 um) VDS 3.4889 V of 3.3 V, ratio 1.0572, at again, t 4.0009 us |
| 5.5 V edge after a turnaround enabled high | ss | -40 | 3.0 | 1.012 | xarray.xdriven.xtop_left (sg13_hv_nmos, L 0.6 um) VDS 3.3383 V of 3.3 V, ratio 1.0116, at again, t 4.5042 us |
| 5.5 V edge after a turnaround enabled high | ss | -40 | 3.3 | 1.055 | xpredriver.xdown.xa_late.xn (sg13_hv_nmos, L 0.6 um) VDS 3.4817 V of 3.3 V, ratio 1.0551, at again, t 4.0010 us |
| 5.5 V edge after a turnaround enabled high | ff | 125 | 3.3 | 1.053 | xpredriver.xenable.xhigh_p (sg13_hv_pmos, L 0.5 um) VGS 3.4759 V of 3.3 V, ratio 1.0533, at again, t 4.0002 us |
| VDD falling over 50 us, enabled low | tt | 27 | 3.0 | 0.950 | xpredriver.xup.xa_late.xp (sg13_hv_pmos, L 0.5 um) VDS 3.1364 V of 3.3 V, ratio 0.9504, at slow, t 0.0510 us |
| VDD falling over 50 us, enabled low | tt | 27 | 3.3 | 1.065 | xpredriver.xup.xa_late.xn (sg13_hv_nmos, L 0.6 um) VDS 3.5149 V of 3.3 V, ratio 1.0651, at slow, t 14.8392 us |
| VDD falling over 50 us, enabled low | ss | -40 | 3.0 | 0.944 | xpredriver.xup_go.xa_late.xn (sg13_hv_nmos, L 0.6 um) VDS 3.1160 V of 3.3 V, ratio 0.9443, at slow, t 0.0525 us |
| VDD falling over 50 us, enabled low | ss | -40 | 3.3 | 1.042 | xpredriver.xup_go.xa_late.xn (sg13_hv_nmos, L 0.6 um) VDS 3.4394 V of 3.3 V, ratio 1.0422, at slow, t 0.0525 us |
| VDD falling over 50 us, enabled low | ff | 125 | 3.3 | 1.051 | xpredriver.xdown.xlow (sg13_hv_nmos, L 0.6 um) VDS 3.4671 V of 3.3 V, ratio 1.0506, at slow, t 15.9663 us |

An open-drain bus of 10 kOhm to 5 V with 20 pF, the driver enabled low at 1 us (tt, 27 C, VDDIO 3.3 V): the pad is at 4.05 V at 10 us, stress_ratio 1.044.

**DC points**

| Corner | Temp (C) | VDDIO (V) | stress_ratio | von (V) | leak at 5.5 V (nA) | iol at 0.4 V (mA) | ioh at VDDIO - 0.4 V (mA) | contention VDS (V) |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 3.0 | 0.970 | 8.53 | 0.321 | 5.89 | 5.44 | 3.13 |
| tt | -40 | 3.3 | 1.042 | 8.83 | 0.322 | 6.28 | 5.89 | 2.89 |
| tt | 27 | 3.0 | 0.955 | 7.59 | 1.28 | 4.51 | 4.68 | 3.20 |
| tt | 27 | 3.3 | 1.058 | 7.88 | 1.28 | 4.85 | 5.09 | 2.96 |
| tt | 125 | 3.0 | 0.946 | 6.58 | 349 | 3.19 | 3.74 | 3.31 |
| tt | 125 | 3.3 | 1.042 | 6.88 | 332 | 3.46 | 4.09 | 3.08 |
| ss | -40 | 3.0 | 0.990 | 8.64 | 0.976 | 5.47 | 4.36 | 3.12 |
| ss | -40 | 3.3 | 1.057 | 8.93 | 0.983 | 5.83 | 4.60 | 2.89 |
| ss | 27 | 3.0 | 0.975 | 7.73 | 0.709 | 4.19 | 3.82 | 3.20 |
| ss | 27 | 3.3 | 1.041 | 8.03 | 0.710 | 4.51 | 4.05 | 2.96 |
| ss | 125 | 3.0 | 0.950 | 6.80 | 124 | 2.97 | 3.11 | 3.31 |
| ss | 125 | 3.3 | 1.040 | 7.10 | 109 | 3.22 | 3.32 | 3.07 |
| ff | -40 | 3.0 | 0.964 | 8.43 | 0.446 | 6.39 | 6.41 | 3.13 |
| ff | -40 | 3.3 | 1.042 | 8.73 | 0.439 | 6.82 | 7.01 | 2.89 |
| ff | 27 | 3.0 | 0.952 | 7.45 | 2.36 | 4.89 | 5.38 | 3.20 |
| ff | 27 | 3.3 | 1.039 | 7.75 | 2.36 | 5.26 | 5.91 | 2.96 |
| ff | 125 | 3.0 | 0.950 | 6.38 | 904 | 3.46 | 4.33 | 3.31 |
| ff | 125 | 3.3 | 1.040 | 6.67 | 889 | 3.75 | 4.76 | 3.08 |

**Delays and pad capacitance at tt, 27 C, VDDIO 3.3 V, VDD 1.2 V**

| Arc | Rise (ns) | Fall (ns) | Kit rise (ns) | Kit fall (ns) |
|---|---|---|---|---|
| c2p to pad, 1 pF | 3.896 | 3.008 | 1.549 | 1.437 |
| c2p to pad, 10 pF | 5.127 | 4.145 | 5.444 | 5.294 |
| pad to p2c, 24 fF | 0.147 | 0.258 | 0.083 | 0.451 |

| Pad capacitance, driver off, 1 MHz | fF |
|---|---|
| pad at VDDIO / 2 | 1435 |
| pad at VDDIO | 416 |
| the kit's sg13g2_IOPadInOut4mA, typical Liberty | 189 |
<!-- END PAD STUDY TABLES -->
