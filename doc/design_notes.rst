Design notes
============

Each note gives a failure met during design, its cause and its fix. Figures name the run that made them.

Switch array
------------

Leakage imbalance in power-down
   The off PMOS leaks about 1.7 times more per width than the off NMOS at fast_hot, and the high side is three times wider than the low side, so the held switch node drifted by about 400 nA toward VDDH. A first balance device of 3000 um still left 203 nA and a 57 mV hold error. The fix is 6160 um of gate-grounded hv NMOS from SW to PGND, which brings the imbalance to -1 nA and the hold error to -0.3 mV (``signoff sim signoff/hopbridge.toml switch --corner fast_hot``). A longer high side was tried instead: L = 0.5 um cut the leakage per ohm by only 25 % and raised the gate area by half, so it was dropped.

Sense network
-------------

Sense resistor short
   The first rhigh length of 67.2 um gave 99.5 kOhm (tau 9.95 us at 27 C), because the resistor's heads and width offset add to its drawn length. The length is now 67.56 um, which gives tau = 10.00 us at 27 C and 10.05 us at the typical corner's 25 C (``signoff sim signoff/hopbridge.toml sense --corner typical``).

Benches
-------

Unitless figures
   Measure results printed under names without a unit were taken as figures by the sign-off. Every printed name now ends in its unit.

CPU time
   ``rusage totaltime`` prints nothing in this ngspice build. Every bench ends with ``rusage time`` (the analysis CPU time) and ``rusage accept`` (accepted time points), which the run log keeps.
