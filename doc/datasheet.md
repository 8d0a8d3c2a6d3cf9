# hopbridge datasheet

hopbridge is a current-mode hysteretic half-bridge output stage for IHP SG13G2, delivered as a hard macro for a cabin-audio and emergency-call speaker chip. It drives an off-chip coil from VDDH and keeps the coil current inside a band that two threshold voltages set. Your loop filter, outside the macro, supplies those thresholds. A power-down pin stops the bridge and holds the output at VDDH/2, and a clocked sequencer wakes the macro in one fixed order.

## Function

An RC network across the coil, from SWK to FB, gives a sense voltage V(SNS) - V(FB) of 1 mV for each mA of coil current. The peak comparator compares it with VTHP and the valley comparator with VTHV, and you supply both thresholds referred to FB. When the sense voltage rises to VTHP, the high side turns off and the low side turns on. When it falls to VTHV, the high side turns on again. The coil current therefore rides a band whose centre and width you set with the two thresholds, at 1 mA for each mV. An idle band of 60 mV (VTHP = FB + 30 mV and VTHV = FB - 30 mV) switches at about 1.3 MHz at the typical corner.

After each switch edge the driver ignores the opposite comparator for a fixed blanking window of about 35 ns, so the ringing of the edge cannot trip it. The two switches are never on together, because the driver senses both gate voltages and turns the incoming switch on only once the outgoing one is off. The dead time runs from the outgoing gate at half its swing to the incoming gate at half its swing, and the body diode of the incoming switch carries the coil current during it.

The sense network reproduces the coil current exactly only where its time constant equals L/DCR of the coil (10 us). The kit's rhigh and cap_cmim move the time constant from about 5.4 us (fast_hot) to 16 us (slow_cold). At 1 kHz the sense gain lies within 0.4 % of 1 mV/mA at every corner, but at 20 kHz it runs from 0.71 mV/mA (slow_cold) through 0.99 mV/mA (typical) to 1.33 mV/mA (fast_hot), because the network's corner moves from 10 to 30 kHz with the time constant (sense bench, `signoff sim signoff/hopbridge.toml sense` at every corner on commit 912f43f with the 20 kHz print added). Within one switching cycle, however, the sense ramp follows the time constant, so the coil-current band and the idle frequency move with the corner while the sense voltage still trips at the thresholds. The trip errors below are read on the sense voltage against the thresholds at their source.

## Input range and maximum on-time

Both comparators take the output, through FB and the thresholds, as their input common mode. They follow it only inside their input range, which the comp bench searches at each corner as the highest and lowest common mode, from VDDH/2, at which the 10 mV step delay is still 15 ns or less (comp bench at every corner, `.ci/run` on a clean clone of 49a19b8). The largest output level is the narrower side of that range, because the output of a sine swings both ways.

| Corner | Upper range edge (V) | Lower range edge (V) | Largest output peak (V) | Largest output level (Vrms) |
|---|---|---|---|---|
| typical | +1.055 | -1.18 | 1.055 | 0.746 |
| slow_cold | +0.785 | -1.075 | 0.785 | 0.555 |
| slow_hot | +0.975 | -0.745 | 0.745 | 0.527 |
| fast_cold | +1.195 | -1.405 | 1.195 | 0.845 |
| fast_hot | +1.37 | -1.06 | 1.06 | 0.750 |

Beyond the range a comparator trips late or not at all. A timer on each side of the driver therefore ends any switch interval that outlasts the longest one that the comparators still end, and forces the latch over. An output beyond the range then costs the accuracy of those trips but not control, and the loop walks the output back into range, except for an output near 0 V at ff and 125 C: there the comparators read high with their inputs near ground, the latch stays reset and the low side stays on, so a cold start at that corner does not switch. The timers charge a MIM from the IREF-derived blanking bias, so their length follows neither rhigh nor the supply.

The timers' lengths come from the model bench's on-time deck at every corner in the same run. The longest interval that the comparators end is worked out from the range edges and the sense time constant at slow_cold, for a band of 62 mV with its trip excess.

