Design failures
===============

Each entry is a failure met while the circuit was built, with its cause and the fix. Figures are from the run named, at typical (tt, 1.8 V, 27 C) on the schematics unless said otherwise. Runs marked as stand-in runs were made by hand, before the bias, output mirror and trim DAC cells existed, with ideal sources and a simple mirror in their place. Those decks are not kept, so their figures only show the direction of each fix.

Reference branch starved on pfet_01v8
   The converter's first reference diode (pfet_01v8, 10/2 um at 25 uA) needed more source-gate voltage than the supply gives, and its gate line settled below ground in the operating point. pfet_01v8 has a threshold of about 1.03 V here. The converter's sources and reference moved to pfet_01v8_lvt.

Pair in triode under its cascodes
   With the pair cascodes at 60/0.5 um and vcasn at 1.3 V, M1 had 0.24 V across it against a Vdsat of 0.26 V, and hold-mode gain read 0.78 in a converter-and-core check. The cascodes were widened (now 240/0.5 um) and vcasn raised. The headroom bench now carries the pair and its cascodes.

Gate-line filter resistor noisier than the reference it filters
   The plan filtered each converter's source gates with a 42 kOhm kit poly resistor and a MOS capacitor (corner near 1 MHz). Below the corner the resistor's own thermal noise reaches the 400 uA source unfiltered, and the noise bench put it at 86 uV of the 139 uV at each hold node, for a hold-mode S/N estimate of 42.9 dB (stand-in run). The resistor was removed and the capacitor kept on the diode node.

Independent reference diodes in the two converters
   Each converter mirrored its own reference diode up by 12, and the two diodes' noise was uncorrelated at the pair, 45 uV at each hold node. Both converters now hang on one gate line fed with 2 x 50 uA, so that noise is common mode and the pair rejects it. The S/N estimate rose from 46.3 to 48.9 dB (stand-in runs). The noise bench with every cell gives 48.8 dB (signoff run, typical).

Slow acquisition with a 4 pF hold capacitor
   With 4.0 pF MIM capacitors and the pair at 85/3 um, acquisition took 19.1 ns at typical (stand-in run). The hold node carried about 5.8 pF in all, because the pair's gate capacitance and the switch add close to 2 pF, and the switch's turn-on charge throws the node to 178 % of the step before settling starts. The MIM was cut to 3.4 pF (41 x 41 um) and the pair to 57/2 um, for 15.3 ns (stand-in run). With every cell, 3.4 pF gave 20.2 ns at slow_hot in the first signoff run, so the MIM is now 3.0 pF (39 x 39 um), for 19.5 ns at slow_hot (signoff run). The pair length of 2 um is shorter than the length sweep's choice of 3 um. The length sweep entry below covers the drift that this costs.

Hold-mode phase margin
   With Ib at 400 uA and Mf at 96/0.5 um, the converter loop had 46.6 deg of phase margin in hold (stand-in run). Ib was raised to 450 uA and Mf widened to 144/0.5 um, for 50.6 deg (loop bench, ``signoff sim`` at typical). The final signoff run gives 50.3 deg.

Testbench load at the wrong voltage
   The common-gate load first held iout at 0.70 V instead of 0.9 V, because its gate bias assumed a lower threshold. The load device is now 80/0.5 um with its gate at 1.74 V. The output cascode's headroom figure (15 mV, headroom bench at typical) came from that load, not from the macro.

Pair out of saturation at 85 C
   vcasn came from a diode stack whose voltage falls with temperature, while the pair's gates rise and its Vdsat grows. At 85 C the pair had -37 mV of headroom in hold (headroom bench, ``signoff sim`` at typical with ``--at temp=85``). vcasn now follows the hold nodes through a copy of Mc and an lvt follower in the bias cell, and the pair keeps 80 to 95 mV at 85 C in the same run. At slow_hot it keeps at least 57 mV (final signoff run).

Output mirror cascode at 85 C
   Raising the resistor that sets the output mirror's device voltage to 40 um left the diode-side cascode at -26 mV at 85 C. It was set to 33 um, for 108 mV at 27 C and 48 mV at 85 C (headroom bench, ``signoff sim`` at typical with ``--at temp``).

Length sweep under easier conditions than the macro's
   The first two-device sweep held the pair 0.5 V above its tail with four wide fingers, and gave +0.33 % of gm-ratio drift from 27 to 85 C for the chosen lengths. In the macro the pair has 0.4 V across it and narrower fingers, and the gm ratio rose 2.98 % (``make gm-drift``). The sweep now uses the macro's pair voltage and finger widths. No length choice within the plan's limits holds the ratio to 0.1 %, so gain_error_trimmed stays open.
