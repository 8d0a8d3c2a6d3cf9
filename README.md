# hopbridge

hopbridge is a current-mode hysteretic half-bridge output stage on IHP SG13G2, a hard macro for a cabin-audio and emergency-call speaker chip. An upstream loop filter sets a peak and a valley threshold, referred to the output node. An RC network across the off-chip coil senses its current (1 mV/mA), two neutralized continuous-time comparators compare the sense voltage with the thresholds, and an SR latch with blanking drives the switches through non-overlap gate drivers. The coil current therefore rides a band whose centre and width the thresholds program. Power-down stops both switches and holds the output at VDDH/2, and a clocked sequencer wakes the macro in one fixed order.

The [datasheet](doc/datasheet.md) describes the macro as a chip designer uses it, with its pins, operating conditions, wake-up sequence and results.

## Block diagram

```
          VDDL domain                 |              VDDH domain (sg13_hv)
                                      |
 PD ──> buffer ─> hb_sequencer ── bias_en ─> hb_level_shifter x4 ─> bias_en_h ─> hb_bias <── IREF (10 uA)
 CLK ─> and2 ──>  (RTL)        ── comp_en ─>  (off while VDDL    ─> comp_en_h      │ comparator tails,
          ^ clk_run            ── drv_en  ─>   is not good)      ─> drv_en_h       v blanking bias
          └─────────────────── ── pd_n    ─>                     ─> pd_h
                   ^ reset_n                   ^ good
                   └────────── hb_supply_monitor (VDDL and VDDH good, in the VDDH domain)
 VTHP ─(10k)─> ┌───────────────┐ peak (reset)   ┐
          SNS >│ hb_comparator │                ├─> hb_driver ─ GP ─> hb_switch ── SW pad ───┐
 VTHV ─(10k)─> │  x2           │ valley (set)   ┘   latch, blanking,  GN ─> hv PMOS, hv NMOS │ 10 uH, 1 Ohm
               └───────────────┘                    non-overlap,           1 MOhm + 1 MOhm   │ (off chip)
          SNS <─ hb_sense: rhigh SWK to SNS,        tapers                 hold divider      │
                 cap_cmim SNS to FB                                                          │
 SWK pad (Kelvin, coil's switch end) ────────────────────────────────────────────────────────┤
 FB pad (Kelvin, coil's output end: 1 uF, 220 uF + 32 Ohm) ──────────────────────────────────┘
```

## Ports

| Port | Domain | Direction | Function |
|---|---|---|---|
| SW | VDDH | inout | Switch node, to the coil |
| SWK | VDDH | input | Kelvin sense of the coil's switch end |
| FB | VDDH | input | Kelvin sense of the output node, reference of the sense capacitor and thresholds |
| VTHP, VTHV | VDDH | input | Peak and valley thresholds, FB + 1 mV/mA, from a 10 kOhm source |
| PD | VDDL | input | Power-down, active high, acts without the clock |
| CLK | VDDL | input | 10 MHz sequencer clock, must run whenever PD is low and READY is low, after a brown-out of either supply too |
| READY | VDDL | output | High while the drivers are enabled, low while PD is high or either supply is not good |
| IREF | VDDH | input | 10 uA reference current, sunk to AGND |
| VDDH, VDDL | | supply | 3.0 to 3.6 V and 1.08 to 1.32 V |
| AGND, PGND | | ground | Clean ground and switching ground |

## Blocks