| Timer | Shortest | Longest | Longest interval the comparators end on a 60 mV band |
|---|---|---|---|
| High side | 1.81 us (fast_cold) | 2.02 us (slow_hot) | 1.39 us (slow_cold, at the upper range edge) |
| Low side | 2.81 us (fast_cold) | 3.15 us (slow_hot) | 2.33 us (slow_cold, at the lower range edge) |

A band wider than 60 mV, or a threshold step in the middle of an interval, stretches an interval in proportion. Where such an interval outlasts the timer inside the range, the timer ends it and that trip lands short of its threshold. Keep the band at 60 mV and move it smoothly to avoid this.

The overload bench holds the timer's action. It starts the loop near the upper range edge, steps the band to +30 to +90 mA so that the output climbs across the edge at the load's pace, and then steps it to -90 to -30 mA to bring the output back, at slow_cold, typical and fast_cold.

Each comparator is a PMOS input pair with half-width neutralization dummies, which cancel the gate-drain kickback into the threshold pin. The comparator is the one drawn block of the macro. Every other block is simulated from its schematic with estimated junction areas and wire loads.

## Pins

| Pin | Domain | Direction | Function |
|---|---|---|---|
| SW | VDDH | inout | Switch node. Connect it to the coil. |
| SWK | VDDH | input | Kelvin sense of the coil's switch end. Route it to the coil terminal apart from SW, so that it carries only the sense current. |
| FB | VDDH | input | Kelvin sense of the coil's output end. It is the reference of the sense capacitor and of both thresholds. |
| VTHP | VDDH | input | Peak threshold, FB + 1 mV for each mA, from a source of 10 kOhm. |
| VTHV | VDDH | input | Valley threshold, FB + 1 mV for each mA, from a source of 10 kOhm. |
| PD | VDDL | input | Power-down, active high. It acts without the clock. |
| CLK | VDDL | input | Sequencer clock of 10 MHz. It must run whenever PD is low and READY is low, after a brown-out of either supply too. |
| READY | VDDL | output | High while the drivers are enabled. It falls at once when PD rises or either supply is not good, and rises at the end of the next wake-up. |
| IREF | VDDH | input | Reference current of 10 uA into the macro, sunk by the bias diode to AGND while the bias is enabled. In power-down the pin is open and rises to your source's compliance. |
| VDDH | | supply | Switches, drivers, comparators, bias and level shifters. |
| VDDL | | supply | Sequencer and the low side of the level shifters. |
| AGND | | ground | Clean ground of the comparators, bias, sense network and logic. |
| PGND | | ground | Switching ground of the switches and drivers. |

## Operating conditions

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| VDDH | 3.0 | 3.3 | 3.6 | V |
| VDDL | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 25 | 125 | C |
| IREF | | 10 | | uA |
| CLK frequency | | 10 | | MHz |
| Source resistance of VTHP and VTHV | | 10 | | kOhm |
| Idle band, VTHP - VTHV | | 60 | | mV |

The macro is characterised at five corners. Slow corners take the kit's worst-case resistor, capacitor and bipolar models, and fast corners take the best-case ones.

| Corner | MOS | Passives | VDDH (V) | VDDL (V) | Temperature (C) |
|---|---|---|---|---|---|
| typical | tt | typical | 3.3 | 1.2 | 25 |
| slow_cold | ss | wcs | 3.0 | 1.08 | -40 |
| slow_hot | ss | wcs | 3.0 | 1.08 | 125 |
| fast_cold | ff | bcs | 3.6 | 1.32 | -40 |
| fast_hot | ff | bcs | 3.6 | 1.32 | 125 |

Every figure was taken on the board below (benches/hb_board.spice). If your board differs, for example in coil, bondwires or threshold source, you must check the figures on it.

