Length sweep
============

Gain is gm(M1) / gm(Mc) with the switch's signal-dependent charge on top. Mc runs at 600 uA with about 0.5 V of overdrive and a pair device at 300 uA with about half of it, so mobility degradation moves the ratio with temperature. On nfet_01v8 the ratio rose about 3 % from 27 to 85 C at every useful length. On nfet_01v8_lvt it moves much less, but the kit's lvt models are binned in length and finger width, so the drift is uneven in both, and the lengths are chosen in the whole macro.

The sweep (``make sweep-lengths``, ``benches/sweeps/lengths.tcl``) puts each candidate's Mc and pair into the current cell netlists, with the copies of Mc that bias Mf and vcasn following its length and density. For each candidate it runs the trim bench's hold-mode readings at mid codes and +-30 uA at 1.8 V and 27 C and at the four ends of supply and temperature, at tt, ss and ff, and the step bench at slow_hot on the schematic core. It prints each end's gain against 1.8 V and 27 C, the worst of them, the acquisition time, the threshold mismatch of each device (from the kit's mismatch constants, 3.36 mV um for nfet_01v8 and 5.46 for nfet_01v8_lvt) and each device's gate area, which sets its flicker noise.

Result of ``make sweep-lengths`` on commit 66e10f7, before the output mirror was redrawn and the pair drains were lifted to their final level, so the absolute figures differ from the final circuit while the comparison between candidates holds (gain change from 1.8 V and 27 C in %, mid codes):

===============================  =======  ======  =========  ==========  =========  ==========
candidate                        process  gain    1.7 V 0 C  1.7 V 85 C  1.9 V 0 C  1.9 V 85 C
===============================  =======  ======  =========  ==========  =========  ==========
nfet_01v8_1.5_27_6_2_57_12       tt       1.0651  -1.10      +0.99       -1.26      +2.73
nfet_01v8_1.5_27_6_2_57_12       ss       1.0545  -2.01      +0.84       -1.72      +2.95
nfet_01v8_1.5_27_6_2_57_12       ff       1.0756  -0.92      +0.04       -0.95      +2.56
nfet_01v8_lvt_1.5_27_6_4_136_24  tt       1.0609  +0.25      +0.32       -0.06      +0.77
nfet_01v8_lvt_1.5_27_6_4_136_24  ss       1.0617  +0.17      +0.54       -0.11      +0.94
nfet_01v8_lvt_1.5_27_6_4_136_24  ff       1.0554  +0.37      -0.71       +0.25      +0.37
nfet_01v8_lvt_2_30_7_3_69_12     tt       1.0029  +0.20      -0.48       -0.16      +0.73
nfet_01v8_lvt_2_30_7_3_69_12     ss       0.9901  -0.01      -0.38       -0.06      +0.78
nfet_01v8_lvt_2_30_7_3_69_12     ff       1.0126  +0.19      -1.66       +0.22      +0.15
nfet_01v8_lvt_2_30_8_3_69_12     tt       1.0046  +0.41      -0.76       +0.05      +0.42
nfet_01v8_lvt_2_30_8_3_69_12     ss       0.9926  +0.16      -0.60       +0.13      +0.58
nfet_01v8_lvt_2_30_8_3_69_12     ff       1.0136  +0.41      -1.96       +0.44      -0.42
nfet_01v8_lvt_2_30_6_3_69_12     tt       1.0030  +0.00      -0.21       -0.35      +0.99
nfet_01v8_lvt_2_30_6_3_69_12     ss       0.9900  -0.20      -0.17       -0.26      +1.02
nfet_01v8_lvt_2_30_6_3_69_12     ff       1.0130  +0.01      -1.40       +0.04      +0.44
nfet_01v8_lvt_3_42_8_4_112_20    tt       1.0321  -0.25      -0.24       -0.35      +0.54
nfet_01v8_lvt_3_42_8_4_112_20    ss       1.0323  -0.43      -0.35       -0.37      +0.58
nfet_01v8_lvt_3_42_8_4_112_20    ff       1.0289  -0.19      -1.02       -0.07      +0.11
===============================  =======  ======  =========  ==========  =========  ==========