| Block | File | Function |
|---|---|---|
| hb_sense | spice/hb_sense.spice | rhigh 100 kOhm from SWK to SNS and cap_cmim 100 pF from SNS to FB, tau = L/DCR = 10 us |
| hb_sense_clamp | spice/hb_sense_clamp.spice | Shorts the sense capacitor while PD_H is high, so the comparators' enable charge is gone before the drivers start |
| hb_comparator | spice/hb_comparator.spice, layout/hb_comparator.py | PMOS input pair with half-width neutralization dummies, resistor-averaged loads, two gain stages, output low while disabled. Drawn, and simulated extracted in every bench but the stability bench |
| hb_driver | spice/hb_driver.spice | SR latch, 35 ns blanking, non-overlap from the gate voltages, tapered gate drivers, a maximum on-time for each side, both switches off while EN is low or PD_H high |
| hb_level_shifter | spice/hb_level_shifter.spice | Cross-coupled VDDL to VDDH shifter, forced off while VDDL is not good |
| hb_supply_monitor | spice/hb_supply_monitor.spice | VDDL good from a weakened shifter replica, VDDH good from a divider compared with VDDL, sequencer reset held for at least 1 us after both are good and at once without VDDH |
| hb_switch | spice/hb_switch.spice | hv PMOS and NMOS switches, leakage balance, damped decoupling, 1 MOhm + 1 MOhm hold divider |
| hb_bias | spice/hb_bias.spice | IREF pass device, diode and mirrors to the comparators and the blanking delay. The pass device opens the IREF pin while disabled |
| hb_decap | spice/hb_decap.spice | Damped decoupling of VDDL and VDDH to AGND |
| hb_pad_damp | spice/hb_pad_damp.spice | Series RC on the SWK and FB Kelvin pads, which settles their bondwire ringing after each switch edge |
| hb_core | spice/hb_core.spice | Every analog instance of the macro and the wires between them. hb_top (spice/hb_top.spice) adds the input gates, the sequencer with its output buffers and the supply monitor, and every bench that includes hb_top includes hb_core too |
| hb_sequencer | rtl/hb_sequencer.sv, spice/hb_sequencer_cosim.spice | Clears every enable and READY at once on PD or reset, then bias, comparators at 3.0 us, drivers, pd_n and READY at 5.0 us, then stops its clock. Co-simulated RTL in every bench but the power-down bench, which simulates its synthesised kit cells at transistor level |

## Results

Every figure below comes from one run of `.ci/run`, which calls `make check` (`signoff run signoff/hb_comparator.toml` and `signoff run signoff/hopbridge.toml`), on a clean clone of commit 49a19b8, with an empty HOME. Both configurations ended in SIGNOFF PASS, with every row of `signoff/hopbridge.toml` met (56 of 56) and all four planted faults caught. The comparator is simulated from its extracted layout, with parallel fingers merged, in every bench that holds it, both bridge instances and the model bench's transistor runs included, and every other block from its schematic. The offset and the common-mode loop come from the comparator's schematic core, because the offset row asks for mismatch on the schematic and a flat extracted netlist cannot be opened inside. The datasheet gives every row at every corner. Open items are in `signoff/pending`, and the failures met on the way are in `doc/design_notes.rst`.

<!-- results table: written by hopbridge/datasheet_table.py, edit the generator, not the table -->

The figures below come from signoff runs of .ci/run on a clean clone of 49a19b8. The worst figure is the one that the run held against the limit, and a stretch row gates nothing. Trip error predicted at 3 sigma of offset, three bands has no row of its own and is judged here against the 8 mA of the trip row.

