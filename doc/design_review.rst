Design review
=============

First review
------------

The first review of the plan gave findings R1 to R10. Each row gives the
failing case, the severity the review gave it, the fix and the test or run
that covers it. Where that test belongs to a part not built yet, the row names
the part, and the part stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 29 7 29 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Inside the pad, trig and iovss share the substrate and lvs treats the
       tap as a wire, so no node of the extracted pad carries the trigger
       current and a von_v read from it has no value.
     - high
     - von_v is read from the pad current on every bench. The trigger
       current is measured only on the trigger cells, where trig is a port.
     - The benches ``trigger_d4``, ``trigger_d6`` and ``trigger_d8`` read
       von_v from the pad current and the trigger current from trig, which
       is a port of each trigger cell. The rows ``pad_off_cold`` and
       ``pad_off_hot`` are not built yet and come with the pad.
   * - R2
     - A trig strap moved from the fingers' strips onto the iovss guard ring
       gives the same extracted netlist, so lvs and every bench pass while
       no trigger current reaches the fingers.
     - high
     - A trig connectivity check of our own traces trig through metal, vias
       and contacts only, and a fault ``trigger_strap`` must fail it.
     - Not built yet. Both come with the pad.
   * - R3
     - One 3.3 V limit for every device passes a thin-oxide transistor at
       3.3 V and a 0.45 um thick-oxide transistor, and VDS is never looked
       at.
     - high
     - The stress checker (``oltrig/stress.py``) takes each limit from the
       model and the length: 1.65 V for ``sg13_lv_nmos`` and ``sg13_lv_pmos``,
       3.3 V for ``sg13_hv_nmos`` from 0.6 um and ``sg13_hv_pmos`` from
       0.5 um, each on VGS, VGD and VDS. A shorter thick-oxide device is
       unrated and fails.
     - ``tests/test_stress.py``: 1.66 V and 1.64 V on each thin-oxide model,
       3.31 V and 3.29 V on each thick-oxide model, a VDS case of each class,
       and thick-oxide devices of 0.45 um (both models) and 0.5 um (nMOS)
       that fail as unrated. The row ``finger_stress`` runs the checker on
       the extracted finger, and the fault ``gate_swap`` must fail that row.
   * - R4
     - With both stack gates at VDDIO 3.0 V and the pad held at 5.5 V
       (ss, 125 C), the top device sees a VDS near 4.8 V, which a check of
       VGS and VGD alone passes. A late VDD can leave the enable shifter on.
     - medium
     - VDS is part of the stress figure. The enable shifter comes up
       disabled while VDD is low, the pad's stress points include VDD at 0
       with VDDIO up, and the top device's VDS under contention is printed
       as ``contention_vds_v`` and not bound.
     - The VDS part by the VDS cases of ``tests/test_stress.py``. The shifter,
       the VDD-low point and ``contention_vds_v`` are not built yet and come
       with the pad's ``pad_dc`` bench.
   * - R5
     - A von_v taken at 1 uA of trigger current is not "off": the pad
       current there is (beta + 1)^m times larger, so a sample passes with
       twice the 10 uA leakage limit at 5.5 V.
     - medium
     - von_v is the pad voltage at which the pad current reaches the row's
       ``ion`` (1 uA at -40 and 27 C, 10 uA at 125 C), so "off" and "within
       the leakage budget" are one event.
     - The rows ``trigger_d4_off_cold``, ``trigger_d4_off_hot`` and the same
       for 6 and 8 diodes, with ``ion`` of 1 uA and 10 uA, and the tests of
       the crossing in ``tests/test_trigger.py``. The ``wellfed_off_*`` rows
       on bench ``wellfed_d6`` pass. The yields come with the Monte Carlo
       runner of release 3.
   * - R6
     - Diode strings of 80 um2 units leak far above 10 uA at 125 C and
       5.5 V, because each stage multiplies the N-well leakage by (beta + 1)
       and beta at bcs is 2.70.
     - high
     - The unit starts at the smallest pnpMPA, the plan states beta at bcs,
       every trigger bench prints the collector current, and the 8-diode hot
       row is expected to stay on the pending list until a design meets it.
     - The rows ``trigger_d4_leak_hot``, ``trigger_d6_leak_hot`` and
       ``trigger_d8_leak_hot``, with the collector current printed as
       isub_na. The 8-diode row misses with 10.98 uA (ff, 125 C) and stands
       on ``signoff/pending``.
   * - R7
     - No DC row runs fast devices at 125 C with VDDIO at 3.0 V. There a
       4-diode trigger that reads 5.55 V at ss reads about 5.43 V, and its
       hot leakage is about 4.8 times its figure at VDDIO 3.3 V.
     - medium
     - Every DC row sets ``at`` to every combination of -40, 27 and 125 C
       with VDDIO 3.0 and 3.3 V, at every process corner.
     - The locked limits file. In ``signoff run signoff/padcells.toml`` the
       finger's rows now run at all 18 combinations (``finger_stress``) and
       at the 12 cold and 6 hot ones (``finger_leak_cold``,
       ``finger_leak_hot``), and the trigger rows in the same way. The other
       cells' rows run the same way when their benches come.
   * - R8
     - The kit's bipolar mismatch file repeats the plain pnpMPA model, so
       only P1 and N1 vary and every Monte Carlo yield is 0 or 1.
     - medium
     - The runner's log says which parameters vary and that pnpMPA has no
       mismatch data, it prints the sigma of von_v, and at the typical corner
       a second session adds the kit's global statistical models.
     - Not built yet. Comes with the Monte Carlo runner of release 3.
   * - R9
     - The CI budget was stated for 8 cores, and on 2 cores the stages added
       up to more than the 60 minutes CI has.
     - high
     - The budget is planned for 2 cores with a target of 45 minutes, and
       every issue that adds a stage reports its measured time.
     - The README's budget table, measured with ``bash .ci/run`` on a clean
       clone held to two cores with ``taskset -c 0,1``.
   * - R10
     - At VDDIO 3.3 V the top stack gate and every other gate tied to VDDIO
       sit exactly at the oxide rating, the kit's own pads run to 3.6 V, and
       the rating is stated at 27 C only.
     - medium
     - VDDIO is rated 3.0 to 3.3 V. The datasheet states that a ring with
       these cells cannot use the kit's 3.6 V corner and marks 3.3 V at
       125 C as outside the specification's stated condition.
     - The row ``finger_stress`` reaches a stress_ratio of exactly 1 at
       VDDIO 3.3 V at every corner and temperature, from a gate at VDDIO
       over a source or drain at 0 V, and 0.909 to 0.939 at VDDIO 3.0 V
       (``signoff run signoff/padcells.toml``, ``spec/values.csv``). The
       datasheet is not written yet and comes with the pad.

