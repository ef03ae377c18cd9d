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