===============================  =======  ======  ==============  ==============  ===========  ===========
candidate                        worst %  acq ns  sigma Vt Mc mV  sigma Vt M1 mV  area Mc um2  area M1 um2
===============================  =======  ======  ==============  ==============  ===========  ===========
nfet_01v8_1.5_27_6_2_57_12       2.95     15.45   0.53            0.31            40           114
nfet_01v8_lvt_1.5_27_6_4_136_24  0.94     21.02   0.86            0.23            40           544
nfet_01v8_lvt_2_30_7_3_69_12     1.66     17.26   0.70            0.38            60           207
nfet_01v8_lvt_2_30_8_3_69_12     1.96     17.26   0.70            0.38            60           207
nfet_01v8_lvt_2_30_6_3_69_12     1.40     17.44   0.70            0.38            60           207
nfet_01v8_lvt_3_42_8_4_112_20    1.02     21.05   0.49            0.26            126          448
===============================  =======  ======  ==============  ==============  ===========  ===========

Candidates are named model, Mc length, width and fingers, pair length, width and fingers. The first row keeps nfet_01v8 at the first circuit's sizes in today's circuit. Longer devices flatten the drift (Mc 42/3 with the pair at 112/4) but put 2.5 pF of gate capacitance on each hold node, and acquisition misses 20 ns at slow_hot. Mc at 30/2 um in seven fingers and the pair at 69/3 um in twelve are used, with the hold capacitors cut to 1.9 pF, because the pair's gate adds about 1 pF. The finger count of Mc alone moves the 1.9 V, 85 C end by several tenths of a percent, which is the models' binning and not a physical effect, so it is not tuned further.

``make gm-drift`` splits each end into the gm ratio and the rest. Result of ``make gm-drift`` on commit 12cd339, in track at mid codes, with the DC gain from +-30 uA:

=======  ===  ====  ========  =======  =======  ======  ======
process  vdd  temp  gm ratio  DC gain  ratio %  gain %  rest %
=======  ===  ====  ========  =======  =======  ======  ======
tt       1.8  27    0.9294    0.9275   +0.00    +0.00   +0.00
tt       1.7  0     0.9320    0.9296   +0.29    +0.23   -0.06
tt       1.7  85    0.9392    0.9327   +1.06    +0.56   -0.50
tt       1.9  0     0.9318    0.9314   +0.26    +0.41   +0.16
tt       1.9  85    0.9389    0.9367   +1.02    +0.98   -0.04
ff       1.8  27    0.9355    0.9336   +0.00    +0.00   +0.00
ff       1.7  0     0.9367    0.9339   +0.13    +0.03   -0.10
ff       1.7  85    0.9492    0.9421   +1.46    +0.90   -0.56
ff       1.9  0     0.9367    0.9366   +0.13    +0.32   +0.20
ff       1.9  85    0.9492    0.9471   +1.46    +1.45   -0.01
=======  ===  ====  ========  =======  =======  ======  ======

The gm ratio rises about 1 % at 85 C. The rest, from the converter's loop gain, the output mirror and the hold-mode pedestal acting on the pair's drain voltage, is negative at 1.7 V and moves with the supply at 85 C. The trimmed gain therefore still misses 0.5 % at some ends, and gain_error_trimmed stays open.

Temperature curve at 1.8 V
--------------------------

After the corner work, the track-mode gain at 1.8 V followed a parabola in temperature with its vertex near 40 C, and ``make gm-drift`` showed that it is the gm ratio. The sizes are therefore chosen on the seven-point curve (0, 14, 27, 40, 55, 70 and 85 C) at ss, tt and ff, and the linear part that the sizes leave is taken out by a temperature coefficient of Is / Ie. Mc stays at 30/2 um in seven fingers. The pair moves into Mc's bin (L of 2 um, fingers between 3 and 5 um wide) at 47.7/2 um in twelve 3.975 um fingers, and its cascodes are unchanged.

``make sweep-curve`` (``benches/sweeps/lengths.tcl curve``) puts each candidate pair into the cells and runs the DC operating point of ``make gm-drift`` (clock held high, mid codes, +-30 uA) at each temperature. Each curve is fitted with a least-squares line, and the residual is the largest distance from it. Result on the cells of commit aeaa241, with the tail sink still a plain copy of the reference (gain change from 27 C in %):