After the first review
----------------------

The findings made after the first review are added here with the parts
that cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 29 7 29 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The tap-contact fault is invisible to lvs if the finger has its own
       guard ring, because the ring and the trigger strip share the
       substrate.
     - high
     - The finger draws no substrate tap but its trigger strip, so its four
       bodies are on trig. The pad draws the guard ring round the array.
     - The fault ``trigger_tap_contact``, which signoff's lvs catches now
       that it reads the finger (R18, ``signoff run
       signoff/padcells.toml``, faults check).
   * - R15
     - P1's series device shares no voltage without a gate bias of its own.
       With its gate at iovss a pMOS takes only a few tenths of a volt, and
       an nMOS with its gate at iovdd takes nothing.
     - medium
     - The series device is a pMOS whose gate sits at VDDIO / 2 from a
       divider of two diode-connected pMOS on iovdd, in every trigger cell.
     - The bench ``trigger_d4`` (and ``trigger_d6``, ``trigger_d8``) with
       the rows ``trigger_d4_stress``, ``trigger_d6_stress`` and
       ``trigger_d8_stress``. The alternatives were run once with
       ``python3 -m study.series_device`` and are tabled in the datasheet.
   * - R16
     - The CI budget does not close at 45 minutes. The plan assumed 10 s for
       a DRC run, while the kit's decks took 54 s on one kit pad.
     - medium
     - Slices are kept to edges that differ, the budget uses measured DRC
       times, and it has lines for the transient rows and the ring.
     - The README's budget table. signoff's three DRC decks, run alone on
       each GDS and held to two cores with ``taskset -c 0,1``, took 19.6 and
       20.9 s on the finger and 17.5 and 23.3 s on the array in two runs
       each. The slices, the pad's transient rows and the ring are not built
       yet and get their lines when they are.
   * - R17
     - The extracted array joined to the extracted 6-diode trigger with trig
       free, the pad driven 0 to 5.5 V and back through 50 Ohm with 1 ns
       edges, gate_top at VDDIO and the other gates at 0 V. With N1 at
       2/0.6 um trig rose to +0.97 V (ss, -40 C, VDDIO 3.3 V) and fell to
       -1.77 V (ss, 125 C, VDDIO 3.3 V), which forward biases the array's
       sources on the rise and N1's drain on the fall.
     - high
     - N1 is four 10/0.6 um fingers (40 um) in every trigger cell, left of
       the divider, and the cells keep their sizes. 30 um still missed at
       ss, 125 C, VDDIO 3.0 V (0.314 V). The trigger cells' turn-on and ESD
       figures moved by less than 0.01 %.
     - The bench ``trig_bounce`` and its row of the same name (at most
       0.3 V) at every corner, -40, 27 and 125 C, VDDIO 3.0 and 3.3 V: at
       most 0.234 V (ss, 125 C, VDDIO 3.0 V, rise) on 927ed25
       (``signoff sim signoff/padcells.toml trig_bounce``). The datasheet
       tables the widths compared.
   * - R18
     - The pending list held ``tool:`` rows for the finger's and the
       array's lvs, because Magic reads unsilicided N+ beside a gate as
       hvndiffres, from which its thick-oxide nFET takes no terminal. A
       ``tool:`` row can never close, so no release could be cut.
     - high
     - The finger lies under the kit's ESD recognition layer, written from
       a MASKHINTS_ESDID hint, and SalBlock borders every gate edge, so
       Magic reads each channel as the kit's ESD nFET and extracts it as
       sg13_hv_nmos. The ``tool:`` rows, ``extracted =`` and our own
       extraction and netgen match are gone.
     - signoff's lvs matches the finger (4 devices, 5 ports) and the array
       (20 devices, 6 ports), and its drc passes both (``signoff run
       signoff/padcells.toml``). The fault ``esd_marking`` drops the hint
       and must fail lvs. ``oltrig/finger_layout.py`` fails on silicided
       N+ at any gate edge and measures the drain ballast and the source
       block. The datasheet tables the cost (Cost of the ESD marking).
   * - R20
     - The pull-up is released with the pad held just below VDDIO. XPASS_P,
       with its gate on the pad, is off there, and XPASS_N leaves the gate
       at VDDIO - VTN, so the pull-up keeps sourcing current into the pad
       and takes it from a pad then pulled above VDDIO.
     - high
     - A second pass pMOS, XPASS_SENSE, takes its gate from the node sense,
       which XRESET pulls down to the gate while the pull-up is on, XSENSE
       lifts to the well while the pad is above VDDIO + \|VTP\| and
       XSENSE_DOWN returns to iovdd when the pad falls. The released gate
       then reaches VDDIO.
     - The bench ``pullup_release`` with the rows ``pullup_release_cold``,
       ``pullup_release_hot``, ``pullup_release_backflow_cold``,
       ``pullup_release_backflow_hot`` and ``pullup_release_stress``, all
       met: at most 5.0 nA into the pad 1 us after release and 88 nA into
       iovdd after the step (``signoff run signoff/padcells.toml``). The
       same bench on the previous layout (``signoff sim``) gave up to
       349 uA and 579 uA (ss, -40 C, VDDIO 3.3 V). The fault
       ``sense_reset`` takes XRESET off sense and must fail
       ``pullup_release_cold``.
   * - R21
     - A released bus at 5.5 V with the drive high stays at 5.5 V, because
       XTRACK holds the pull-up gate at the pad. With the drive low instead,
       XPASS_P's oxide sees nearly the whole pad voltage. The plan had named
       the pull-up as the path that brings the pad down.
     - medium
     - The pull-up does not bring the pad down. The pad's stack does, and
       the drive may go low only once the pad is at VDDIO. The plan and the
       datasheet say so.
     - The turnaround rows of the pad (``pad_turnaround_stress`` and its
       enable-high row), not built yet and open with the pad.
       ``contention_ratio`` of ``pullup_dc`` prints the drive-low case
       (1.667 at every corner) without binding it.
   * - R23
     - Magic extracts no junction from the floating well to the substrate,
       and the well's lag on a 1 ns falling pad edge depends on it.
     - low
     - ``pullup_dc``, ``pullup_release`` and ``wellfed_d6`` add the kit's
       ``ddnwpsub`` sized from the drawn well, read from the GDS
       (``oltrig/well.py``). A transient row of ours binds the edge.
     - ``tests/test_well.py`` checks the well read from a drawn case by
       hand. The row ``pullup_edge_stress`` (bench ``pullup_release``) is
       met at VDDIO 3.0 V (at most 0.949) and missed at VDDIO 3.3 V, where
       XWELL_PAD sees 3.32 to 3.36 V as the pad reaches 0 V. It stands on
       ``signoff/pending``.

