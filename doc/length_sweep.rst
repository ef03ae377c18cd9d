Length sweep
============

Gain is gm(M1) / gm(Mc). Mc runs at 600 uA with 0.5 V of overdrive and a pair device at 300 uA with about 0.25 V, so mobility degradation and the drain voltage of Mc move the ratio with temperature. The sweep (``make sweep-lengths``, deck ``benches/sweeps/lengths.sp``) holds each device's current with an ideal loop at a fixed drain voltage, Mc's drain at the converter's input node voltage ``vin`` and M1 0.42 V above a 0.23 V tail, as in the macro. Widths follow the design's W/L (18 for Mc, 28.5 for the pair) and finger widths (4.5 and 5.7 um). It prints gm(M1) / gm(Mc) at 27 C with its change at 0 and 85 C. The supply does not enter, because the converter holds ``vin`` from a gate-source voltage and not from vdd.

Result of ``make sweep-lengths`` at tt:

=====  =======  =======  ======  =========  ==========
vin    Mc L     M1 L     ratio   0 C        85 C
=====  =======  =======  ======  =========  ==========
0.787  1        2        0.9735  -0.49 %    +1.30 %
0.787  1        3        0.9717  -0.37 %    +1.21 %
0.787  1.5      2        0.9617  -0.77 %    +2.12 %
0.787  1.5      3        0.9599  -0.65 %    +2.03 %
0.787  2        2        0.9618  -1.03 %    +2.46 %
0.85   1        3        0.9679  -0.31 %    +1.02 %
0.85   1.5      2        0.9586  -0.72 %    +1.93 %
=====  =======  =======  ======  =========  ==========

The first version of this sweep held M1's drain at 0.75 V over a 0.25 V tail and used four fingers per device. It showed +0.33 % at 85 C for Mc at 1.5 um and the pair at 3 um, and the lengths were chosen from it. In the macro the pair has only 0.4 V across it, and the ratio moves six times as much. The whole macro agrees with the corrected sweep: ``make gm-drift`` (deck ``benches/sweeps/gm_drift.sp``, the macro in track at zero input, tt) reads gm(M1) / gm(Mc) of 0.9421, 0.9526 and 0.9810 at 0, 27 and 85 C, -1.10 % and +2.98 % about 27 C.

Mc is 27/1.5 um and the pair 57/2 um, the pair shortened from 3 um for acquisition. No length pair in the sweep stays within the 0.1 % that the gain budget gives the ratio. The smallest drift is with Mc at 1 um, which the plan's flicker-noise limit (1.5 um at the least) rules out. The gain row after trim is open for this reason.