| Figure | Limit | Typical | Worst | Worst corner | Source | Bench | Status |
|---|---|---|---|---|---|---|---|
| Comparator delay, 10 mV step | at most 15 ns | 9.989 ns | 11.28 ns | slow_hot | extracted layout | comp | met |
| Comparator delay, 10 mV step, input common mode VDDH/2 ± 0.3 V | at most 15 ns |  | 10.46 ns | slow_cold, input common mode VDDH/2 - 0.3 V | extracted layout | comp | met |
| Kickback at the threshold pin | at most 2 mV | 1.184 mV | 1.229 mV | fast_cold | extracted layout | kickback | met |
| Offset sigma, untrimmed | at most 3 mV | 0.8387 mV | 0.8387 mV | typical | schematic (comparator core) | offset | met |
| Input noise, 20 Hz to 20 kHz (.noise estimate) | at most 10 uVrms | 7.689 uVrms | 9.355 uVrms | slow_hot | extracted layout | noise | met |
| Phase margin, common-mode loop | at least 45 deg | 56.16 deg | 53.93 deg | slow_cold | schematic (comparator core) | stability | met |
| Trip error, 12 idle cycles | at most 8 mA | 2.458 mA | 5.238 mA | fast_hot | schematic, comparator extracted | bridge | met |
| Sense to switch delay | at most 25 ns | 13.01 ns | 16.09 ns | slow_hot | schematic, comparator extracted | bridge | met |
| Dead time, shortest | at least 2 ns | 3.299 ns | 2.31 ns | fast_cold | schematic, comparator extracted | bridge | met |
| Dead time, longest | at most 10 ns | 3.35 ns | 5.396 ns | slow_hot | schematic, comparator extracted | bridge | met |
| Both switches on | at most 0 ns | 0 ns | 0 ns | every corner | schematic, comparator extracted | bridge | met |
| Wake-up | at most 10 us | 5.407 us | 5.55 us | slow_cold | schematic, comparator extracted | bridge | met |
| Idle current, both supplies | at most 2.4 mA | 1.494 mA | 1.494 mA | typical | schematic, comparator extracted | bridge | met |
| Idle switching frequency (stretch) | 1.25 to 1.5 MHz | 1.261 MHz | 2.35 MHz | fast_hot | schematic, comparator extracted | bridge | missed |
| Largest drain-source voltage, low side | at most 4.8 V | 4.04 V | 4.161 V | fast_cold | schematic, comparator extracted | bridge | met |
| Largest drain-source voltage, high side | at most 4.8 V | 3.944 V | 3.944 V | typical | schematic, comparator extracted | bridge | met |
| Trip error, 20 kHz tone | at most 8 mA | 3.492 mA | 3.492 mA | typical | schematic, comparator extracted | tone | met |
| Power-down current | at most 10 uA |  | 6.847 uA | fast_hot | schematic, comparator extracted | powerdown | met |
| Ripple, model against transistors | at most 10 % | 0.7621 % | 1.544 % | fast_hot | model | model | met |
| Hard-edge trip excess, model against transistors | at most 30 % | 8.612 % | 8.612 % | typical | model | model | met |
| Soft-edge trip excess, model against transistors | at most 30 % | 12.16 % | 15.74 % | slow_hot | model | model | met |
| Trip error predicted over three bands, nominal offset | at most 8 mA | 4.432 mA | 7.865 mA | fast_hot | model | model | met |
| Trip error predicted at 3 sigma of offset, three bands | at most 8 mA | 6.767 mA | 10.84 mA | fast_hot | model | model | missed |
| THD+N, 1 kHz, 0.2 Vrms (stretch) | at most -80 dB | -82.11 dB | -79.4 dB | fast_hot | model | model | missed |
| Rejection of 217 Hz on VDDH (stretch) | at least 70 dB | 136.1 dB | 123.5 dB | slow_cold | model | model | met |
| Idle output noise, 20 Hz to 20 kHz (stretch) | none | 12.94 uVrms |  |  | model | model | measured |
| Sequencer bench, failed checks | at most 0 | 0 | 0 | typical | RTL | seq_bench | met |
| Sequencer outputs unknown after reset | at most 0 | 0 | 0 | typical | RTL | seq_reset | met |
| Sequencer setup slack | at least 0 ns | 29.51 ns | 29.51 ns | typical | routed netlist (OpenROAD flow) | seq_flow | met |
| Sequencer hold slack | at least 0 ns | 0.1372 ns | 0.1372 ns | typical | routed netlist (OpenROAD flow) | seq_flow | met |
| Sequencer routing violations | at most 0 | 0 | 0 | typical | routed netlist (OpenROAD flow) | seq_flow | met |
| Comparator delay, drawn comparator alone | at most 15 ns | 9.989 ns | 11.28 ns | slow_hot | extracted layout | comp in hb_comparator.toml | met |

<!-- end of results table -->

