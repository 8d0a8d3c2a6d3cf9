Design notes
============

Each note gives a failure met during design, its cause and its fix. Figures name the run that made them.

Switch array
------------

Leakage imbalance in power-down
   The off PMOS leaks about 1.7 times more per width than the off NMOS at fast_hot, and the high side is three times wider than the low side, so the held switch node drifted by about 400 nA toward VDDH. A first balance device of 3000 um still left 203 nA and a 57 mV hold error. The fix is 6160 um of gate-grounded hv NMOS from SW to PGND, which brings the imbalance to -1 nA and the hold error to -0.3 mV (``signoff sim signoff/hopbridge.toml switch --corner fast_hot``). A longer high side was tried instead: L = 0.5 um cut the leakage per ohm by only 25 % and raised the gate area by half, so it was dropped.

Leakage balance at rated length
   At 0.6 um an hv NMOS leaks about a quarter as much per micron at fast_hot as at 0.45 um, so the old balance width left the switch bench's hold point 70 mV high there. The balance is now 4 x 5240 um, which brings it to -0.06 mV, at the cost of about 7.4 pF on the switch node in place of 2.2 pF. The hold error at slow_hot fell from 16.3 to 11.6 mV (``signoff sim signoff/hopbridge.toml hold`` at every corner, ec66215 on the power-stage branch).

Sense network
-------------

Sense resistor short
   The first rhigh length of 67.2 um gave 99.5 kOhm (tau 9.95 us at 27 C), because the resistor's heads and width offset add to its drawn length. The length is now 67.56 um, which gives tau = 10.00 us at 27 C and 10.05 us at the typical corner's 25 C (``signoff sim signoff/hopbridge.toml sense --corner typical``).

Gate driver
-----------

Gate edges at rated length
   With every driver stage scaled for its rated length and the larger switch gates, the gate edges were 30 to 65 % slower than at minimum length, and doubling the final stages again gained under 5 %. At a fixed fanout each stage's delay grows with the square of its length, so the inner stages' slow edges set the output edge. Tapers of about 6 and 8 leave the edges 10 to 45 % slower (0.27 to 0.37 ns at typical, against 0.21 to 0.28 ns), the set-to-gate delay went from 4.26 to 5.14 ns at typical, and the idle current from 1.364 to 1.486 mA (driver and bridge benches, 356619d and ec66215 on the power-stage branch). Two more stages a side would win the speed back.

Planted fault after the retrim
   The slow low-side sensing inverter was retrimmed from 3.3 to 1.7 um for the same dead time. Drawing it twice as long then added only 1.4 ns, and the model's hard-edge trip error at fast_hot moved from 7.706 to 7.859 mA, under the 8 mA that the fault must break. The patch now draws it at three times its length (8.49 mA at 1d0c301 on the power-stage branch).

Floating blanking mirror in power-down
   The first power-down run drew 41 uA from VDDH at the typical corner, where the operating point gave 2.3 uA. Once hb_bias is cut, the driver's blanking mirror gates float and leak off over many microseconds, and the mirrors conduct meanwhile (36 uA averaged from 3 to 5 us). The driver now parks IBIAS at VDDH and its NMOS mirror gate at AGND while it is off, which brought the bench to 5.4 uA at typical and 6.3 uA at fast_hot (``signoff sim signoff/hopbridge.toml powerdown --corner fast_hot``, averaged from 6 to 8 us).

Blanking figure after the bias parking
   Once the blanking bias was parked while the driver is off, the delay node starts discharged, so the blanking output falls once when the driver is enabled. The driver bench took that fall as the end of the mask after the first falling edge of Q and printed -257 ns. The bench now looks for the mask's fall after Q has fallen, which gives 34.4 ns at typical (``signoff sim signoff/hopbridge.toml driver --corner typical``). The driver also masks the set input for about 40 ns after it is enabled, which is harmless because the latch starts reset.

Maximum on-time
   The overload bench, run on the driver before its timers (``signoff sim signoff/hopbridge.toml overload --corner slow_cold`` on the rated-length comparator at 5bc32e0), lost control as the design review's whole-bridge run had: the output crossed the comparators' upper range edge at 0.785 V above VDDH/2, the high side stayed on for the last 9.4 us of the run, and no comparator ended an interval after the band stepped back. Each side of the driver now has a timer, a 1 uA mirror of the blanking bias into a MIM of 32 um (high side) or 40 um (low side) square, read by a long-channel inverter. It forces a reset after 1.81 to 2.02 us of high side and a set after 2.81 to 3.15 us of low side over the five corners, against 1.39 and 2.33 us for the longest intervals that the comparators still end on a 60 mV band at slow_cold. With the timers the same run kept switching, one interval of 1.95 us ended on the high side's timer, and the last four trips after the return lay within 2.2 mA of their thresholds. A prototype of the timer in its own deck moved by only 10 % over the corners, because the inverter's trip and the MIM's charge both scale with VDDH and IREF does not.

Soft-edge excess read at the gate
   With the rated-length driver the model's soft-edge excess lay 53.6 % above the transistor loop's at slow_cold, against the 30 % row, and 13 to 24 % at the other corners (``signoff run --only spec -j 5`` on the integration branch at 3b431a2). At 0c67256, before the driver's resize, slow_cold was at 26.8 %. The loop read a soft edge's reversal at the outgoing gate's 50 % point. In the slow_cold loop the delay from the programmed threshold's crossing to that point grew from 7.84 to 8.67 ns, yet the sense there fell from 0.529 to 0.488 mV above the threshold on the same 0.08 mV/ns ramp, because the slower gate reaches its 50 % point before the switch turns off and the sense keeps climbing until the node swings. The model takes the reversal at the middle of the node's swing, and there the loop's sense agrees with it within 2.1 to 15.7 % at every corner (0.734 mV against 0.718 mV at slow_cold), from the same run's recorded loops. The soft edge is therefore read at the switch node's mid-rail crossing. Hard edges keep the incoming gate's turn-on, 5 to 9 % from the model. The pad ring that the trip-error prediction adds on a soft edge is measured from the same point, so it fell from 0.58 to 0.31 mV at slow_cold.

Overload run's inside case
   The first inside case took every interval that ended more than 50 mV inside the range edge. At slow_cold the band's step from the idle band to +30 to +90 mA fell inside a high-side interval, which then had to ramp 120 mV and outlasted the timer at the output's 0.57 V. That interval holds two bands' ramps, so the inside case now leaves out any interval across a step. A threshold step inside an interval can stretch it past the timer in use too, and the datasheet says so.