| Part | Value |
|---|---|
| Coil | 10 uH with a DCR of 1 Ohm, and 4.0 kOhm in parallel for a Q of 30 at 1.4 MHz |
| Output network | 1 uF (10 mOhm ESR) to ground, and 220 uF (50 mOhm ESR) in series with 32 Ohm |
| Bondwires | 2 nH and 0.1 Ohm on each of VDDH, VDDL, AGND, PGND, SW, SWK and FB |
| Pads | 0.5 pF with 20 Ohm in series on every pin |
| VDDH decoupling | 1 uF with 20 mOhm ESR |
| VDDL decoupling | 100 nF with 20 mOhm ESR |
| Thresholds | Voltage sources referred to the output node, each through 10 kOhm |
| PD | Through 1 kOhm, with 5 ns edges |
| CLK | 10 MHz through 50 Ohm, with 1 ns edges |
| IREF | 10 uA from a cascoded hv PMOS mirror whose output runs from a supply of its own at VDDH's level, with a compliance of about 0.1 V below that supply. The power-down current counts that supply |

## Wake-up and power-down

When PD falls, the sequencer enables the blocks in a fixed order, timed on CLK.

| Step | Time | Event |
|---|---|---|
| 1 | Third CLK edge after PD falls | The release has passed two flip-flops and the bias is enabled. |
| 2 | 3.0 us after the bias | The comparators are enabled. |
| 3 | 5.0 us after the bias | The drivers are enabled, power-down is released in the VDDH domain and READY rises. The latch starts reset, so the low side turns on first. |
| 4 | About 5.4 us after PD falls | The first valley trip turns the high side on. |

The wake-up time in the results runs from PD falling through 0.6 V to that first switch-node edge. Once the drivers are enabled, the sequencer gates CLK off at its input and raises READY, so you can stop the clock. CLK may also stop while PD is high. While PD is low and READY is low, CLK must run, because the sequencer counts its edges and waits for them.

When PD rises, every enable is cleared at once, without the clock. The drivers hold GP at VDDH and GN at PGND, so both switches are off, and the sense capacitor is shorted. A divider of two 1 MOhm rhigh legs then holds SW, and with it the output, at VDDH/2, so the 220 uF coupling capacitor stays charged for the next wake-up. In power-down an hv NMOS pass device, at its rated length, opens the IREF pin, so the macro takes nothing from your reference and the pin rises to the reference's open-circuit voltage. The pass device stands up to VDDH on the pin. Your reference must therefore tolerate an open load, and its open-circuit voltage must not exceed VDDH. On the board the pin rises to VDDH and takes 0.04 to 0.11 nA (hold bench, every corner, `signoff sim signoff/hopbridge.toml hold` on commit 912f43f). The power-down current is given at fast_hot, where it is largest, and counts the reference's supply as well as VDDH and VDDL. In that bench the sequencer is simulated as its synthesised kit cells at transistor level with the pad clock running, so the figure includes its flip-flops and clock gate.

The supplies can come up in either order. A supply monitor, powered from VDDH apart from its reset output, watches both supplies. It forces every level shifter to its off state until both are good, and holds the sequencer in reset, with READY low, for a further 1.1 to 3.4 us over the corners. VDDL is good once a weakened replica of a level shifter's pull-down can flip its load, so the VDDL trip lies above the level at which every shifter flips. VDDH is good once a divider of VDDH passes VDDL, so the VDDH trip is 2.175 times VDDL rising (2.61 V at VDDL = 1.2 V) and 2.05 times VDDL falling. The reset output is made on VDDL from the VDDH side's ready signal, so a missing VDDH holds the sequencer in reset even with VDDL up.

| Trip | Rising | Falling |
|---|---|---|
| VDDL, 1.2 V in 20 us | 0.83 to 0.96 V | 0.67 to 0.83 V |
| VDDH at 0.16 V/us, VDDL at its corner value | 2.46 to 2.96 V | 2.06 to 2.58 V |

These come from the monitor bench at all five corners, whose ramps add the detectors' delay of 0.3 to 0.5 us to the VDDH trips. The rising VDDL trip is held at 1.08 V or less and the rising VDDH trip at 3.0 V or less at every corner.

