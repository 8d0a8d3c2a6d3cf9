Design review
=============

The plan was reviewed before any design work, by reading only, against the specification and the locked limits. Each finding below was fixed in the plan. The last column names the bench or test that now shows the case, all in ``signoff/hopbridge.toml`` unless a test file is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The sense time constant ignored the rhigh temperature coefficient, so at fast_hot the trip error reached 8.5 mA and a model with the sheet value missed the ripple by 26 %.
     - high
     - Every tau-dependent figure redone, in-loop delay held to 15 ns at fast_hot, model takes R and C from an ``hb_sense`` run at the corner's temperature.
     - ``bridge`` at fast_hot (``trip_error_ma``), ``sense`` (``tau_us`` at all five corners)
   * - DR-2
     - The comparator was budgeted on a 10 mV step but sees a 0.094 mV/ns ramp at slow_cold, which gave 39 ns from sense to switch.
     - high
     - Comparator budgeted on the ramp, about 5 ns on the step, systematic offset held to 0.2 mV.
     - ``comp`` (``delay_ramp_slow_ns``, ``delay_ramp_fast_ns`` beside ``delay_ns``), ``bridge`` at slow_cold and slow_hot (``sense_to_switch_ns``)
   * - DR-3
     - A 500 kOhm, 20 pF sense network alone gave 10.8 uVrms in the audio band.
     - high
     - 100 kOhm and 100 pF, the same tau.
     - ``noise`` with each contribution and the comparator's own share
   * - DR-4
     - With VDDH up and VDDL absent every cross-coupled shifter settles by mismatch, so a high side could stay on.
     - high
     - ``hb_supply_monitor`` forces every shifter off and holds the sequencer in reset until VDDL has been good for 1 us.
     - ``supplies`` (VDDH first, VDDL first, VDDL dropped), ``monitor``, ``shifter``
   * - DR-5
     - Power-down release turned the low side on 5 us before the drivers were due, which popped the output by about 1 V.
     - high
     - ``pd_n`` released with ``drv_en`` by the sequencer, both switches held off while EN is low or PD_H high, latch starts reset.
     - ``bridge`` (``pop_coil_ma``, ``pop_out_mv``), ``driver`` (``gp_off_v``, ``gn_off_v``)
   * - DR-6
     - Body-diode conduction in each dead time drove the switch node to about 4.45 V across the off low side at fast_cold.
     - high
     - Damped decoupling beside the switches, non-overlap that turns the incoming switch on once the switch node reaches its rail.
     - ``bridge`` at fast_cold and fast_hot (``stress_ls_vds_v``, ``stress_hs_vds_v``, ``stress_hs_vgd_v``, ``stress_ls_vgd_v``)
   * - DR-7
     - The whole-circuit transients did not fit a 30-minute CI.
     - high
     - Sequencer as RTL under co-simulation with real buffer cells, clock gated once awake, damped decoupling, half a tone period, faults on block benches.
     - Every bench prints ``rusage`` CPU time and accepted points, see the design notes for the timing of the bridge run
   * - DR-8
     - The old 4 MOhm hold divider was weaker than the switches' leakage, so the output moved by 0.6 V in power-down.
     - medium
     - Two 1 MOhm legs and a hold error of at most 50 mV.
     - ``powerdown`` (``hold_error_mv``), ``switch`` (``leak_hs_na``, ``leak_ls_na``, ``leak_imbalance_na``)
   * - DR-9
     - The sense network tapped the on-chip switch node, so the bondwire sat inside the sense loop.
     - medium
     - Kelvin pad SWK at the coil's switch end.
     - ``sense`` (``gain_1k_mv_per_ma``, ``gain_1m4_mv_per_ma``)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - 1
     - A monitor that trips near 0.8 V releases the sequencer while the shifters cannot yet flip, so on a slow VDDL ramp the enables can reach the VDDH side out of order.
     - high
     - Fixed. The monitor trips on a weakened replica of the shifter's pull-down, so it releases the sequencer only above the VDDL at which every shifter flips.
     - ``supply_vddh_first``, ``supply_vddl_first`` and ``supply_vddl_drop`` (``order_faults``, ``overlap_ns``) at typical and slow_cold, ``monitor`` (trip margin against the shifter)
   * - 2
     - Switch leakage imbalance at fast_hot can pull the held output away from VDDH/2, and a transient from the pre-charged output cannot show it.
     - high
     - Fixed. A gate-grounded hv NMOS on SW balances the high side's leakage.
     - ``hold`` (``hold_error_mv`` from the operating point with PD high, at every corner), ``switch`` (leakage of each side)
   * - 3
     - The bridge rows were never to be run with the extracted comparator.
     - high
     - Fixed. The comparator is drawn, and every bench that instantiates it simulates its extracted netlist, both bridge instances included.
     - ``bridge`` and ``tone`` with the extracted comparator at their corners, ``signoff/hb_comparator.toml`` (DRC, LVS, extraction, drawn delay)
   * - 4
     - The power-down current left out the sequencer, whose clock kept running in power-down.
     - medium
     - Fixed. The pad clock is stopped at its first gate (a kit AND cell at transistor level) while PD is high and once awake. The power-down bench simulates the sequencer as its synthesised kit cells at transistor level, with the pad clock running, so its flip-flops and clock-gate latch draw their leakage. The clock-tree and hold buffers that the flow adds later are not in that netlist.
     - ``powerdown`` (``ipd_ua``, ``ipd_vddl_ua``)