Comparator
----------

Flicker noise of the first cut
   The first comparator gave 15.8 uVrms at typical and 30.1 uVrms at fast_hot in the audio band, 14.9 uVrms of it from its own flicker noise. The input pair went from 144 um by 0.6 um (86 um2) to 480 um by 0.4 um (192 um2) and the averaging loads from 6 um by 3 um to 27 um by 9 um, which brought the noise bench to 7.43 uVrms at typical (``signoff sim signoff/hopbridge.toml noise --corner typical``).

Offset from length mismatch
   With the pair at L = 0.4 um the offset sigma was 1.98 mV over 30 samples. Turning on mismatch one device group at a time (20 samples each, typical) gave 1.67 mV from the pair, 0.25 mV from the second-stage mirrors, 0.15 mV from the second pair and 0.10 mV from the loads. Most of the pair's share comes from the kit's length mismatch, not its threshold mismatch, because a 3 nm change of one L moved the offset by 1.31 mV at L = 0.4 um and by 0.41 mV at L = 0.8 um. A larger gate area did not help, because Cgs lets the tail drag the threshold pin through its 10 kOhm source: 480 um by 0.6 um gave 1.63 mV of kickback and a 14.0 ns slow-ramp delay at typical. The pair is now 240 um by 0.8 um at the same 192 um2, with dummies of 120 um by 0.8 um, which gives an offset sigma of 0.863 mV (``signoff sim signoff/hopbridge.toml offset --corner typical --samples 30``). Five other sizes were tried and rejected for their ramp delay or kickback: 480u/0.5u, 360u/0.6u, 240u/1.0u, 288u/0.8u and 336u/0.7u.

Stability bench without the loads
   The first stability bench held the load drains at AC ground, so it read 93 dB of loop gain that the loop does not have. The loop is now broken by a 0 V probe in each drain-to-load branch, with a common-mode voltage injection and a common-mode current injection combined by Middlebrook's formula. It reads 54.6 to 57.5 dB of loop gain and 54.8 to 59.9 deg of phase margin over the five corners (``signoff sim signoff/hopbridge.toml stability``, each corner). The formula and its signs were first checked on a single-pole amplifier with a known loop gain, which matched in magnitude and phase.

Stability bench needs the core by name
   signoff brings in a cell's netlist only where the deck instantiates that cell by name, and the core subcircuit is defined inside the comparator's file. The bench therefore keeps a closed comparator beside the opened core, which also checks that the break keeps the operating point.

Noise margin at slow devices against fast passives
   At slow_hot the noise bench read 9.75 uVrms, and at the crossed corner of slow devices at 125 C against fast passives it read 10.07 uVrms, a miss (``signoff sim signoff/crossed.toml noise --corner slow_devices_fast_passives``). Fast passives lower the rppd averaging resistors and so the first stage's gain, which lets the flicker noise of the second-stage PMOS mirrors through. The mirrors now have twice the gate area at the same W/L (4.2 um by 1 um) and the averaging resistors are 42 um long (10.8 kOhm), which gives 9.32 uVrms at slow_hot and 9.43 uVrms at the crossed corner on the extracted comparator. The ramp delays grew by at most 0.51 ns. Four times the mirror area alone, or rppd of 54 um, cost up to 1.2 ns of ramp delay, and a 80 uA second-stage tail gave no noise gain and slowed the slow ramp at fast_hot by 6.7 ns, so these were rejected.

Comparator layout
-----------------

The comparator is drawn by ``layout/hb_comparator.py`` and signed off on its own by ``signoff/hb_comparator.toml``. Its plot, ``doc/hb_comparator_layout.png``, is made from the GDS by ``make layout-png`` (``layout/hb_comparator_png.py``).

Drops out of line after the length change
   At 0.5 and 0.6 um the PMOS and NMOS drain columns no longer lined up, 0.1 um apart, so the drops of RESULT, OUT and EN landed 0.1 to 0.44 um apart without sharing vias. Each single PMOS is now shifted by half the length difference, so its gate and drain drops share their partner's vias.

Floating gate bus after the redraw
   The second pair's DRAINN drop fell outside its gate bus after the redraw. LVS found the bus floating and DRC a Metal1 area error (M1.d) under the lone via. The drop now sits on the middle column.

End dummies on the load and second-stage rows
   The A B B A rows had drains at both ends, so a tied dummy would have added a device or loaded one drain only. The rows are now A A B B B B A A with sources at both ends and a tied dummy finger at each end, which needs four fingers per device. The drawn comparator grew from 131.6 to 132.0 um wide, and its merged extraction has 42 MOS devices (``signoff run signoff/hb_comparator.toml``, SIGNOFF PASS at 2f58a41).

Input range search in the deck
   ngspice reads ``<`` and ``>`` in ``.control`` as redirection, so the first search failed with "No such file or directory"; it uses ``lt`` and ``gt``. ``alterparam`` with ``reset`` cleared the analysis-time counter, so a 24 s run reported 0.79 s. The search now moves a 0 V source under the input sources instead, which keeps the count.

Extracted delay over the schematic's
   The first extraction gave 10.56 ns of step delay against 7.19 ns on the schematic. Removing the extracted capacitance one net group at a time showed THIRD costing 2.1 ns, the first-stage drains 0.8 ns, RESULT, GATED and OUT 0.8 ns and the bias nets 0.8 ns. Each logic PMOS was then placed over its NMOS partner, the third-stage drains were joined in Metal2 and the tracks were spaced, which brought the extracted delay to 9.50 ns at typical (``signoff run signoff/hb_comparator.toml``).

Extracted netlist too slow to simulate
   Magic extracts every finger as its own device, so with 12 um fingers the comparator bench ran 5.5 times slower extracted than on the schematic. The input row is drawn with 20 um fingers at the same total width, which cut this to about 2.8 times. LVS compares total width and passes.