If either supply drops below its falling trip while the bridge runs, both switches turn off and READY falls. Once the supply returns with PD low, the macro wakes again in the same order, provided that CLK runs. Keep CLK running while READY is low, so that the bridge is back within 10 us of the supply's return. In the supply benches, with a clock that runs only while READY is low, the drivers were enabled again 7.2 us (typical) and 7.6 us (slow_cold) after VDDL came back from 0 V, and 7.3 us and 7.7 us after VDDH came back from 1.8 V. The return is where the supply passes 90 % of its level.

## Results

The Source column gives the netlist behind each figure. "Extracted layout" is the comparator alone, simulated from its extracted layout. "Schematic, comparator extracted" is the whole macro with every block as transistors, where both comparators are extracted and the other blocks are schematics. "Schematic (comparator core)" covers the offset, which comes from mismatch on the schematic, and the common-mode loop, which cannot be opened inside a flat extracted netlist. Model figures come from the event-driven Python model, whose parameters are taken from transistor runs at the same corner. ngspice has no periodic noise analysis, so the noise figures are estimates from .noise. The offset sigma is taken over 30 mismatch samples at the typical corner.

<!-- results table: written by hopbridge/datasheet_table.py, edit the generator, not the table -->

The figures below come from signoff runs of .ci/run on a clean clone of 49a19b8. A blank cell is a corner at which the row is not run. The status says whether that run met the row, and a stretch row gates nothing.