==============================  =======  ===========  ======  ======  ==========  ==========
candidate                       process  gain, 27 C   0 C     85 C    line %/C    residual %
==============================  =======  ===========  ======  ======  ==========  ==========
nfet_01v8_lvt_2_30_7_3_69_12    ss       0.9228       +0.45   +0.38   -0.0010     +-0.26
nfet_01v8_lvt_2_30_7_3_69_12    tt       0.9275       +0.32   +0.84   +0.0058     +-0.29
nfet_01v8_lvt_2_30_7_3_69_12    ff       0.9336       +0.18   +1.24   +0.0123     +-0.31
nfet_01v8_lvt_2_30_7_2_51.4_12  ss       0.9640       -0.16   +1.11   +0.0149     +-0.14
nfet_01v8_lvt_2_30_7_2_51.4_12  tt       0.9668       -0.25   +1.44   +0.0198     +-0.17
nfet_01v8_lvt_2_30_7_2_51.4_12  ff       0.9704       -0.33   +1.66   +0.0234     +-0.17
nfet_01v8_lvt_2_30_7_2_58.8_12  ss       1.0392       -0.14   +1.24   +0.0163     +-0.17
nfet_01v8_lvt_2_30_7_2_58.8_12  tt       1.0419       -0.24   +1.56   +0.0211     +-0.20
nfet_01v8_lvt_2_30_7_2_58.8_12  ff       1.0453       -0.32   +1.77   +0.0245     +-0.20
nfet_01v8_lvt_2_30_7_2_60_14    ss       1.0483       -0.25   +1.42   +0.0197     +-0.16
nfet_01v8_lvt_2_30_7_2_60_14    tt       1.0515       -0.35   +1.77   +0.0249     +-0.19
nfet_01v8_lvt_2_30_7_2_60_14    ff       1.0556       -0.44   +2.01   +0.0289     +-0.20
nfet_01v8_lvt_2_30_7_2_60_16    ss       1.0449       -0.36   +1.56   +0.0225     +-0.15
nfet_01v8_lvt_2_30_7_2_60_16    tt       1.0488       -0.46   +1.95   +0.0283     +-0.18
nfet_01v8_lvt_2_30_7_2_60_16    ff       1.0534       -0.56   +2.24   +0.0329     +-0.19
nfet_01v8_lvt_2_30_7_2_68.6_16  ss       1.1260       -0.35   +1.72   +0.0243     +-0.18
nfet_01v8_lvt_2_30_7_2_68.6_16  tt       1.1295       -0.45   +2.09   +0.0298     +-0.21
nfet_01v8_lvt_2_30_7_2_68.6_16  ff       1.1340       -0.55   +2.35   +0.0340     +-0.22
==============================  =======  ===========  ======  ======  ==========  ==========

Candidates are named as in the first table. The first row is the pair at 69/3 um, outside Mc's bin, whose curve is the parabola. In Mc's bin the curve is monotonic, and what is left about a line is about 0.1 % smaller. It shrinks further as the pair's width falls and its overdrive comes closer to Mc's. The width also sets the gain at mid-code, and 47.7 um keeps the mid-code track-mode gain at 0.927 at tt, where it was, because the hold-mode pedestal lifts hold-mode gain by about 9 % and the gain DAC moves it by only +-5 %. With the pedestal cancelled by dummy switches, the same bin at 55.56 um in twelve 4.63 um fingers gives a track-mode gain of 1.010 at tt (``make gm-drift`` on commit 19eca5b). The pair's gate area falls from 207 to 95 um2, and acquisition at slow_hot is 15.5 ns on the schematic and 16.2 ns with the extracted core (step bench on commit f5b9ed5).

Is / Ie temperature coefficient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tail sink (MN1) takes its gate from its own reference line, so that no converter reference shares it. On that line MP7 sources 240 uA from the reference mirror and MN10 carries what MSUB leaves. MSUB is an nfet_01v8 at L of 2 um, biased near its threshold from a short nfet_01v8_lvt diode (MSD, L of 0.25 um, 48 uA from MP8). Its current rises about 15 % from 27 to 85 C, so Is / Ie falls 1.85 % over the same span, and the gm ratio's rise is cancelled at tt. The line has no filter resistor, and its diode is this strong so that the kick of a step through MN1's gate-drain capacitance dies out within the track phase (Design failures, Acquisition missed against the settled value). When the sweep below was run, the line carried an eighth of today's currents (4.7 uA in MSUB) behind a 12 kOhm filter, with the same ratios and MSUB's gate at the same voltage. The gain DAC's units carry no coefficient, so the slope moves a little with the gain code (a few percent of itself over the codes that process calls for, by hand estimate).