The drawn comparator passes DRC with 0 errors, matches its schematic in LVS, and covers 132.0 um by 97.2 um (12,832 um2). That `.ci/run` took 35 minutes 12 seconds on 8 cores, with nothing else running on the machine. The benches of both configurations, planted faults included, took about 11,760 CPU-s together (the sum of every run's `cpu_s`), over the budget of 10,000 CPU-s that a 2-core CI machine finishes within its 120 minutes, and `signoff/pending` lists the overrun. The longest run was the tone run at typical, 918 CPU-s. The design notes give every bench's CPU time and points.

## Drawn comparator

One neutralized comparator is drawn by `layout/hb_comparator.py` from the PDK's PCells and signed off on its own by `signoff/hb_comparator.toml` (DRC, LVS, capacitance extraction and the delay row on the extracted netlist). The input pair and the half-width dummies are interdigitated in one common-centroid row in their own n-well on TAIL, with dummy fingers at both ends, an n+ ring on TAIL and a p+ ring on AGND around it. The loads and the second-stage pair are drawn as A A B B B B A A rows with a dummy finger at each end, and the averaging resistors as a matched pair. Every device whose gate can see VDDH is at its rated length. The input row uses 20 um fingers where the schematic gives 12 um, because every extracted finger is a device of its own and fewer fingers keep the whole-bridge runs short. The plot below is made from the GDS by `make layout-png` (`layout/hb_comparator_png.py`).

![hb_comparator layout](doc/hb_comparator_layout.png)

Every bench that instantiates hb_comparator simulates its extracted netlist, both bridge instances included. That netlist is Magic's extraction with each group of parallel fingers merged into one device through m, which `make layout` builds with `hopbridge/merge_fingers.py` (42 MOS devices in place of 122). The stability bench opens the common-mode loop inside the comparator, which the flat extracted netlist cannot offer, so its loop gain and phase margin come from the schematic core. It steps the drawn comparator's input common mode beside the same step on the core. The offset row is taken from mismatch on the schematic core, as the specification asks.

## Switch stress and gate voltage

The switch node passes each rail by up to about 1 V on every soft edge, while the body diode carries the coil current for the rest of the dead time. The largest drain-source voltage of each switch over the whole bridge run is held to 4.8 V, 10 % under the 5.3 V minimum drain-source breakdown that the kit's process specification gives for hv devices (HV-NMOS and HV-PMOS sections). The same sections give 3.3 V as the hv gate voltage maximum, at gate lengths of at least 0.6 um (NMOS) and 0.5 um (PMOS). Every hv device whose gate can see VDDH is drawn at that length or longer, and `tests/test_rated_lengths.py` fails on any hv instance under spice/ below it. At VDDH = 3.6 V every switch and driver gate still runs beyond 3.3 V, and the off switch's gate-drain overlap also sees the overshoot. Lifetime under these conditions is not characterised.

## Control at full scale

The comparators take the output as their common mode and follow it only inside their input range, which the comp bench prints at every corner (`cm_range_high_v`, `cm_range_low_v`). Beyond it a comparator trips late or never. A timer on each side of `hb_driver` therefore ends any switch interval longer than the longest that the comparators still end at the range edge, and forces the latch over, so the loop keeps switching and walks the output back into range, except for an output near 0 V at ff and 125 C: there the comparators read high with their inputs near ground, the latch stays reset, the low side's forced set yields to that reset and the low side stays on, so a cold start at that corner does not switch. The overload bench holds this at slow_cold, typical and fast_cold. It starts the loop just inside the upper range edge, steps the band to +30 to +90 mA so that the output climbs across the edge, and then to -90 to -30 mA to bring it back. Its rows hold the longest interval of each side, intervals inside the range that the timer must not cut, the return to control and both stress figures. The loop model takes the range and the timers from its own decks at the corner, stops its comparators outside the range, and prints the largest output level. The datasheet gives that level at each corner.

## Loop model

`hopbridge/model.py` is an event-driven sliding-mode model of the loop. Between events it solves the board exactly in modal form: the coil with its DCR and loss, the output capacitor, the coupling capacitor and load, the sense network, the switches' on-resistance, the body diodes and the switch node's swing. Events are the comparators' trips, with their offset, noise and ramp-dependent delay, the driver's delay, the blanking window and the dead time of soft and hard edges. Upstream sits an ideal second-order loop filter, G(s) = 0.63 A/V (1 + 2 pi 20 kHz / s)^2, which sets both thresholds from the audio input and the output.

The `model` bench (`hopbridge/model_bench.py`) takes every parameter from short transistor decks at the corner (`benches/model/`). These give the sense R and C, the comparator's delay on two ramps, its nominal offset and noise, the threshold pins' lag, the driver's delays and dead times, the on-resistances, the diodes and the switch node's capacitance. The comparator's offset sigma is drawn in the same run, from 14 mismatch samples of its schematic core with the seeds 1 to 14, on the offset bench's circuit. The bench then runs a short transistor loop of `hb_core` on the same board, with the enables and GOOD_H from sources. It runs two cycles of the idle band (thresholds at +30 and -30 mA), then the thresholds step to 10 and 70 mA, where the valley trip is a hard edge, for two more cycles. The model itself times the step and the run's end from the corner's parameters. The model is held to that loop on the ripple of both bands (10 %, the specification's row, on the worse of the two) and on the mean excess of each trip beyond its threshold on the off-centre band, hard and soft edges apart (30 %, a row of the project's own). Then it predicts the trip error over the idle band and bands wholly above and below zero, with the corner's nominal offset and with 3 sigma of the sigma that it drew, and prints THD+N, rejection of the 217 Hz supply square wave and idle noise.

`make model-sweeps` runs THD+N against level and frequency and rejection against frequency at typical, from the inputs that a model bench recorded in `tests/cases/model/`. The planted fault tests/faults/slow_low_side_sensing.patch draws the low-side gate-sensing inverter at three times its length, which adds about 1.5 ns at fast_hot to the dead time before the high side turns on. The dead time stays within its row, but the model's hard-edge trip error at fast_hot rises above 8 mA.

## Sequencer logic

The sequencer has two benches of its own in `signoff/hopbridge.toml`, and each compiles rtl/hb_sequencer.sv with Icarus Verilog when it runs. Both run once, at the typical corner, because no process, supply or temperature bears on a logic simulation.

`seq_bench` is a self-checking cocotb bench. A cycle-level Python reference (tests/sequencer/reference.py) predicts every output after each pad clock edge and each change of PD or reset_n, and the bench also counts the edges of the sequencer's own gated clock. Its tests cover the wake-up order and counts (bias on the third edge after release, the comparators 3.0 us and the drivers, pd_n and READY 5.0 us after the bias), PD and reset_n clearing every output with the clock stopped high or low, pulses of either pin during the count followed by a wake-up from zero, the gated clock once awake, and 20,000 half periods of random pin changes with a fixed seed. It prints `failures = N`, the number of failed checks. A test that stops on an error, a missing tally or a test without checks ends the run with an error and no figure.

`seq_reset` is a plain SystemVerilog testbench that drives known inputs and asserts PD and reset_n with the clock never run, mid-count and once awake. It prints `unknown_outputs = N`, the number of outputs found at x or z.

Note that in RTL simulation the clear acts on the falling edge of the internal clear_n. A testbench that holds PD high or reset_n low from time zero through a variable initialiser gives no such edge, so the four enables stay unknown until a pin moves, although the silicon clears on the level.

The planted fault tests/faults/pd_n_early.patch raises pd_n one count before drv_en, and seq_bench catches it with 352 failed checks. You can run the benches with `make seq-bench` and `make seq-reset`. `.ci/run` installs cocotb 2.0.1.

## Commands

You need the `signoff` command on your PATH, with ngspice, Icarus Verilog, Yosys, Magic, Netgen, the IHP SG13G2 kit under `$PDK_ROOT` and OpenROAD-flow-scripts under `$FLOW_HOME`, and a Python with the `klayout` module as `$PYTHON_EXE` for the layout script. `signoff` is the project's sign-off tool, and only a run whose last line reads SIGNOFF PASS is signed off.

Run the whole bridge at the typical corner and print its figures:

    make bridge

Build everything, run the tests and the whole sign-off, then print the open items (this is what CI runs):

    make check

`make sim BENCH=comp CORNER=slow_cold` runs any one bench at one corner. Every bench prints its cost beside its figures, as `cpu_s` (CPU seconds) and `points` (accepted time points of its ngspice runs). The logic benches and `seq_flow` print `cpu_s` alone, and the model bench adds up the points of every deck that it runs. `make sim BENCH=seq_flow` takes the sequencer through the stock OpenROAD flow in build/flow/hb_sequencer and prints its worst setup and hold slack over the slow and fast corners (5 % derate) and the violations left on the routed layout. Every open item stands in `signoff/pending` with its reason.

`make layout` draws the comparator into build/gds/hb_comparator.gds, and `make check` runs it first. These targets are not part of CI:

| Target | What it does |
|---|---|
| `make layout-png` | Renders doc/hb_comparator_layout.png from the GDS |
| `make crossed` | Runs the block benches at the crossed corners of `signoff/crossed.toml` (supply against process and temperature, passives against devices, skewed devices) |
| `make offcentre CORNER=fast_hot` | Runs the bridge bench with its band moved wholly above zero (+10 to +70 mA), so one edge a cycle is hard |
| `make overdrive` | Runs the comparator bench at typical with input steps of 1 to 100 mV overdrive |
| `make datasheet-table RUN_NAME="..."` | Writes the results tables of the datasheet and of this README from the files of a sign-off run of each configuration (`RUN`, default build/signoff/hopbridge, and `COMPARATOR_RUN`, default build/signoff/hb_comparator) |
| `make plots RUN_NAME="..."` | Draws the datasheet's plots into doc/ from the same run, `make overdrive` and `make model-sweeps` |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One hand-written subcircuit per block, and the top netlist `hb_top` |
| layout/ | The comparator's layout script and its plot script |
| rtl/ | The sequencer, synthesisable SystemVerilog |
| flow/hb_sequencer/ | The sequencer's configuration, constraints and scripts for the stock OpenROAD flow, and the Yosys script that maps it onto kit cells for the power-down bench |
| benches/ | ngspice testbenches and the shared board |
| hopbridge/ | Python measurement scripts run after the benches, the loop model, and the generators of the results tables and plots |
| tests/ | Tests of the Python code, the sequencer's cocotb bench and reset test, planted faults, and test cases |
| signoff/ | The sign-off configurations of the macro and the drawn comparator, the crossed corners run outside CI, the locked limits and the pending list |
| doc/ | Datasheet, design review and design notes, and their plots |