Second review
-------------

A second review of the plan, made by reading, gave three cases. We ran the
shortest schematic simulation that shows each one with
``study/review_cases/run.sh`` (ngspice on the kit's models, one thread). All
three hold for the plan. Each is now a row of our own in
``signoff/padcells.toml``, and the part that must meet it is named on the
pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Run and result
     - Fix and row
   * - S1
     - The driver is enabled low while a released 5 V bus with 50 pF still
       holds the pad high. The top stack device then carries the pad's
       charge with most of the pad voltage across it, and the plan's
       operating-point stress check never sees it.
     - ``turnaround.sp``: the schematic finger with one driven finger and
       50 pF from 5.5 V. The top device's VDS peaks at 4.68 to 4.84 V and
       stays above 3.3 V for 5.2 to 8.2 ns (tt, ss and ff at 27 C, VDDIO 3.0
       and 3.3 V).
     - The pad must hold the top device within its rating during the
       turnaround, for example with a third stacked device or by first
       discharging the pad to VDDIO. Row ``pad_turnaround_stress``, a
       transient stress figure. Open with the pad.
   * - S2
     - P1 of the trigger circuit takes the pad voltage less the string drop
       from drain to source, and no trigger cell has a stress row.
     - ``trigger_p1.sp``: 4 diodes of the smallest pnpMPA unit, P1 of
       10/0.5 um, pad at 5.5 V and trig at 0 V. P1's VDS is 3.19 to 3.52 V,
       above 3.3 V at VDDIO 3.3 V at every corner and at ss with VDDIO 3.0 V
       at 125 C.
     - A series pMOS between P1 and trig with its gate at VDDIO / 2 (R15).
       Bench ``trigger_d4`` and the others, rows ``trigger_d4_stress``,
       ``trigger_d6_stress`` and ``trigger_d8_stress``, which pass. The
       bench prints P1's and the series device's largest voltage at 5.5 V as
       p1_tol_v and series_tol_v. ``wellfed_stress`` on bench
       ``wellfed_d6`` passes.
   * - S3
     - VDD collapses while c2p_en is high and VDDIO stays up. Both inputs of
       a cross-coupled level shifter go low and the latch keeps the enabled
       state, so a pad driven to 5 V from outside meets an active pull-down.
     - ``enable_shifter.sp``: an ordinary shifter at tt. Its output stays at
       3.30 V, that is enabled, 790 ns after VDD reached 0 V.
     - A VDDIO-powered override that turns the driver off whenever VDD is
       low, from any earlier state, tested by a transient that drops VDD with
       c2p_en high. Rows ``pad_collapse_cold`` and ``pad_collapse_hot``.
       Open with the pad.

Pad circuit review
------------------

The pad's circuit was chosen by the schematic study of ``doc/pad_circuit.md``
(``make pad-study``) before its layout. The plan's findings R12 to R14 bind
it, and one reviewer, given only the pad's requirements and the design note,
worked cases P1 to P5 at the worst corners by transient runs. Each row gives
the failing case, its severity, the fix or the reason for none, and the run
that covers it. The study's runs are named by their bench and corner, for
example ``turnaround_low ss_-40_3.0``, in ``build/study/pad_circuit``.

.. list-table::
   :header-rows: 1
   :widths: 5 29 7 29 30

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R12
     - The driver enabled low onto a released 5.5 V bus with 50 pF. With
       the top gate at VDDIO the top device carries more than leakage only
       with more than 3.3 V from drain to source at VDDIO 3.0 V.
     - high
     - A bus seen above VDDIO sets the hold latch. The driver then pumps the
       top gate up by about a quarter of VDDIO, and after 60 ns sinks a
       mirrored current of about 100 uA until the pad is below 2.5 V. Only
       then does the stack turn fully on.
     - ``turnaround_low`` at every corner. The same bench with the pump
       capacitor on iovss (``turnaround_unpumped``) misses at every corner
       it was run at.
   * - R13
     - A 1 ns receive edge from a long low to 5.5 V leaves the top device
       above 3.3 V from drain to source at VDDIO 3.0 V.
     - high
     - The top-gate bias lets the top devices' channel charge lift the top
       gate on a rising pad, held to about VDDIO + |VTP| by a clamp diode
       and 1 pF of MIM, and brings it back to VDDIO through a 10 MOhm bleed.
     - ``receive_edge``, runs ``rise`` and ``from_vddio``, at every corner.
       Row ``pad_edge_stress``, open with the pad.
   * - R14
     - The driver enabled high onto the same bus pulls the pull-up gate to
       0 V with the pad at 5.5 V.
     - high
     - With hold set, a driver enabled high takes the same careful sequence
       as one enabled low and turns the pull-up on only once the pad is
       below 2.5 V.
     - ``turnaround_high`` at every corner. Row
       ``pad_turnaround_high_stress``, open with the pad.
   * - P1
     - The driver is disabled again 200 ns into a turnaround from a released
       5.5 V bus (ss, -40 C, VDDIO 3.0 V), or VDD falls during it. boost
       fell with the enable and pulled the top gate from 3.69 to 2.68 V
       with the pad still high, where XFLOOR does not act, and the top
       device saw 3.67 V from drain to source, still 3.49 V at 15 us.
     - high
     - boost, once raised, stays up until hold clears (XBOOST_KEEP,
       XBOOST_ON).
     - ``turnaround_disabled`` at the review's corners.
   * - P2
     - After a turnaround enabled high the pull-up brings the pad back to
       VDDIO, which turns XFLOOR off while boost's fall has left the top gate
       at 2.3 to 2.4 V. A 5.5 V edge 500 ns after the driver's release then
       gave the top device 3.92 V from drain to source (ss, -40 C, VDDIO
       3.0 V).
     - high
     - For 200 ns after boost falls the predriver's restore turns on
       XRESTORE, which takes the top gate back to VDDIO. The remaining edge
       from VDDIO to 5.5 V lifts the top gate less than an edge from 0 V,
       and at ss, -40 C, VDDIO 3.0 V it still reaches the rating or passes
       it by about 1 %. That case stays open with the receive edge row.
     - ``turnaround_high_then_edge`` at the review's corners, and
       ``receive_edge``, run ``from_vddio``, at every corner.
   * - P3
     - A 5 V open-drain bus with 10 kOhm (tt, 27 C, VDDIO 3.3 V): the driver
       enabled low sinks only the limited 100 uA, so the pad settles at
       4.05 V, hold never clears and the pad is never driven low.
     - medium
     - Not fixed in the schematic. The note states the bus pull-up's largest
       current as an operating condition. A limit that rises as the pad
       falls, with the top gate held near pad - 1.5 V, would lift it, and
       is left to the layout issue.
     - ``open_drain`` at tt, 27 C, VDDIO 3.3 V, which still shows the pad
       held high.
   * - P4
     - VDD falling over 50 us with the driver enabled low (ff, 125 C,
       VDDIO 3.3 V): vdd_low crossed mid-rail slowly, the enable switched
       off, on and off again within 5 ns, and predriver nodes were taken
       0.39 V below iovss (3.38 V across a device at ss, -40 C, VDDIO
       3.0 V).
     - medium
     - A weak pMOS (XHYST) adds to the detector's load once vdd_low has
       risen, which gives the detector hysteresis.
     - ``slow_collapse`` at the review's corners.
   * - P5
     - The 1 ns fall from 5.5 V after 1 us high (ss, -40 C, VDDIO 3.0 V):
       the pull-up's floating well lags at 3.33 V while the pad is at 0 V,
       so XWELL_SUPPLY's gate to drain and XWELL_PAD's drain to source reach
       3.33 V.
     - low
     - Not fixed here: the pull-up is drawn and signed off. The reviewer's
       check widened XWELL_SUPPLY to 8/0.5 um, which held the well to
       3.09 V. The row pullup_edge_stress, open at VDDIO 3.3 V, and the
       pad's receive edge row keep it open until the pull-up is redrawn.
     - ``receive_edge``, run ``fall``, at every corner. trig's bounce (R17)
       was the larger miss there until N1 grew. A rerun of the receive edge
       on 927ed25 gives XWELL_SUPPLY up to 1.032 at VDDIO 3.0 V and 1.095
       at 3.3 V (ss, 125 C).
   * - P6
     - After a power-up to VDD 1.08 V at VDDIO 3.3 V (ss at 27 C and 125 C,
       tt and ff at 125 C) vdd_low stays asserted, so the pad does not drive.
     - high
     - Open with the pad.
     - No study case: each starts with vdd_low released.
