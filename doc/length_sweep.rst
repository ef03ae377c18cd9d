Length sweep
============

Gain is gm(M1) / gm(Mc). Mc runs at 600 uA with 0.5 V of overdrive and a pair device at 300 uA with about 0.25 V, so mobility degradation and the drain voltage of Mc move the ratio with temperature. The sweep (``make sweep-lengths``, deck ``benches/sweeps/lengths.sp``) holds each device's current with an ideal loop at a fixed drain voltage, Mc's drain at the converter's input node voltage ``vin`` and M1's drain at 0.75 V with its source at 0.25 V, and prints gm(M1) / gm(Mc) at 27 C with its change at 0 and 85 C. Widths are 18 um per um of length for both devices, so the printed ratio is not the gain. The supply does not enter, because the converter holds ``vin`` from a gate-source voltage and not from vdd.

Result of ``make sweep-lengths`` at tt (excerpt):

=====  =======  =======  ======  =========  ==========
vin    Mc L     M1 L     ratio   0 C        85 C
=====  =======  =======  ======  =========  ==========
0.75   1.5      3        0.7420  -0.05 %    +0.53 %
0.75   2        3        0.7376  -0.31 %    +0.96 %
0.80   1.5      3        0.7395  +0.01 %    +0.33 %
0.80   2        3        0.7355  -0.26 %    +0.76 %
0.80   3        3        0.7293  -0.35 %    +0.71 %
0.85   1.5      3        0.7376  +0.05 %    +0.19 %
=====  =======  =======  ======  =========  ==========

Most of the drift comes from Mc's drain voltage: Mc reaches 0.63 V of overdrive at 85 C, so at 0.75 V it is near the edge of saturation. Longer Mc lowers the drift only where its drain has room (L = 6 um with ``vin`` = 0.9 V drifts under 0.05 %), but its gate capacitance then exceeds the 0.5 pF that acquisition allows at the converter's gate node.

Mc is therefore 27/1.5 um and the pair 3 um long, with the input node near 0.78 V at typical. The ratio drifts by +0.33 % from 27 to 85 C, against the 0.1 % that the gain budget gives it. The width ratio of the pair is set in the whole macro for unity hold-mode gain at mid-code, because the switch's signal-dependent charge also raises the gain.