Parallel fingers merged
   Magic's extraction of the comparator holds 118 MOS devices, one per finger, where the schematic has 38, and the two comparators made 236 of the 335 MOS devices of a whole-bridge loop. Every bench now simulates ``build/extracted/hb_comparator_merged.spice``, which ``make layout`` builds from the GDS with ``signoff extract`` and ``hopbridge/merge_fingers.py``, and which both configurations name with ``extracted``. Each group of fingers with the same model, gate, bulk, drain and source (either way round), width, length and finger count becomes one device with m set to the group's size and the mean of its diffusion areas and perimeters. Capacitors and resistors are kept as Magic wrote them. The comparator then holds 40 MOS devices (the schematic's 38 and two shorted dummy groups). The pex check compares the merged netlist with the schematic, and it refused a copy in which the input pair's m had been doubled. When a layout does not match its schematic, ``signoff extract`` writes nothing, so ``make layout`` leaves no merged netlist and the lvs check reports the mismatch. Both planted faults of ``signoff/hb_comparator.toml`` are still caught by lvs, and ``signoff run signoff/hb_comparator.toml`` passes with a drawn comparator delay of 9.58 ns at typical and 10.71 ns at slow_hot, the worst corner.

   The fingers are merged through m and not by adding them to ng, because the kit's PSP cards add ng times rgo (15 Ohm in the hv PMOS card, 35 Ohm in the hv NMOS card) to each device's gate resistance. A first merge through ng moved the noise bench from 7.6636 to 7.6657 uVrms at typical, and through m it stays at 7.6636 uVrms.

   Magic writes as=0 and ps=0 on 14 fingers whose diffusion it counted on a neighbour, ten of them neutralization dummies on the first-stage drains. The kit's subcircuit replaces both areas of such a finger with its own estimate, which put about 49 um2 of junction area and 300 um of perimeter on each first-stage drain that the layout does not have. The merged netlist keeps Magic's summed areas, so the step delay fell by 0.40 ns. With those 14 fingers given as=1e-40 in Magic's netlist, so that the kit takes Magic's areas, the comp deck at typical gave 9.610 ns, and adding back the perimeter that PSP takes off for the gate edge of each zero-perimeter finger brought the merged netlist to 9.612 ns.

   The table gives every figure that the three comparator benches print at typical, from ``signoff sim signoff/hopbridge.toml BENCH --corner typical``, on the extracted comparator. Before is Magic's netlist at cd116c8, after is the merged netlist.

   =====================================  ==========  ==========
   Figure                                 Before      After
   =====================================  ==========  ==========
   comp delay_ns                          9.9739      9.5778
   comp delay_ramp_slow_ns                14.521      14.094
   comp delay_ramp_fast_ns                12.491      12.064
   comp icomp_ua                          367.57      367.56
   comp delay_ns, cm_shift=-0.3           10.055      9.6371
   comp delay_ns, cm_shift=0.3            9.9037      9.5254
   kickback kickback_peak_mv              1.1825      1.1804
   kickback kickback_valley_mv            1.1477      1.1420
   noise noise_uvrms                      7.6636      7.6636
   noise noise_comp_uvrms                 5.6482      5.6482
   noise trip_third_v                     1.6504      1.6502
   =====================================  ==========  ==========

   The cost was measured on a 5 us loop of the whole bridge at typical, with the instances and enable sources of ``benches/model/loop.sp`` on the board, the 70 and 10 mA band and the drivers released at 1 us, run by ngspice alone on one thread from the deck and cells that ``signoff sim signoff/hopbridge.toml hold --corner typical`` writes. Both runs switched five times after the release. With Magic's netlist it took 183.8 s of analysis CPU for 10,635 accepted points (17.3 ms a point), and with the merged netlist 96.8 s for 10,703 points (9.0 ms a point). The comp deck at typical took 52.9 s for 21,136 points with Magic's netlist and 18.6 s for 21,137 points merged. The other blocks of the loop come from their schematics.

Floating mirror gates and open gates
   The first LVS runs found mirror gates whose gate bus stopped short of the diode's drain column, and open gates on the bias pass device and the output stack, whose drops missed the bus. Each bus was extended over its column.

Small via pads and close drops
   A one-via stack leaves its middle metals under the minimum area (M2.d, M4.d), so every via pad is 0.29 um by 0.6 um. Two drops of one net landing 0.1 to 0.3 um apart broke V3.a and V3.b, so drops that close now share one via and the script reports any pair closer than 0.5 um.

Resistor bars against the load ring
   The rppd bars sat 0.12 um from the load ring's pSD (pSD.b, EXTB.c). They were moved 1 um away.

Averaging resistor strap after a length change
   With rppd lengthened to 42 um, LVS found 25 nets against 24, because the DRAINP strap ran from the resistor's end pad only to the load's last column. The strap now spans from the leftmost to the rightmost of the two.

Ideal capacitors in the schematic
   LVS refuses ideal capacitors, so the schematic's estimated wire loads were removed once the layout passed LVS. The stability bench, which stays on the schematic core, carries them itself.

Whole-bridge runs
-----------------

Supply monitor with VDDH
   The VDDH detector's tail is gated by VDDL, so with VDDL at 0 V its output floated and the next inverter drew about 2 uA from VDDH; an NMOS gated by DETECT now holds that node low while VDDL is not good. The first reset output used a weak PMOS pull-up from VDDL, which at slow_cold sat at 1.084 V for the whole time VDDH was off; a plain inverter of READY on VDDL replaced it. READY's input came through a slow long-channel inverter and rose with VDDH, so at slow_cold the reset released 0.47 us before VDDH reached 1.5 V; gate capacitors from VDDH now hold READY low while VDDH ramps. The 2 pF delay put a re-wake about 9.7 us after the return at slow_cold, so it was cut to 1.3 pF. The first detector pair lagged about 0.5 us, 0.44 V of hysteresis on the bench's ramp against 0.15 V designed, and a smaller pair with twice the tail current leaves 0.35 to 0.45 us. Figures from ``signoff sim signoff/hopbridge.toml monitor`` at every corner, d9bc32d on the supply branch.

Monitor replica after the shifters' resize
   The shifters' pull-downs went to 0.6 um at the same width-to-length ratio, which raised their flip by 40 to 80 mV, while the monitor's replica stayed at 0.45 um and its drains still reach VDDH. The replica units are now 2 um by 0.6 um, the same strength at rated length. The release margin is 104 to 257 mV over the corners and the release 0.86 to 0.96 V (``signoff sim signoff/hopbridge.toml monitor shifter`` at every corner, 3b431a2 on the integration branch).

Supply-order runs at a looser tolerance
   At reltol 1e-3 with the 2 ns cap the drop runs still cost 522 to 536 CPU-s, because the cap alone puts 25 points into each half clock period. A 10 ns cap while the clock runs, drops placed just after the first edge and runs that end just after the second enable brought the eight supply runs to 2,168 CPU-s. The VDDH drop at typical run whole at reltol 1e-4 with the 2 ns cap gave rewake_us of 7.3233 against 7.32325, with every switch edge within 0.01 ns, for 742 CPU-s in place of 373.

Reference pin in power-down
   Opening IREF in power-down left the board's ideal 10 uA source with no path: the bias bench put the open pin at 17.9 V at typical (``signoff sim signoff/hopbridge.toml bias`` on 97cd92a with the pass device added and the ideal source still on the bench). The board now feeds IREF from a cascoded hv PMOS mirror (benches/hb_iref_source.spice) whose output runs from a supply of its own. It gives 10.00 uA from 0 to 2 V on the pin at typical, slow_cold and fast_hot, and the open pin settles at that supply, 3.0 to 3.6 V, taking 0.03 to 0.11 nA (``hold`` at every corner, 912f43f). The bias currents did not move, 20.274 uA at typical before and after.

Channel currents in the raw file
   The bridge post first asked for ``@n.xdut.xcore.xsw.xhigh.nsg13_hv_pmos[ids]`` and failed, because ngspice writes a saved device quantity as ``i(@n...[ids])``. The post now takes either name, and ``[ids]`` of an instance with m=4 is the whole current of the four.

Wake-up at a looser tolerance
   The bridge run at typical crossed its supply ramp and clocked wake-up at reltol 1e-3 and switched to 1e-4 0.35 us before the drivers start. It took 38,556 points in place of 45,096, and every figure stayed within 0.01 mA, 0.01 ns and 0.005 mV of the run at 1e-4 throughout (``signoff sim signoff/hopbridge.toml bridge --corner typical`` at 8db6de0 against 912f43f).

CPU time of the bridge run
   The typical bridge run simulates 25.3 us (1 us supply ramp, 5.5 us until the monitor has released the sequencer at every corner, 5.5 us of wake-up, 14 idle cycles, power-down entry). In ``signoff run signoff/hopbridge.toml`` with all eight cores busy it took 1416 s of analysis CPU for 65,573 accepted points, which is 56 s per simulated microsecond and about 22 ms per point. Each switch edge costs about 1,000 points and each clock edge about 50, and every point costs about four Newton iterations of some 330 PSP devices. The idle stretch follows the corner's expected frequency, so slow_cold (32.3 us, 0.76 MHz) took 1453 s and fast_hot (21.3 us, 2.43 MHz) 1539 s. The tone run simulates 32 us and is the longest bench (2318 s of analysis CPU for 107,333 points at typical). The whole sign-off therefore takes 40 to 45 minutes on eight cores, which misses the 30-minute aim, and the long benches carry a 60-minute time-out.

Transient too slow for CI
   The first typical bridge run did not finish within 30 minutes. Three causes were found and fixed. XSPICE lowers trtol to 1 as soon as a co-simulated device is present, which doubled the time points, so ``xtrtol=7`` keeps the usual truncation tolerance. The VDDL and AGND bondwires rang with a few femtofarads of logic at tens of gigahertz, so ``hb_decap`` adds 50 pF of damped decoupling on each quiet supply. The Kelvin and signal pins had no pad capacitance, so each bondwire rang with a Q of several hundred after every switch edge, so the board now gives every pin 0.5 pF of pad and ESD capacitance with 20 Ohm in series. Each clock edge still costs about 50 time points, so the pad clock is stopped at its first gate (``clk_run`` from the sequencer) and the idle benches run the clock only around wake-up.

Time step too large at the first comparator trip
   With a 5 ns step limit the tone and bridge runs stopped with "timestep too small" at the first valley trip, where the comparator regenerates within a step. The step limit is 2 ns again.

Co-simulator loaded twice
   A second analysis in one deck (an operating point after a transient, or three transients with ``reset``) reloads the Icarus co-simulation, which then reports zero ports. Each supply sequence is now its own bench, and the power-down hold point is the ``hold`` bench, an operating point alone.

Sequencer clock counted twice
   In the first bridge runs the comparators were enabled 1.5 us after the bias and the drivers 2.5 us after it, half the intended counts. The ADC bridge in front of the co-simulated sequencer reported an unknown level while the clock edge crossed between its two thresholds, and the RTL saw both the rise to unknown and the rise to one as positive edges. Both thresholds now sit at VDDL/2, and the comparators follow the bias by 3.0 us (``signoff sim signoff/hopbridge.toml bridge --corner typical``).

Sense offset from enabling the comparators
   When the comparators were enabled, their input pairs drew channel charge from SNS, which moved V(SNS) - V(FB) by about 12 mV with no coil current. The offset then decayed with the 10 us sense time constant, so the loop held the real coil current about 12 mA off centre for the first cycles, the idle current read negative, and the output moved. ``hb_sense_clamp`` now shorts the sense capacitor while PD_H is high, so the charge is removed before the drivers start.

Operating point lost with the blanking bias parked
   Parking IBIAS at VDDH made every operating point from full supplies fail (gmin and source stepping, then the transient operating point). ``rshunt=1e12`` in the simulator options gives every node a path to ground and the operating point converges again. It adds at most a few nanoamps over the whole circuit.

Bridge bench start
   The bridge bench ramped both supplies from 0 V with the output pre-charged to VDDH/2, so the output capacitors discharged through the body diodes and the output sat 203.6 mV low at PD release at typical. VDDH is now up from the operating point, where the hold divider sets the output, and only VDDL ramps. The output offset at release is -0.04 mV at typical and at most 16.3 mV (slow_hot), which is the divider's own hold point there (``signoff sim signoff/hopbridge.toml bridge`` at each corner, schematic comparator). The pre-charge moved from the board into the decks that ramp VDDH or start from it.

Ringing of the Kelvin pads
   About 1,100 time points fell on each switch edge. In a 4.5 us loop of the whole bridge they went to the SWK bondwire ringing against its pad (about 0.12 V) and the FB bondwire ringing against its pad and the sense input (about 0.1 V on SNS). ``hb_pad_damp`` puts 58 Ohm and 10 pF from SWK to PGND and 39 Ohm and 10 pF from FB to AGND, built from rsil and cap_cmim, which settles both within about a nanosecond. The same loop took 10,032 points in place of 14,500, and the switch node's overshoot fell from 4.13 V to 4.01 V.

Power-down run stopped at a clock edge
   After the dead-time trim the powerdown bench stopped at fast_hot 1.25 us into the run with "timestep too small", naming the branch of VTHPS. Both output capacitors sat directly on the output node, where the threshold sources attach, and at a 2 to 5 ns step their companion conductance is 1e3 to 1e5 S. The round-off in the sources' branch currents then exceeds abstol, Newton fails, and the shorter step makes the conductance larger still. The board's capacitors now have their ESR (10 mOhm on the 1 uF, 50 mOhm on the 220 uF), and the run completes with 6.26 uA, as before the failure.

Node named by "timestep too small"
   A bridge run with other thresholds had stopped with "timestep too small" at the pad clock gate. That run was not reproduced at any threshold setting tried (70 and 10 mA, -10 and -70, 100 and 40, 40 and 10, 60 and 0, 61 and 1, at typical and fast_hot). The node that ngspice names is only the first node of the netlist. Moving the clock gate further down made the same failure name the PD buffer instead, every node was NaN under ``set ngdebug``, and the failure also came in a deck with no co-simulation and no clock. The one such failure reproduced at a bench's own settings is the power-down run above, whose cause and fix are given there.

Looser tolerances
   With reltol 1e-3, trtol 70, or trtol 21 without the capacitor ESR, the Newton iterate turned NaN at a comparator trip, and the OSDI models restart every retry from that iterate, so the run cannot recover. maxord=1 avoids it at 60 % more points. reltol 3e-4 saved 30 % of the points but failed the same way in some of these tests. reltol 1e-4 and the 2 ns step limit were kept. KLU failed at the operating point with a singular matrix.

Dead time trimmed
   The slow inverters behind the gate sensing added about 2.5 ns, which gave 2.56 to 7.32 ns of dead time over the corners, and the body diode carried the coil current for most of it. Their lengths are now 2.8 um on the GP side and 3.3 um on the GN side, where the fixed path is faster. The driver bench gives 2.26 to 5.32 ns over the five corners (``signoff sim signoff/hopbridge.toml driver``, each corner) and 2.26 to 5.31 ns at the crossed corners (``make crossed``). A trim to 2.2 to 3 ns everywhere is not reachable this way, because at 2 um fast_cold falls to 1.75 ns while slow_hot is still 3.99 ns. The path outside these inverters sets most of the spread.

Tone run and merged switches
   The tone run simulated half a period (108,054 accepted points at typical). It now runs from the zero crossing to one idle cycle after the crest, 49,444 points. The switch array's four copies a side became one instance each with m=4, because no mismatch matters there, which saved about 7 % of the CPU time of a whole-bridge loop with the same points and the same switch figures.

CPU time after the cuts
   The table gives the analysis CPU time (``rusage time``) and accepted points of the long benches at typical, before the cuts in the first full sign-off and after them in ``.ci/run`` on a clean clone of e070fd1, where the comparator is extracted. Both runs had all eight cores busy, so the points compare better than the seconds.

   ==================  ==================  ==================
   Bench               Before              After
   ==================  ==================  ==================
   bridge, typical     1416 s, 65,573      1166 s, 49,586
   tone, typical       2318 s, 107,333     1171 s, 48,413
   ==================  ==================  ==================

   The five bridge corners took 1143 to 1205 s each. All benches of ``signoff/hopbridge.toml`` took 12,702 s together, against 16,101 s before, and the whole CI took 31 minutes 50 seconds while other simulations shared the machine. A second clean-clone run of 835354b took 28 minutes 59 seconds, inside the 30-minute aim. Each clock edge during wake-up still costs about 125 points, about 28 % of a bridge run.

CI time with the model and the sequencer's flow
   ``.ci/run`` on a clean clone of 1db9c3f took 68 minutes 13 seconds, against the 45-minute budget. Its spec check took 3,474 s and its two faults of ``signoff/hopbridge.toml`` 462 s. Three things added up. The model bench costs 565 to 738 s a corner (parameter decks about 70 s, the transistor loop about 350 s, the model itself 45 to 130 s), and its planted fault reruns it at fast_hot. The power-down bench with the sequencer as kit cells takes 558 s, and the flow runs on all eight cores for about 160 s. And every whole-bridge run took about 38 % more CPU per accepted point than before: the typical bridge run took 1,607 s for the same 49,585 points that took 1,166 s in the run of e070fd1. The supply-order benches started only once the bridge runs had freed their slots, 30 minutes in, and took 1,024 to 1,676 s each, mostly in the 60 to 75 % of their points before the drivers are enabled. After that run they were cut to end 1.6 us (VDDH first) and 1.8 us (VDDL first) after the drivers are enabled at slow_cold, in place of 3.6 and 5.3 us. Run alone with ``signoff sim`` at typical and slow_cold, the four runs met every row with 135,926 accepted points in place of 167,447. In ``.ci/run`` on a clean clone of aec27b8 they took 649 to 983 s each, and the whole run 55 minutes 43 seconds (spec check 2,654 s, faults 591 s), still over the budget.

One analog core
   ``hb_core`` (``spice/hb_core.spice``) holds every analog instance of ``hb_top``: the level shifters, decoupling, pad damping, bias, sense network and clamp, both comparators, driver, switches and the wire capacitors between them. ``hb_top`` instantiates it beside the input gates, the sequencer with its output buffers and the supply monitor, and the model's loop deck instantiates it with its enables from sources, so no deck holds a copy of its instances. Nodes inside the core are probed as ``xdut.xcore.NODE``. It needs no ``[[cell]]`` of its own, because it sits above the leaves as ``hb_top`` does. The hold bench printed the same figures before and after the move (hold error -0.0970433 mV, gate margins -1.93375e-10 V and 4.25547e-10 V, ``signoff sim signoff/hopbridge.toml hold --corner typical`` at cd116c8 and at 632def2, comparator extracted).

Steps at each edge
   The points of a whole-bridge run fall at its edges. In a short deck of the macro and board (the model's loop instances, the idle band, typical, merged comparator netlist), a settled switch edge costs about 1,030 accepted points: about 210 while the comparator trips and the outgoing gate turns off, 255 in the 5 ns after the switch node crosses mid-rail, 85 in the next 15 ns, 220 from 20 to 60 ns, where the releasing comparator and the end of blanking flip, and about 165 at the 2 ns step limit between edges. A pad clock period during wake-up costs about 230 points: about 30 on each edge of the pad alone, about 60 more on each edge where the clock gate switches, and the step limit between. Both are set by the truncation error of states that hold almost no charge or flux. The bondwires of the quiet pins carry microamps, so their flux lies below ngspice's charge tolerance (chgtol, 1e-14), and the logic's nodes hold femtofarads. Turning the VDDL and AGND bondwires into resistors took a clock period from 231 to 133 points, turning every bondwire into a resistor took a switch edge from about 1,030 to 680 points, and chgtol 1e-12 took a clock period to 86. The bondwires are the board's, so they stay. Every looser tolerance tried stopped with "timestep too small" at a switch edge: chgtol 1e-12 and 1e-13, a 10 ns step limit, each of these with itl4 100, gmin 1e-10, rshunt 1e9 or the trapezoidal method. The stop moved with every change to the deck (from 1.00 to 3.96 us), including kit resistors replaced by ideal ones, so no one device was found to cause it. Damping the decoupling with twice its resistance, an RC-filtered logic rail, clock edges without breakpoints and a 4 ns step limit each saved at most 9 % of the points, an undamped 10 pF on VDDL saved none, and a 4 ns limit was run at typical only. The points of an edge were therefore not halved, and the sign-off's cost came down through cheaper points and shorter runs, as the next notes describe.

Block decks at a fixed step
   The comparator, kickback, offset, stability, driver, switch and shifter decks gave ``tran`` a print step and no step limit, so ngspice stepped at the print step throughout (21,136 points in 1,050 ns for the comparator). Each now takes its steps by truncation error under a limit of 0.2 to 2 ns. At typical the comparator deck went from 21,136 to 2,389 points, with its step delay from 9.5778 to 9.5795 ns and its ramp delays within 12 ps. The kickback deck went from 8,486 to 988 points (1.1804 to 1.1807 mV). The offset deck went from 15,071 to 874 points a sample, and the offsets of samples 1 to 5 agree within 0.1 uV. The stability deck went from 9,049 to 1,028 points with the same phase margin (55.705 deg), and the closed loop's step overshoot moved from 9.44 to 9.53 %. These come from ``signoff sim signoff/hopbridge.toml BENCH --corner typical``, with the merged comparator netlist in both the comparator runs.

Power-down run from its operating point
   The power-down bench ramped both supplies and averaged the current from 6 to 8 us with the clock running, 9,434 points and 563 s at fast_hot. The VDDH current was still falling there, from 6.38 uA at 6.0 to 6.5 us to 5.93 uA at 7.5 to 8.0 us. The run now starts from the operating point of power-down, with PD high and both supplies up, which is the state that the macro keeps. Its VDDH current is flat at 4.32 uA from the start, so the current is averaged over ten clock periods from 0.5 us. ``ipd_ua`` went from 7.60 to 5.79 uA, with 1,768 points in 69 s (``signoff sim signoff/hopbridge.toml powerdown --corner fast_hot``).

Idle stretch at each corner
   The bridge run's idle stretch was set by VDDH alone, so slow_hot and fast_hot ran 20 cycles where 14 were needed. The sense resistor falls by 2300 ppm/K and a parameter cannot read the temperature, so PD's entry and the run's end now come from behavioural sources that read ``temper``, and the run stops through ``stop when``. The first cycle after wake-up already lands within 0.02 mV and 0.2 ns of the later ones at every corner (bridge runs of the sign-off of 9bc61b2), so one cycle is skipped in place of two, and the stretch holds about 13.9 cycles. On the same runs the last of the 13 cycles ends 6.6 to 8.6 % of the window before PD's entry. The pad clock now stops 10 periods earlier, once the sequencer has gated it.

Supply-order runs after the first edge
   The supply-order rows need the drivers enabled, not steady switching. VDDH first now ends at 18.9 us and VDDL first at 13.3 us, just after the first valley trip at slow_cold, and VDDL drops at 10 us, 0.4 us after that trip. At slow_cold the three runs met every row with 32,585, 25,664 and 23,757 points, against 34,813, 28,139 and 27,517 (``signoff sim signoff/hopbridge.toml supply_vddh_first supply_vddl_first supply_vddl_drop --corner slow_cold``).

Sign-off cost before and after
   The table gives each bench's CPU time and accepted points, summed over its runs. Before is ``signoff run signoff/hopbridge.toml --only spec -j 5`` on a clean clone of 9bc61b2, with other simulations sharing the machine. After is ``.ci/run`` on a clean clone of 1843619, alone on eight cores. Before, three decks printed no points and the model bench counted those of its loop alone, and the logic benches and the flow printed no CPU time.

   =================  ====  ============  ==================  ===========  ============
   Bench              Runs  CPU-s before  Points before       CPU-s after  Points after
   =================  ====  ============  ==================  ===========  ============
   bridge             5     7,262         255,249             3,520        221,878
   tone               1     1,386         48,413              800          48,358
   supply_vddh_first  2     1,482         75,821              1,135        69,908
   supply_vddl_first  2     1,152         60,105              933          53,740
   supply_vddl_drop   2     1,071         59,215              903          51,021
   model              5     2,395         92,182 (loop only)  1,393        152,171
   powerdown          1     563           9,434               68           1,768
   comp               7     411           147,926             22           16,699
   kickback           5     269           42,420              14           4,949
   offset             30    389           452,133             34           26,251
   noise              5     10            0                   4            0
   stability          5     298           45,267              38           5,244
   driver             5     139           not printed         121          25,907
   shifter            5     103           not printed         17           24,038
   monitor            5     74            not printed         123          42,409
   switch             5     11            31,036              3            3,630
   sense              5     0             0                   0            0
   hold               5     13            0                   8            0
   seq_bench          1     not printed   none                5            none
   seq_reset          1     not printed   none                0            none
   seq_flow           1     not printed   none                225          none
   =================  ====  ============  ==================  ===========  ============

   The spec check went from 17,029 to 9,367 CPU-s. The planted faults added 294 CPU-s (the model bench at fast_hot and the sequencer bench) and the drawn comparator's configuration 13 CPU-s, so the sign-off took about 9,680 CPU-s against its budget of 10,000. The longest run is the tone run at 800 CPU-s, where the slow_hot bridge run took 1,546 s before, and the whole ``.ci/run`` took 27 minutes 34 seconds. Most of the saving is in the cost of a point. The merged comparator netlist took a bridge point from 28.5 to 15.9 ms, the block decks take a tenth of their points, and the power-down run is a fifth as long. The whole-bridge runs kept 86 to 100 % of their points, because each edge costs as many points as before (see "Steps at each edge").

Sign-off cost with the tape-out repairs
   The table gives each bench's CPU time and accepted points, summed over its runs. Before is ``.ci/run`` on a clean clone of 1843619, after is ``.ci/run`` on a clean clone of 49a19b8, each alone on eight cores. The supply benches' runs changed their cases between the two (see "Supply-order runs at a looser tolerance").

   ==================  ====  ============  =============  ===========  ============
   Bench               Runs  CPU-s before  Points before  CPU-s after  Points after
   ==================  ====  ============  =============  ===========  ============
   bridge              5     3,520         221,878        4,016        185,493
   model               5     1,393         152,171        1,955        233,324
   overload            3     none          none           968          63,049
   tone                1     800           48,358         918          41,035
   supply_vddh_first   2     1,135         69,908         439          22,173
   supply_vddl_first   2     933           53,740         564          33,046
   supply_vddl_drop    2     903           51,021         779          36,973
   supply_vddh_drop    2     none          none           759          36,673
   seq_flow            1     225           none           269          none
   monitor             5     123           42,409         166          50,125
   driver              5     121           25,907         140          26,721
   comp                7     22            16,699         114          73,187
   powerdown           1     68            1,768          94           1,859
   stability           5     38            5,244          40           5,021
   offset              30    34            26,251         39           26,263
   kickback            5     14            4,949          17           4,924
   hold                5     8             0              15           0
   shifter             5     17            24,038         15           24,740
   seq_bench           1     5             none           7            none
   noise               5     4             0              3            0
   switch              5     3             3,630          3            3,916
   sense               5     0             0              0            0
   seq_reset           1     0             none           0            none
   ==================  ====  ============  =============  ===========  ============

   The spec check went from 9,367 to 11,321 CPU-s, the planted faults from 294 to 425 CPU-s (the model bench at fast_hot and the sequencer bench), and the drawn comparator's configuration took about 13 CPU-s, so the sign-off took about 11,760 CPU-s against its budget of 10,000. The longest run is the tone run at 918 CPU-s, and the whole ``.ci/run`` took 35 minutes 12 seconds. The overload bench adds 968 CPU-s. The whole-bridge runs take fewer points, the bridge 16 % fewer with its wake-up at a looser tolerance and the supply runs 26 % fewer for two more cases, but each point costs more: a bridge point took 21.7 ms in place of 15.9 ms. Between the two runs the driver went to rated length with wider switches, larger tapers and its timers, the balance device grew, and the monitor gained its VDDH detector; which of these raised the cost of a point was not measured, and no cut of the points made up for it. The model bench takes 81,000 more points, the comparator's range search and the on-time deck at each corner, at block-deck cost.

Figures before and after
   Between the same two runs (spec/values.csv) the figures below moved by more than 0.5 %. Every other figure stayed within 0.5 %: dead times, wake-up, idle current, switch stress, kickback, noise, offset, phase margin, blanking, on-resistance and the supply-order rows. The largest of these is the shifter's flip at fast_cold, 0.657 to 0.655 V, whose bisection now runs on steps that the truncation error sets.

   - The comparator delay fell by 3.4 to 4.8 % at every corner (9.97 to 9.58 ns at typical), the sense-to-switch delay by 3 to 4 % and the trip error by 2.5 to 3.4 %. Magic wrote zero drain and source areas on 14 fingers, and the kit's model then put its own estimate there, about 49 um2 of junction on each first-stage drain that the layout does not have. The merged netlist carries the drawn areas (see "Parallel fingers merged").
   - The hold error and the output's offset at PD release moved by a few tens of microvolts (-0.097 to -0.044 mV at typical), from the leakage of the same junctions.
   - The power-down current fell from 7.60 to 5.79 uA, because the run starts from its operating point (see "Power-down run from its operating point").
   - The model's ripple error is the worse of two bands now (0.56 to 0.72 % at typical), and its excess errors come from two cycles of each band. The trip error at 3 sigma of offset went from 10.26 to 10.80 mA at fast_hot, because the sigma is drawn at the corner (1.07 mV at fast_hot, where the typical 0.84 mV stood before). The model's noise, rejection and THD+N moved with its parameters, by up to 8.5 %.

Crossed corners
---------------

``make crossed`` runs every block bench at six corners of ``signoff/crossed.toml`` that the locked corners do not cover: slow devices cold at 3.6 V, fast devices hot at 3.0 V, slow devices against fast passives, fast devices against slow passives, and the two skewed processes cold at 3.0 V. The one miss was the input noise at slow devices against fast passives (10.07 uVrms), mended as described under the comparator. On the final design every row holds at all six: comparator delay at most 10.51 ns, kickback at most 1.26 mV, noise at most 9.43 uVrms, phase margin at least 53.3 deg, hold error at most 9.8 mV, on-resistance at most 1.73 Ohm, shifter flip at most 0.80 V, monitor margin at least 108 mV and blanking at least 29.0 ns. The driver's dead time there is 2.26 to 5.31 ns.

Benches
-------

Unitless figures
   Measure results printed under names without a unit were taken as figures by the sign-off. Every printed name now ends in its unit.

CPU time
   ``rusage totaltime`` prints nothing in this ngspice build. Every deck ends with ``rusage time`` (the analysis CPU time) and ``rusage accept`` (accepted time points), and ``hopbridge/runcost.py`` reads both from the run log and prints them as ``cpu_s`` and ``points``. ngspice adds both up over every analysis of a run, so the last pair in a log covers the whole run. An operating point, an AC or a noise analysis accepts no time points, so the hold and sense benches print ``points = 0``. The command benches print ``cpu_s`` as the CPU time of the whole command with its children, and the logic benches and the flow have no time points. The model bench prints ``cpu_s`` for its whole command, ngspice runs included, and ``points`` as the sum over every deck that it runs, beside ``model_cpu_s`` for its own Python process. The decks no longer echo a ``points`` of their own from the last analysis's time vector, which undercounted the shifter and stability decks because they run more than one transient.

Sequencer
---------

Liberty of the flow's platform
   The flow's ihp-sg13g2 platform carries its own copy of the cell Liberty, an older revision than the kit's (other footprint names and pin capacitance ranges). Every view that the flow and the timing script read (``SLOW_LIB_FILES``, ``FAST_LIB_FILES``, ``LIB_FILES``) is now taken from the kit, the same files that ``make rtl`` maps the power-down netlist onto.

Cost of the cells in the power-down bench
   The power-down bench runs the pad clock, and the sequencer's 44 synthesised cells add 592 transistors. At fast_hot the run went from 204 s to 496 s of analysis CPU for about the same 9,450 accepted points, and ``ipd_ua`` from 6.25 uA to 7.60 uA, of which 1.47 uA is drawn from VDDL (``signoff sim signoff/hopbridge.toml powerdown --corner fast_hot``). The other whole-bridge benches keep the co-simulated RTL.

Loop model
----------

The model (``hopbridge/model.py``) solves the board, the sense network and the loop filter exactly between events, in modal form. The model bench (``hopbridge/model_bench.py``) takes every parameter from short decks at the corner (``benches/model/``) and holds the model to a short transistor loop on the same board. Figures below come from ``signoff sim signoff/hopbridge.toml model`` at each corner, commit 08362e8.

Loop filter integrators in the state matrix
   The first model kept the loop filter's two integrators in the state matrix with a small leak, so that the matrix could be diagonalised. Their steady states were then of order 1e11, and the modal weights cancelled to within 1e-5 V, which is larger than the trip resolution needed. The integrals of the filter's error are now taken in closed form over the same modes, with no leak.

Soft trips early against the comparator's own delay
   The soft-edge excess of the transistor loop was 30 % (fast_hot) to 300 % (slow_cold) below the model's. A fit over the loop's quiet stretches showed the threshold pins lagging their sources by 6.1 to 7.9 ns of the output node's slope. The 10 kOhm sources drive the pins' 0.5 pF pads, which the comparator deck did not have, so a rising output shifts both trip levels down. A deck (``benches/model/pin.sp``) now measures that lag with the pads at 5.8 ns, and the model moves both trip levels by the lag times d(out)/dt.

Output drift across the comparators' common-mode range
   The band from 10 to 70 mA carries a mean 40 mA into the output, which rose by 0.44 V over the loop at slow_cold. The comparators then ran up to 0.57 V above VDDH/2, outside their specified range, and the trips there drifted away from the model. The loop and the model now start the output below VDDH/2 by half the drift that the band's mean current gives the run (0.24 V at slow_cold), so the measured cycles straddle VDDH/2.

Small currents counted as soft edges
   At slow_cold the valley current drifts to a few milliamps below zero, and the model commutated the node at once, so it took those valleys for soft edges. The loop's node barely moves in the dead time. The stage deck now measures the switch node's capacitance from its swing (4.5 pF at 50 mA), and the model commutates the node only where the current can swing it within the dead time. Every corner's soft excess then lands within 30 % of the loop (27.5 % at slow_cold).

Pads' ring in the trip extremum
   After each edge the FB and SWK pads ring the sense by 0.5 to 1.7 mV beyond the point where the switch node turns the sense round. The model leaves that ring out and is compared with the loop at the reversal point (the switch node's mid-rail crossing on a soft edge, the incoming gate on a hard one). Its trip-error prediction adds the ring that the loop shows on each edge kind at the corner.

Idle ripple and the bench's own offset sigma
   The bench held the model to ripple on the off-centre band alone, while the ripple row is about idle ripple, and its 3 sigma prediction used a sigma typed in from an earlier offset run. The transistor loop now runs two cycles of the idle band (+30 and -30 mA), and then both thresholds step to 10 and 70 mA halfway through the next low-side interval. The coil current lies below the new valley there, so the valley trips at once and the first off-centre cycle starts, and two off-centre cycles are read. The model runs the same stimulus and is read on the same cycles, and ``ripple_error_pct`` is the worse of the two bands. The model also times the run at the corner: the step, and the end at 3 % of the run and a quarter period after the last edge that it needs. In the after run below, two successive cycles of one band differ by under 0.2 % in ripple, 0.7 to 1.9 % in the hard excess and 0.7 to 7.1 % in the soft excess (7.1 % at slow_cold, where it is 0.5 mA), as the output drifts. The model is read on the same cycles, so two of each are enough. The trip-error prediction keeps its own seven cycles a band from rest, so that its figures do not shrink with the loop.

   The offset sigma comes from 14 mismatch samples of the comparator's schematic core, seeds 1 to 14, on the offset bench's circuit, with the kit's mismatch sections in place of the corner's nominal ones. The same seeds give the offset bench's own samples: seeds 1 and 2 agree with ``signoff sim signoff/hopbridge.toml offset --corner typical --samples 2`` to 0.1 uV, on a 630 ns deck with a 1 ns step that takes about 1 s a sample in place of 8 s. At 14 samples the sigma's standard error is about 20 %. At typical they give 0.831 mV, against 0.841 mV from the offset bench's 30.

   The table gives the figures at typical from ``signoff sim signoff/hopbridge.toml model --corner typical`` at cd116c8 (before) and ``signoff sim signoff/hopbridge.toml model --corner typical,slow_cold,fast_hot -j 2`` at 7209b2b (after). The loop figures come from transistors with the comparator extracted, the sigma from the comparator core's schematic, and the rest from the model.

   ================================  ==============  ==============
   Figure at typical                 Before          After
   ================================  ==============  ==============
   Loop ripple, idle band                            64.95 mA
   Loop ripple, off-centre band      65.62 mA        65.60 mA
   Loop excess, hard and soft        3.25, 1.64 mA   3.27, 1.62 mA
   Ripple error, idle band                           0.71 %
   Ripple error, off-centre band     0.56 %          0.52 %
   Excess error, hard and soft       3.1, 11.8 %     2.8, 11.5 %
   Trip error, nominal offset        4.48 mA         4.49 mA
   Offset sigma                      0.841 mV        0.831 mV
   Trip error at 3 sigma             7.00 mA         6.97 mA
   THD+N                             -81.38 dB       -81.38 dB
   Rejection of 217 Hz on VDDH       130.4 dB        130.4 dB
   Idle output noise                 14.17 uVrms     14.17 uVrms
   ================================  ==============  ==============

   At slow_cold the after run gives 0.53 % ripple error (idle band), 26.6 % soft excess error and an offset sigma of 0.688 mV. At fast_hot it gives 1.28 % ripple error (idle band), a hard-edge trip error of 7.75 mA and an offset sigma of 1.072 mV, so the trip error at 3 sigma there is 10.94 mA, against 10.26 mA with the typical sigma (see ``signoff/pending``).

   The loop had cost most. At typical it fell from 18,080 to 11,916 accepted points. Run side by side on the same machine, the two loop decks took 264.6 s and 212.9 s of analysis CPU, because a point of the new deck, with the level shifters in the core, costs about a fifth more. The whole bench at typical took 424 s before (parameter decks 66 s, loop 300 s, model 58 s) and 364 s after (parameter decks 68 s, mismatch samples 18 s, loop 235 s, model 43 s), each with other simulations on the machine. At slow_cold and fast_hot the after run took 369 s and 347 s, with loops of 13,848 and 9,875 points (256 s and 198 s), where the runs of 08362e8 recorded in the test cases took 476 s and 351 s for the loop alone.
