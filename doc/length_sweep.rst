Length sweep
============

Gain is gm(M1) / gm(Mc) with the switch's signal-dependent charge on top. Mc runs at 600 uA with about 0.5 V of overdrive and a pair device at 300 uA with about half of it, so mobility degradation moves the ratio with temperature. On nfet_01v8 the ratio rose about 3 % from 27 to 85 C at every useful length. On nfet_01v8_lvt it moves much less, but the kit's lvt models are binned in length and finger width, so the drift is uneven in both, and the lengths are chosen in the whole macro.

The sweep (``make sweep-lengths``, ``benches/sweeps/lengths.tcl``) puts each candidate's Mc and pair into the current cell netlists, with the copies of Mc that bias Mf and vcasn following its length and density. For each candidate it runs the trim bench's hold-mode readings at mid codes and +-30 uA at 1.8 V and 27 C and at the four ends of supply and temperature, at tt, ss and ff, and the step bench at slow_hot on the schematic core. It prints each end's gain against 1.8 V and 27 C, the worst of them, the acquisition time, the threshold mismatch of each device (from the kit's mismatch constants, 3.36 mV um for nfet_01v8 and 5.46 for nfet_01v8_lvt) and each device's gate area, which sets its flicker noise.

Result of ``make sweep-lengths`` @SWEEPRUN@ (gain change from 1.8 V and 27 C in %, mid codes):

@SWEEPTABLE@

Candidates are named model, Mc length, width and fingers, pair length, width and fingers. The first row keeps nfet_01v8 at the first circuit's sizes in today's circuit. Longer devices flatten the drift (Mc 42/3 with the pair at 112/4) but put 2.5 pF of gate capacitance on each hold node, and acquisition misses 20 ns at slow_hot. Mc at 30/2 um in seven fingers and the pair at 69/3 um in twelve are used, with the hold capacitors cut to 1.9 pF, because the pair's gate adds about 1 pF. The finger count of Mc alone moves the 1.9 V, 85 C end by several tenths of a percent, which is the models' binning and not a physical effect, so it is not tuned further.

``make gm-drift`` splits each end into the gm ratio and the rest. @GMRUN@

@GMTABLE@

The gm ratio rises about 1 % at 85 C. The rest, from the converter's loop gain, the output mirror and the hold-mode pedestal acting on the pair's drain voltage, is negative at 1.7 V and moves with the supply at 85 C. The trimmed gain therefore still misses 0.5 % at some ends, and gain_error_trimmed stays open.