Review of the first circuit
---------------------------

The first circuit was read as a review reads it, from its netlists and the waveforms of the bridge bench at all five corners, and the changes it proposed were reviewed once more by readers who had no part in them. DR-19 came from a whole-bridge run with the band off centre. Every run named below is in ``signoff/hopbridge.toml`` unless another configuration is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-10
     - The switch node passes each rail by 0.7 to 1.0 V on every soft edge, up to 4.36 V across the off switch at fast_cold, and no row held it.
     - high
     - Rows of the project's own on the largest drain-source voltage of each switch over the whole run, at most 4.8 V, 10 % under the 5.3 V minimum drain breakdown in the kit's process specification (HV-NMOS and HV-PMOS sections). The README states that every hv gate runs beyond the kit's 3.3 V gate maximum at VDDH = 3.6 V.
     - ``bridge`` at every corner (``stress_ls_vds_v``, ``stress_hs_vds_v``)
   * - DR-11
     - The bridge bench ramped both supplies with the output pre-charged, so 0.27 to 0.38 A flowed through the body diodes and the output sat 0.16 to 0.32 V low at PD release.
     - high
     - The bench starts with VDDH up, PD high and the output held by the divider from the operating point, and VDDL ramps.
     - ``bridge`` at every corner (``out_offset_mv`` within 50 mV, a row of the project's own)
   * - DR-12
     - A turn-on timed from the switch node would have to act 0.45 to 1.25 ns after the outgoing gate, inside the 2 ns dead-time floor, and a gate that senses the node sees its whole excursion.
     - high
     - No switch-node trigger and no gate on SW. The gate-voltage interlock stays and the stress rows of DR-10 hold the drains.
     - ``bridge`` at slow_cold and fast_cold (``sw_arrival_max_ns`` and ``sw_peak_max_ns`` beside ``dead_time_min_ns``)
   * - DR-13
     - Hard edges, where the band does not cross zero, are never simulated beyond typical.
     - medium
     - The model bench's transistor loop runs a band from 10 to 70 mA, with the hard edge at the valley, at every corner, and the model is held to it. The model then predicts the trip error over the idle band and bands wholly above and below zero. On hard edges it reads 7.74 mA at fast_hot, under the 8 mA that a row of the project's own holds there.
     - ``model`` at every corner (``model_trip_error``, ``model_hard_edge_trip_error`` at fast_hot)
   * - DR-14
     - The tone run alone set the length of CI.
     - medium
     - The tone run covers a quarter period from a zero crossing to the crest, the Kelvin pads are damped so each switch edge costs about a third fewer points, and the switch instances are merged. The tone run fell from 107,333 to 48,413 points, and the whole CI took 31 minutes 50 seconds with other simulations beside it and 28 minutes 59 seconds in a second clean-clone run. With the model bench, its fault, the flow and the gate-level power-down run added, a clean-clone run of 1db9c3f took 68 minutes 13 seconds, which is listed in ``signoff/pending`` (see the design notes).
     - Every bench prints ``rusage`` CPU time and accepted points
   * - DR-15
     - A 10 % ripple comparison cannot tell a right model from a wrong one.
     - medium
     - The model is also held to each trip's mean excess beyond its threshold, hard and soft edges apart, within 30 % of the transistor loop. Over the five corners it lands within 0.9 to 27.5 %. With its delays zeroed or doubled it misses by 60 % or more at every corner.
     - ``model`` at every corner (``model_excess_hard``, ``model_excess_soft``), ``tests/test_model.py`` (delays zeroed and doubled at fast_hot and slow_cold)
   * - DR-16
     - The stability bench held the load drains at AC ground, which took the loads' output resistance out of the loop.
     - medium
     - The loop is broken by a 0 V probe in each drain-to-load branch, with common-mode voltage and current injections combined by Middlebrook's double injection. The bench stays on the schematic core, because the flat extracted netlist cannot be opened, and it steps the drawn comparator's input common mode beside the core's.
     - ``stability`` at every corner (``loop_gain_db``, ``crossover_mhz``, ``phase_margin_deg``, ``drawn_step_peak_mv``, ``drawn_step_settle_ns``)
   * - DR-17
     - At 1.98 mV of offset sigma a 3 sigma part trips 10.5 mA off at fast_hot.
     - medium
     - The input pair keeps its 192 um2 of gate at L = 0.8 um instead of 0.4 um, because the kit's length mismatch dominated. The sigma is 0.841 mV over 30 samples.
     - ``offset`` (30 samples), and the model's ``trip_error_3sigma_ma`` at every corner. It reads 10.26 mA at fast_hot and 8.04 mA at fast_cold, so it is listed in ``signoff/pending``
   * - DR-18
     - A bridge run with the band off centre stopped with "timestep too small" at the pad clock gate.
     - medium
     - The stop was not reproduced at any threshold setting tried, and the node that ngspice named is only the netlist's first node. The one failure of this kind reproduced at a bench's own settings, the power-down run at fast_hot, came from the output capacitors' companion conductance on the node where the threshold sources attach. The board's capacitors now have their ESR (see the design notes).
     - ``make offcentre`` at typical and fast_hot, outside CI (both complete), ``powerdown`` at fast_hot
   * - DR-19
     - After a hard edge the FB pad rings by about 140 mV for 2 ns, and the measure took that crossing for the trip (223.5 ns).
     - medium
     - The measure takes the last crossing after the shortest blanking window and at least 2 ns before the switch edge, and a test rings FB after every edge. Re-measured on the off-centre runs after the dead-time trim (schematic comparator), sense to switch reads 9.8 ns at typical and 9.4 ns at fast_hot, and the valley trips on the hard edge are 4.36 mA off at typical and 7.38 mA off at fast_hot, against 7.78 mA before the trim. With the extracted comparator, ``make offcentre CORNER=typical`` reads 12.1 ns and 4.97 mA on the hard edge. The idle-current and idle-frequency rows do not apply to that run, because the coil then carries a mean 40 mA into the load.
     - ``tests/test_bridge.py`` (pad ringing after the opposite edge), ``make offcentre``

Review of the built macro
-------------------------

Once every row was met, the finished macro was read again for tape-out, and the changes to the plan that followed were reviewed in turn. The table lists the design review's findings DR-20 to DR-31. Each stays open until the run in its last column shows the fix, and no requirement was eased for any of them. A bench that does not exist yet is named by what it must hold.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-20
     - The switches, the driver tapers and most VDDH logic are hv devices at minimum length with up to 3.6 V on the gate. The kit rates the hv gate at 3.3 V only from L = 0.6 um (NMOS) and 0.5 um (PMOS).
     - high
     - Every hv device whose gate can see VDDH moves to its rated length. The switches widen to keep 2 Ohm at slow_hot, and the tapers and interlock are trimmed again.
     - ``tests/test_rated_lengths.py`` (every sg13_hv instance under spice/, none named as an exception), then every bench at every corner
     - closed: the test passes, and every locked row holds at every corner in ``.ci/run`` on a clean clone of 49a19b8
   * - DR-21
     - In a slow_cold bridge run with the band stepped to +30 to +90 mA, the switching stopped once the output passed about VDDH/2 + 0.7 V, beyond the comparators' input range. The high side stayed on and the coil current reached 167 mA.
     - high
     - The comp bench prints the input range at every corner. A maximum on-time in ``hb_driver`` forces the latch over, so the loop walks back into range. The model clips at the range and the datasheet gives the largest output level.
     - ``comp`` at every corner (``cm_range_high_v``, ``cm_range_low_v``), ``overload`` at slow_cold, typical and fast_cold (``longest_high_us``, ``longest_low_us``, ``regained``), and the model's own range and timers (``largest_output_vrms``)
     - closed: the overload rows hold at all three corners in ``.ci/run`` on a clean clone of 49a19b8, while the slow_cold overload run without the timers (5bc32e0) held the high side on for the last 9.4 us
   * - DR-22
     - With CLK stopped after wake-up, a VDDL dip left every enable low after VDDL returned. ``supply_vddl_drop`` never brings VDDL back, and the supply benches ramp VDDH from 0 V with the output already at VDDH/2.
     - high
     - A READY output, and CLK required while PD is low and READY is low. The drop bench brings VDDL back with the clock following READY and counts the second wake-up. The supply benches start from states a system can have.
     - ``supply_vddl_drop`` at typical and slow_cold, second wake-up within 10 us of VDDL's return (``woke``, ``rewake_us``)
     - closed: re-wake 7.20 us at typical and 7.60 us at slow_cold after VDDL returns, 7.32 and 7.65 us after VDDH returns, every supply row met in ``.ci/run`` on a clean clone of 49a19b8
   * - DR-23
     - In power-down ``hb_bias`` shorts IREF to AGND, so the reference's 10 uA is still drawn but not counted (7.60 uA at fast_hot, 17.6 uA with IREF).
     - medium
     - The IREF path opens in power-down, and ``ipd_ua`` counts what IREF still sinks.
     - ``powerdown`` at fast_hot, with the reference supply's current in ``ipd_ua``
     - closed: 6.85 uA at fast_hot, 0.0001 uA of it from the reference, in ``.ci/run`` on a clean clone of 49a19b8
   * - DR-24
     - Slow devices with fast passives at 125 C and 3.6 V give 8.16 mA of hard-edge trip error in the model at nominal offset, and 10.68 mA at 3 sigma. fast_hot gives 10.26 mA at 3 sigma.
     - medium
     - Delay, dead time and offset of the hard edge are cut until it holds 8 mA at 3 sigma at every locked corner and at the crossed corners of slow devices with fast passives. The model bench runs at those crossed corners outside CI.
     - ``model`` at every corner and at the two crossed corners (``trip_error_hard_ma``, ``trip_error_3sigma_ma``)
     - open
   * - DR-25
     - The model bench compares ripple on the 10 to 70 mA band only, takes the offset sigma from a constant typed in from an earlier run, and its loop deck keeps its own copy of ``hb_top``'s instances.
     - medium
     - Ripple is compared on the idle band too, the sigma is drawn in the bench's own run, and ``hb_top`` and the loop deck instantiate one analog core.
     - ``model`` at every corner (``ripple_error_idle_pct``, ``offset_sigma_mv``)
     - closed: met at every corner in ``.ci/run`` on a clean clone of 1843619
   * - DR-26
     - Overlap counts the time with both gates beyond 0.5 V, where an hv NMOS at ff and 125 C already conducts.
     - low
     - Overlap is judged on the two switches' drain currents.
     - ``bridge`` at every corner and the supply runs, ``overlap_ns`` on the switches' channel currents, ``overlap_gates_ns`` beside it
     - closed: 0 ns at every corner of the bridge in ``.ci/run`` on a clean clone of 49a19b8
   * - DR-27
     - Once IREF opens in power-down, the board's ideal 10 uA source has no DC path. The pin sits near 10 MV at the hold bench's operating point and charges to about 130 V in the bridge bench, and the ideal source is counted whatever the macro does.
     - high
     - The board's IREF becomes a kit hv PMOS mirror with a compliance limit, on a supply of its own at VDDH's level whose current ``ipd_ua`` counts. The datasheet gives the pin's open-circuit voltage and the pass device is rated for it.
     - ``hold`` and ``powerdown`` at every corner they run (``iref_open_v``, ``iref_open_na``, ``ipd_iref_ua``), ``bias`` (``iref_off_v``)
     - closed: the open pin settles at the reference's supply, 3.0 to 3.6 V, and takes 0.03 to 0.11 nA (``hold`` at every corner, 912f43f)
   * - DR-28
     - With VDDL up and CLK running, the sequencer wakes while VDDH is still low. A 100 us VDDH ramp then brings bias, comparators and drivers on together near 1 V, and READY stays high.
     - high
     - The monitor also detects VDDH good (about 2.7 V) and holds the reset until both supplies are good. ``supply_vddl_first`` ramps VDDH over 20 us or more, and a VDDH dropout case runs with the clock following READY.
     - ``supply_vddl_first`` with VDDH ramped over 20 us and ``supply_vddh_drop`` at typical and slow_cold, ``monitor`` at every corner (VDDH trips)
     - closed: every supply row met in ``.ci/run`` on a clean clone of 49a19b8; the re-wake at slow_hot is not run and stands in signoff/pending
   * - DR-29
     - A 1 us maximum on-time would cut high-side intervals that the comparator still controls from VDDH/2 + 0.48 V at slow_cold. Each forced 1 us low-side interval moves the coil current by about -0.21 A, which no stress row holds.
     - medium
     - The bound is sized per side from the range edge at the slowest corner (about 1.5 us on the high side), a case at the range edge fails if the timer fires, and the bound is set by current instead if the stress rows break.
     - ``overload`` at slow_cold, typical and fast_cold with both stress rows and the inside case (``inside_uncontrolled``)
     - closed: the timers end intervals after 1.81 to 2.02 us (high) and 2.81 to 3.15 us (low), the inside case and both stress rows hold in ``.ci/run`` on a clean clone of 49a19b8 (high side 4.76 V at fast_cold)
   * - DR-30
     - At fast_hot the hard-edge excess is about 7.4 mV and 3 sigma of offset adds 2.5 mV, about 2.1 mV too much. The interlock, the offset or the comparator alone cannot take that out, and a sense time constant trimmed at 25 C still leaves 8.45 mA at 3 sigma in the model.
     - medium
     - The sense time constant is trimmed toward 10 us for each process corner first, then a lead in the sense network is added with the trip read on the capacitor's own voltage, and delays and offset come last.
     - ``model`` at every corner and at the crossed corners, with each process corner's trim code
     - open
   * - DR-31
     - At about 27 ms a point the locked rows alone cost about 10,900 CPU-s against the 10,000 CPU-s budget, before the supply-order benches and every added run, and the typical bridge run already exceeds the 25 CPU-minutes allowed a bench on a busy machine.
     - high
     - The drawn comparator is simulated with its parallel fingers merged, which takes a bridge point from 28.5 to 15.9 ms. The block decks step by truncation error, the power-down run starts from its operating point, and the whole-bridge runs keep only the cycles and time that their rows need. The points of each edge could not be halved (design notes, "Steps at each edge"). Every new run is costed before it is added, and runs that no row needs become recorded make targets.
     - ``cpu_s`` and ``points`` of every bench, with their sum and the longest bench in the design notes, before and after
     - open again: about 9,680 CPU-s with the faults in ``.ci/run`` on a clean clone of 1843619, but about 11,760 CPU-s, longest run 918 CPU-s, in ``.ci/run`` on a clean clone of 49a19b8 once the tape-out repairs went in (``signoff/pending``, sign_off_budget)