| Row | Limit | Unit | Typical | Slow, cold | Slow, hot | Fast, cold | Fast, hot | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| Comparator delay, 10 mV step | at most 15 | ns | 9.989 | 10.38 | 11.28 | 9.107 | 10.07 | extracted layout | met |
| Comparator delay, 10 mV step, input common mode VDDH/2 - 0.3 V | at most 15 | ns |  | 10.46 |  |  |  | extracted layout | met |
| Comparator delay, 10 mV step, input common mode VDDH/2 + 0.3 V | at most 15 | ns |  | 10.3 |  |  |  | extracted layout | met |
| Kickback at the threshold pin | at most 2 | mV | 1.184 | 1.227 | 1.13 | 1.229 | 1.151 | extracted layout | met |
| Offset sigma, untrimmed | at most 3 | mV | 0.8387 |  |  |  |  | schematic (comparator core) | met |
| Input noise, 20 Hz to 20 kHz (.noise estimate) | at most 10 | uVrms | 7.689 | 6.884 | 9.355 | 6.5 | 8.885 | extracted layout | met |
| Phase margin, common-mode loop | at least 45 | deg | 56.16 | 53.93 | 57.02 | 56.16 | 59.18 | schematic (comparator core) | met |
| Trip error, 12 idle cycles | at most 8 | mA | 2.458 | 1.331 | 2.378 | 3.609 | 5.238 | schematic, comparator extracted | met |
| Sense to switch delay | at most 25 | ns | 13.01 | 13.51 | 16.09 | 11.22 | 13.68 | schematic, comparator extracted | met |
| Dead time, shortest | at least 2 | ns | 3.299 | 3.209 | 5.234 | 2.31 | 3.723 | schematic, comparator extracted | met |
| Dead time, longest | at most 10 | ns | 3.35 | 3.245 | 5.396 | 2.342 | 3.926 | schematic, comparator extracted | met |
| Both switches on | at most 0 | ns | 0 | 0 | 0 | 0 | 0 | schematic, comparator extracted | met |
| Wake-up | at most 10 | us | 5.407 | 5.55 | 5.452 | 5.35 | 5.313 | schematic, comparator extracted | met |
| Idle current, both supplies | at most 2.4 | mA | 1.494 |  |  |  |  | schematic, comparator extracted | met |
| Idle switching frequency | 1.25 to 1.5 (stretch) | MHz | 1.261 | 0.7493 | 1.059 | 1.718 | 2.35 | schematic, comparator extracted | missed |
| Power-down current | at most 10 | uA |  |  |  |  | 6.847 | schematic, comparator extracted | met |
| Trip error, 20 kHz tone | at most 8 | mA | 3.492 |  |  |  |  | schematic, comparator extracted | met |
| Ripple, model against transistors | at most 10 | % | 0.7621 | 0.4833 | 0.5633 | 1.087 | 1.544 | model | met |
| THD+N, 1 kHz, 0.2 Vrms | at most -80 (stretch) | dB | -82.11 | -83.19 | -79.71 | -85.32 | -79.4 | model | missed |
| Rejection of 217 Hz on VDDH | at least 70 (stretch) | dB | 136.1 | 123.5 | 128.1 | 130.8 | 131.5 | model | met |
| Idle output noise, 20 Hz to 20 kHz | none (stretch) | uVrms | 12.94 | 14.6 | 16.49 | 10.64 | 12.34 | model | measured |
| Sequencer bench, failed checks | at most 0 |  | 0 |  |  |  |  | RTL | met |
| Sequencer outputs unknown after reset | at most 0 |  | 0 |  |  |  |  | RTL | met |
| Sequencer setup slack | at least 0 | ns | 29.51 |  |  |  |  | routed netlist (OpenROAD flow) | met |
| Sequencer hold slack | at least 0 | ns | 0.1372 |  |  |  |  | routed netlist (OpenROAD flow) | met |
| Sequencer routing violations | at most 0 |  | 0 |  |  |  |  | routed netlist (OpenROAD flow) | met |
| Hold error in power-down | -50 to 50 | mV | -0.0294 | -0.05619 | 11.6 | -0.03151 | -0.0802 | schematic, comparator extracted | met |
| Order faults, VDDH first | at most 0 |  | 0 | 0 |  |  |  | schematic, comparator extracted | met |
| Both switches on, VDDH first | at most 0 | ns | 0 | 0 |  |  |  | schematic, comparator extracted | met |
| Order faults, VDDL first | at most 0 |  | 0 | 0 |  |  |  | schematic, comparator extracted | met |
| Both switches on, VDDL first | at most 0 | ns | 0 | 0 |  |  |  | schematic, comparator extracted | met |
| Order faults, VDDL dropped | at most 0 |  | 0 | 0 |  |  |  | schematic, comparator extracted | met |
| Both switches on, VDDL dropped | at most 0 | ns | 0 | 0 |  |  |  | schematic, comparator extracted | met |
| Order faults, VDDH dropped | at most 0 |  | 0 | 0 |  |  |  | schematic, comparator extracted | met |
| Both switches on, VDDH dropped | at most 0 | ns | 0 | 0 |  |  |  | schematic, comparator extracted | met |
| Sense gain at 1 kHz | 0.95 to 1.05 | mV/mA | 0.9997 | 0.9965 | 0.9993 | 1 | 1.001 | schematic | met |
| High-side on-resistance | at most 2 | Ohm | 1.061 | 1.262 | 1.702 | 0.7259 | 1.014 | schematic | met |
| Low-side on-resistance | at most 2 | Ohm | 0.9681 | 0.8394 | 1.568 | 0.6704 | 1.199 | schematic | met |
| Lowest VDDL at which a shifter flips | at most 1.08 | V | 0.7412 | 0.8347 | 0.6991 | 0.7343 | 0.6048 | schematic | met |
| Monitor release above the shifter flip | at least 0 | mV | 161.4 | 104 | 191.4 | 147.6 | 257.3 | schematic | met |
| Monitor release, VDDL | at most 1.08 | V | 0.9197 | 0.9587 | 0.8969 | 0.902 | 0.8579 | schematic | met |
| Monitor release, VDDH | at most 3 | V | 2.715 | 2.478 | 2.455 | 2.961 | 2.949 | schematic | met |
| Sequencer reset without VDDH | at most 0.1 | V | -9.542e-09 | 4.098e-08 | 4.118e-07 | -4.927e-09 | 1.256e-06 | schematic | met |
| Blanking window, shortest | 20 to 60 | ns | 35.11 | 34.38 | 36.65 | 33.52 | 35.57 | schematic | met |
| Drivers enabled, VDDH first | at least 1 |  | 1 | 1 |  |  |  | schematic, comparator extracted | met |
| Drivers enabled, VDDL first | at least 1 |  | 1 | 1 |  |  |  | schematic, comparator extracted | met |
| Drivers enabled again, VDDL dropped | at least 1 |  | 1 | 1 |  |  |  | schematic, comparator extracted | met |
| Drivers enabled again, VDDH dropped | at least 1 |  | 1 | 1 |  |  |  | schematic, comparator extracted | met |
| Output offset at PD release | -50 to 50 | mV | -0.03147 | -0.05615 | 11.6 | -0.02833 | -0.01616 | schematic, comparator extracted | met |
| Largest drain-source voltage, low side | at most 4.8 | V | 4.04 | 3.921 | 3.722 | 4.161 | 4.01 | schematic, comparator extracted | met |
| Largest drain-source voltage, high side | at most 4.8 | V | 3.944 | 3.885 | 3.621 | 3.743 | 3.749 | schematic, comparator extracted | met |
| Hard-edge trip excess, model against transistors | at most 30 | % | 8.612 | 7.886 | 5.033 | 6.217 | 6.344 | model | met |
| Soft-edge trip excess, model against transistors | at most 30 | % | 12.16 | 2.12 | 15.74 | 3.687 | 2.347 | model | met |
| Trip error predicted over three bands, nominal offset | at most 8 | mA | 4.432 | 2.935 | 4.461 | 5.52 | 7.865 | model | met |
| Trip error predicted on hard edges, nominal offset | at most 8 | mA |  |  |  |  | 7.865 | model | met |
| Longest high-side interval, output beyond the range | at most 2.5 | us | 1.942 | 1.95 |  | 1.804 |  | schematic, comparator extracted | met |
| Longest low-side interval, output beyond the range | at most 3.6 | us | 0.4668 | 1.139 |  | 0.5093 |  | schematic, comparator extracted | met |
| Intervals cut inside the range | at most 0 |  | 0 | 0 |  | 0 |  | schematic, comparator extracted | met |
| Control regained back in range | at least 1 |  | 1 | 1 |  | 1 |  | schematic, comparator extracted | met |
| Largest drain-source voltage in overload, low side | at most 4.8 | V | 4.547 | 4.61 |  | 4.725 |  | schematic, comparator extracted | met |
| Largest drain-source voltage in overload, high side | at most 4.8 | V | 4.508 | 4.385 |  | 4.759 |  | schematic, comparator extracted | met |
| Comparator delay, drawn comparator alone | at most 15 | ns | 9.989 | 10.38 | 11.28 | 9.107 | 10.07 | extracted layout | met |

