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
     - Not built yet. It is listed in ``signoff/pending`` until the comparator is drawn.
     - ``bridge`` with the extracted comparator, to come
   * - 4
     - The power-down current left out the sequencer, whose clock kept running in power-down.
     - medium
     - Still open and listed. The pad clock is now stopped at its first gate (a kit AND cell at transistor level) while PD is high and once awake, but the sequencer's own flip-flops are RTL under co-simulation and draw no current in the benches.
     - ``powerdown`` (``ipd_ua``, ``ipd_vddl_ua``), the routed sequencer's current to come