Result of ``make gm-drift`` on commit f5b9ed5 (track-mode gain change from 27 C in %, 1.8 V):

=======  ===========  =====  =====  =====  =====  =====  =====  =====  ========  ==========
process  gain, 27 C   0 C    14 C   27 C   40 C   55 C   70 C   85 C   line %/C  residual %
=======  ===========  =====  =====  =====  =====  =====  =====  =====  ========  ==========
ss       0.9069       +0.33  +0.13  +0.00  -0.08  -0.11  -0.06  +0.06  -0.0032   +-0.14
tt       0.9267       +0.26  +0.10  +0.00  -0.04  -0.01  +0.11  +0.32  +0.0006   +-0.16
ff       0.9442       +0.16  +0.05  +0.00  +0.01  +0.09  +0.26  +0.52  +0.0042   +-0.16
=======  ===========  =====  =====  =====  =====  =====  =====  =====  ========  ==========

The slope of Is / Ie is the same at every process (-1.86, -1.85 and -1.81 % from 27 to 85 C), while the gm ratio's slope rises from ss to ff, so -0.0032 and +0.0042 %/C are left at ss and ff. MSUB's current change in uA per kelvin hardly moves with process, because a process that lowers its threshold raises its current and lowers its relative coefficient together. The shaper's own magnitude does move with process, so Is / Ie at 27 C spreads from 0.949 (ss) to 1.031 (ff) and the track-mode gain from 0.907 to 0.944, which the gain DAC still covers with about 1.9 % to spare before mismatch, with hold-mode gain 9.25 % above track-mode gain.

``benches/sweeps/lengths.tcl tail`` (the second half of ``make sweep-curve``) runs the same curve for other tail shares on the built cells. A subtracted device at L of 4 um follows the process, because its overdrive moves the other way, but it spreads Is / Ie by about +-8.5 % at 27 C, and the track-mode gain by about +-3.9 %, which leaves the gain DAC no room for mismatch. It is therefore not built. Result on commit cb317b3 (the built cells of commit f5b9ed5 with the tail share changed, Is / Ie at 85 C and gain in % from 27 C):

========  =======  =============  ===============  ==========  =====  =====  ========  ==========
variant   process  Is / Ie, 27 C  Is / Ie, 85 C %  gain, 27 C  0 C    85 C   line %/C  residual %
========  =======  =============  ===============  ==========  =====  =====  ========  ==========
unshaped  ss       0.9905         +0.61            0.9248      -0.19  +1.06  +0.0146   +-0.12
unshaped  tt       0.9944         +0.64            0.9278      -0.28  +1.40  +0.0197   +-0.15
unshaped  ff       1.0006         +0.62            0.9314      -0.37  +1.64  +0.0236   +-0.16
l2        ss       0.9488         -1.86            0.9069      +0.33  +0.06  -0.0032   +-0.14
l2        tt       0.9919         -1.85            0.9267      +0.26  +0.32  +0.0006   +-0.16
l2        ff       1.0313         -1.81            0.9442      +0.16  +0.52  +0.0042   +-0.16
l4        ss       0.9061         -1.54            0.8880      +0.23  +0.30  +0.0007   +-0.15
l4        tt       0.9961         -1.94            0.9285      +0.29  +0.27  -0.0005   +-0.17
l4        ff       1.0749         -2.12            0.9618      +0.27  +0.30  +0.0002   +-0.17
l2_l4     ss       0.9167         -1.93            0.8927      +0.33  +0.10  -0.0027   +-0.15
l2_l4     tt       0.9856         -2.11            0.9240      +0.32  +0.21  -0.0014   +-0.17
l2_l4     ff       1.0466         -2.18            0.9504      +0.26  +0.33  +0.0007   +-0.17
========  =======  =============  ===============  ==========  =====  =====  ========  ==========

The variant named l2 is the built one. Its subtracted device is MSUB at L of 2 um, l4 subtracts through an nfet_01v8 at L of 4 um in 4.29 um fingers, and l2_l4 shares the subtraction between both. The shaper itself adds up to 0.02 % of curvature.