<!-- end of results table -->

## Plots

The plots are drawn by `make plots` (hopbridge/plots.py) from the raw files and figures of one run, which each plot names. All of them come from the signoff runs of `.ci/run` on a clean clone of 1db9c3f, except the comparator's overdrive plot, which comes from `make overdrive` at the same commit, and the model sweeps, which come from `make model-sweeps`.

![Idle switching at typical](idle_switching.png)

The switch node, the coil current and the sense voltage against both thresholds over the last idle cycles of the bridge run at typical. The sense voltage passes each threshold by its slope times the delay from sense to switch. The FB pad rings for a few nanoseconds after each switch edge, and the sense voltage follows it through the sense capacitor while the thresholds, behind their 10 kOhm sources, do not. The spikes on the thresholds are that ringing, and the blanking window masks the opposite comparator meanwhile.

![Wake-up at typical](wake_up.png)

PD, the drivers' enable in the VDDH domain and the switch node from power-down release to the first switching cycles.

![Trip error and sense-to-switch delay over the corners](trip_corners.png)

The worst trip error and the longest delay from sense to switch over 24 idle trips at each corner.

![Comparator delay against overdrive](comparator_overdrive.png)

The delay of the extracted comparator for an input step of each overdrive at typical, through the sense network on one input and 10 kOhm on the other. The rising step starts 10 mV under the threshold and the falling step starts at the overdrive above it, so the two edges start from different states.

![Model output spectra](model_spectra.png)

Output spectra of the loop model at typical, with a 1 kHz tone at 0.2 Vrms, at idle, and with a 500 mVpp, 217 Hz square wave on VDDH.

![Model sweeps](model_sweeps.png)

THD+N of the loop model against output level and frequency, and its rejection of VDDH against frequency. `make model-sweeps` at 1db9c3f read the typical corner's parameters and transistor loop, as a model bench run recorded them in tests/cases/model/typical.json, and took 403 s of CPU. At low levels THD+N follows the idle noise floor. The plot still shows the 1 Vrms point of that run, which lies above the largest output level at every corner (0.527 to 0.845 Vrms, see "Input range and maximum on-time"). The model of 1db9c3f did not yet stop its comparators outside their range, so that point is dropped from the table below and does not hold.

| Sweep | Points |
|---|---|
| THD+N at 1 kHz against level (Vrms: dB) | 0.01: -55.5, 0.03: -65.2, 0.1: -75.6, 0.2: -81.4, 0.5: -88.9 |
| THD+N at 0.2 Vrms against frequency (Hz: dB) | 100: -82.1, 300: -79.6, 1k: -81.4, 3k: -81.7, 6k: -81.6 |
| Rejection of a 500 mVpp square wave on VDDH (Hz: dB) | 100: 139.3, 217: 130.4, 1k: 106.3, 5k: 79.4, 20k: 60.9 |

![Comparator layout](hb_comparator_layout.png)

The drawn comparator (132.0 um by 97.2 um), made from the GDS by `make layout-png`. The input pair and the half-width dummies are interdigitated in one common-centroid row, and the load and second-stage pairs are drawn as A A B B B B A A rows with a dummy finger at each end.

## Switch stress and gate voltage

The switch node passes each rail by up to about 1 V on every soft edge, while the body diode carries the coil current through the dead time. The largest drain-source voltage of each switch over the whole bridge run, power-down entry included, is held to 4.8 V. That is 10 % under the 5.3 V minimum drain-source breakdown that the kit's process specification gives for hv devices (HV-NMOS and HV-PMOS sections).

The same sections give 3.3 V as the maximum gate voltage of hv devices, at gate lengths of at least 0.6 um (NMOS) and 0.5 um (PMOS). Every hv device whose gate can see VDDH is drawn at that length or longer. At VDDH = 3.6 V every switch and driver gate still runs beyond 3.3 V, and the off switch's gate-drain overlap also sees the overshoot. Lifetime under these conditions is not characterised.

## Limitations

The specification gives the idle frequency as about 1.25 to 1.5 MHz. It is a stretch goal, met at typical only. Because the sense time constant follows rhigh and cap_cmim, the frequency at a 60 mV band is lowest at slow_cold and highest at fast_hot (see the results).

A band that lies wholly above or below zero, as with a large signal, makes one edge in each cycle hard. The coil current then holds the switch node at the far rail's diode for the whole dead time while the sense voltage keeps moving, so each nanosecond of dead time adds up to about 0.5 mA to that trip's error. The loop model, held to a transistor loop with such a band at every corner, predicts a hard-edge trip error of 7.74 mA at fast_hot with the nominal offset, just under the 8 mA of the trip row. With 3 sigma of offset added it predicts 10.26 mA at fast_hot and 8.04 mA at fast_cold, so a part at the edge of the offset distribution can trip beyond 8 mA on hard edges at fast corners.

With an output near 0 V at ff and 125 C the comparators read high with their inputs near ground, the latch stays reset and the low side stays on, so a cold start at that corner does not switch.

The specification's common-mode row holds the comparator at VDDH/2 ± 0.3 V at 3.0 V and slow_cold. Its whole input range, and so the largest output level, is given at every corner under "Input range and maximum on-time".