Result of ``make gm-drift`` on commit 99c8ebd, with the dummies, the 1.5 pF gate-node capacitors and the tail sink at 580 uA (track-mode gain change from 27 C in %, 1.8 V):

=======  ===========  =====  =====  =====  =====  =====  =====  =====  ========  ==========
process  gain, 27 C   0 C    14 C   27 C   40 C   55 C   70 C   85 C   line %/C  residual %
=======  ===========  =====  =====  =====  =====  =====  =====  =====  ========  ==========
ss       1.0163       +0.46  +0.19  +0.00  -0.12  -0.18  -0.15  -0.03  -0.0058   +-0.18
tt       1.0378       +0.41  +0.16  +0.00  -0.09  -0.11  -0.03  +0.15  -0.0031   +-0.19
ff       1.0563       +0.35  +0.13  +0.00  -0.06  -0.05  +0.07  +0.28  -0.0008   +-0.19
=======  ===========  =====  =====  =====  =====  =====  =====  =====  ========  ==========

Is / Ie falls 1.90, 1.90 and 1.86 % from 27 to 85 C at ss, tt and ff on the same run, so the share still keeps one slope at every process. Every 0 C point lies 0.35 to 0.46 % above 27 C, which is the bend that the trimmed 0 C ends show.

The target was a track-mode gain flat within +-0.10 % from 0 to 85 C at ss, tt and ff. The curvature that remains (+-0.14 to +-0.16 % about the line) exceeds it at every process, and no linear coefficient removes it. Only an Is / Ie made from replicas of a pair device and of Mc at their own currents and overdrives could, and that needs its own review before it is built.

Result of ``make gm-drift`` on commit 159f868, with the half-size dummies, the pair at 51.6/2 um and vcasn's source at L of 8 um (track-mode gain change from 27 C in %, 1.8 V):

=======  ===========  =====  =====  =====  =====  =====  =====  =====  ========  ==========
process  gain, 27 C   0 C    14 C   27 C   40 C   55 C   70 C   85 C   line %/C  residual %
=======  ===========  =====  =====  =====  =====  =====  =====  =====  ========  ==========
ss       0.9735       +0.46  +0.19  +0.00  -0.13  -0.20  -0.19  -0.08  -0.0064   +-0.17
tt       0.9924       +0.43  +0.18  +0.00  -0.12  -0.17  -0.14  +0.00  -0.0052   +-0.18
ff       1.0074       +0.40  +0.16  +0.00  -0.11  -0.15  -0.11  +0.02  -0.0045   +-0.17
=======  ===========  =====  =====  =====  =====  =====  =====  =====  ========  ==========

Is / Ie falls 1.88, 1.88 and 1.83 % from 27 to 85 C at ss, tt and ff. The curve keeps its bend, with every 0 C point 0.40 to 0.46 % above 27 C and the 85 C point within 0.08 % of it, so the trim procedure aims 0.16 % below unity to centre the ends (datasheet, section Trim).

Replica sizes
-------------

A gain master that sets Is / Ie from replicas of Mc and of a pair device needs replicas whose gm follows the main devices' over temperature and process at the same current density and drain levels. ``make replica-sizes`` (``benches/sweeps/replica_sizes.tcl``) holds each device's current and drain, servoes its gate, and prints the main device's gm over the replica's, divided by their width ratio, at 0, 27 and 85 C and ss, tt and ff. Result on commit 159f868 (spread over temperature in %, worst process):

=====================  =================  ========
replica                finger width (um)  spread %
=====================  =================  ========
Mc, 4.286/2, 1 finger  4.286 (Mc's)       0.003
Mc, 8.572/2, 2         4.286 (Mc's)       0.001
Mc, 5.2/2, 1           5.2                0.536
Mc, 7/2, 1             7                  0.656
Mc, 7.5/2, 2           3.75               0.475
pair, 4.3/2, 1         4.3 (the pair's)   0.001
pair, 8.6/2, 2         4.3 (the pair's)   0.000
pair, 5.2/2, 1         5.2                0.434
pair, 7/2, 1           7                  1.119
=====================  =================  ========

A replica follows its main device only at the main device's finger width, and then at any finger count. One finger each (Mc 86 uA, a pair device 27 uA at mid-code) is enough, so the replicas of a gain master cost about 0.25 mW. The gain master itself is not built (Design review, rows H1 to H12).
