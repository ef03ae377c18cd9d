Corner runs
===========

These runs are make targets outside CI. Their figures are on the schematic blocks with the extracted core, as in the signoff run.

Crossings of the ranges
-----------------------

``make crossings`` runs the step, loop, noise, headroom and power benches once at four corners that the locked set does not hold, from the configuration ``benches/crossings/khold_crossings.toml``. The core's own pedestal bench is not part of it. Result on commit 23e85e5 (converter loop and mirror loop phase margins, the worse clock state and input of each):

================================  ======  ==========  ==========  ===========  =========  ========  ==============  =====
corner                            acq ns  conv. PM    mirror PM   S/N hold dB  S/N track  headroom  least device    mW
================================  ======  ==========  ==========  ===========  =========  ========  ==============  =====
ss, 1.7 V, 0 C, R and C high      16.44   76.3        58.0        49.51        53.24      50.9      mirror M1       4.97
ff, 1.7 V, 85 C, R and C low      16.60   76.1        53.7        48.49        52.33      67.9      MNO             5.12
ff, 1.7 V, 85 C, R and C high     19.00   77.9        57.2        48.93        52.38      59.5      mirror M4       5.08
ss, 1.7 V, 0 C, R and C low       14.43   74.2        54.4        49.01        53.17      48.4      mirror M1       5.00
================================  ======  ==========  ==========  ===========  =========  ========  ==============  =====

With each step 14 ns ahead of the track phase, acquisition, both loops, hold-mode S/N and power hold at every crossing. Acquisition is judged against the value that the output settles to at the new input, as in the signoff run. The crossings have not been run with the steps that end at the start of the track phase, which miss acquisition at slow_hot itself. The headroom row misses only at ss and cold with R and C low, where the mirror's main device M1 is short at +60 uA and the top gain code, with drain1 at Vsg of the regulating device MR, as at slow_cold. That case is open in ``signoff/pending``.

Result on commit 159f868, before the bias lines changed, with acquisition judged against the end of the same track phase: acquisition 15.73, 15.80, 17.83 and 13.84 ns and headroom 50.5, 67.9, 59.4 and 47.9 mV in the order above.

Result on commit 99c8ebd, before the half-size dummies and the lower vcasn: headroom 49.5, 67.9, 44.0 and 46.9 mV in the order above.

Earlier result, on commit 24c8dee (before the regulated mirror): headroom -30.6, 44.8, 3.6 and 19.4 mV at the four crossings in the order above.

Bias lines after a step
-----------------------

A full-scale step moves the pair's common mode, the tail and iout, and kicks the gate lines that see them through a gate-drain capacitance. The step bench prints how far each line still sits from its settled value when the track phase after the step ends. ``make bias-lines`` (``benches/sweeps/bias_lines.tcl``) runs the step bench at slow_hot on the cells as built and again with several times the decoupling on vcasp, then on vcasn, each added as a kit MOS capacitor at the top level (schematic core, so its times sit about 1 ns below the signoff run's). Result on commit 23e85e5 (acquisition, then each line's distance from its settled value at the end of the track phase, the worse step):

========  =======  =======  ========  ========  =========  ===========  =======
variant   rise ns  fall ns  vcasn mV  vcasp mV  tail mV    mirror mV    casc mV
========  =======  =======  ========  ========  =========  ===========  =======
built     17.43    18.54    +0.412    +3.679    -0.012     -0.050       +0.078
vcasp     17.43    18.55    +0.412    +0.416    -0.012     -0.097       +0.078
vcasn     17.25    18.60    +0.114    +3.679    -0.013     -0.048       +0.078
========  =======  =======  ========  ========  =========  ===========  =======

The tail sink's line, the mirror gate and the converters' cascode line (casc, the signal converter's) are within a tenth of a millivolt. vcasp keeps 3.7 mV, but a ninth of it changes acquisition by 0.01 ns, because the mirror's cascodes only pass the currents that M1 and M2 set. vcasn's residue moves acquisition by less than 0.2 ns either way.

Mismatch
--------

``make mismatch`` runs the trim bench on 100 fixed-seed mismatch samples at typical and ``benches/mismatch.tcl`` reads each sample's figures. Result on commit 24c8dee (the circuit of the CI run of 12cd339), mean and sample standard deviation:

=============================  ========  =======  ========  =========
figure                         mean      sigma    least     greatest
=============================  ========  =======  ========  =========
untrimmed offset (uA)          +0.15     3.76     -9.13     +7.63
untrimmed gain error (%)       +0.62     0.45     -0.39     +1.81
Is / Ie (tail sink over Mc)    0.8986    0.0049   0.8850    0.9107
gain error after trim (%)      +1.11     0.14     +0.82     +1.48
offset after trim (uA)         -0.08     0.85     -1.53     +1.73
gain at 1.7 V, 0 C (%)         +0.24     0.11     0.00      +0.48
gain at 1.7 V, 85 C (%)        +0.07     0.18     -0.46     +0.70
gain at 1.9 V, 0 C (%)         -0.18     0.11     -0.48     +0.17
gain at 1.9 V, 85 C (%)        +1.11     0.14     +0.82     +1.48
offset at 1.7 V, 85 C (uA)     -0.31     0.53     -1.50     +0.98
offset at 1.9 V, 85 C (uA)     +0.24     0.57     -0.93     +1.73
=============================  ========  =======  ========  =========

The untrimmed offset is 11.3 uA at 3 sigma against the 6 uA budget, and the Is / Ie ratio 1.64 % at 3 sigma against 1.5 %. Three samples miss the 1.5 uA offset after trim, all at 85 C or at 1.7 V and 0 C, which is the drift of the untrimmed offset after a 27 C trim. Every sample misses the gain limit at 1.9 V and 85 C only. Both budgets are listed as open in ``signoff/pending``.

The run was made again on the final circuit (``make mismatch`` on commit 75322eb, 23 min 39 s on 8 cores, trim bench by gear):

=============================  ========  =======  ========  =========
figure                         mean      sigma    least     greatest
=============================  ========  =======  ========  =========
untrimmed offset (uA)          +1.97     4.16     -7.80     +11.00
untrimmed gain error (%)       +1.11     0.83     -0.51     +3.09
Is / Ie (tail over Mc)         0.9605    0.0170   0.9269    1.0090
gain error after trim (%)      +0.46     0.06     +0.34     +0.61
offset after trim (uA)         -0.05     0.96     -1.78     +1.74
gain at 1.7 V, 0 C (%)         +0.40     0.06     +0.24     +0.52
gain at 1.7 V, 85 C (%)        +0.04     0.08     -0.18     +0.23
gain at 1.9 V, 0 C (%)         +0.46     0.06     +0.30     +0.61
gain at 1.9 V, 85 C (%)        +0.27     0.08     +0.03     +0.50
offset at 1.7 V, 85 C (uA)     -0.36     0.61     -1.78     +0.97
offset at 1.9 V, 85 C (uA)     +0.18     0.67     -1.54     +1.74
=============================  ========  =======  ========  =========

The trimmed ends now have a sigma of 0.06 to 0.08 % (0.14 to 0.18 % before), and 23 of 100 samples miss the gain limit, all at the 0 C ends, where every sample reads high. 8 of 100 miss the offset limit. The untrimmed offset is 12.5 uA at 3 sigma and Is / Ie 5.3 % at 3 sigma, both further from their budgets than before, because the pair's area fell and the tail's near-threshold share (MSUB, MSD) adds its own mismatch (Design review, rows F3 and F6).

The run was made again on commit 0106599, with the half-size dummies, vcasn's source at L = 8 um, the trim aimed 0.16 % below unity and the centred tail (``make mismatch``, about 30 min on 8 cores, trim bench by gear):

=============================  ========  =======  ========  =========
figure                         mean      sigma    least     greatest
=============================  ========  =======  ========  =========
untrimmed offset (uA)          +2.14     4.28     -8.63     +15.07
untrimmed gain error (%)       -0.13     0.72     -2.18     +1.40
Is / Ie (tail over Mc)         0.9653    0.0155   0.9226    1.0022
gain code                      32.6      5.8      20        49
gain error after trim (%)      +0.07     0.31     -0.44     +0.44
offset after trim (uA)         -0.16     1.05     -2.16     +1.71
gain at 1.7 V, 0 C (%)         +0.29     0.06     +0.16     +0.44
gain at 1.7 V, 85 C (%)        -0.27     0.06     -0.44     -0.13
gain at 1.9 V, 0 C (%)         +0.26     0.05     +0.14     +0.39
gain at 1.9 V, 85 C (%)        -0.14     0.07     -0.30     +0.01
offset at 1.7 V, 85 C (uA)     -0.50     0.71     -2.16     +1.07
offset at 1.9 V, 85 C (uA)     +0.04     0.79     -2.16     +1.71
=============================  ========  =======  ========  =========

Every sample now meets the gain limit after trim, the gain codes stay within 20 to 49, and the trimmed ends keep a sigma of 0.05 to 0.07 %. Is / Ie spreads 4.80 % at 3 sigma against the 1.5 % budget, from the tail share's near-threshold devices, and the untrimmed offset 12.8 uA at 3 sigma against 6 uA. 13 of 100 samples miss the offset limit after trim, mostly at 85 C.

Mismatch by device
------------------

``make mismatch-devices`` (``PROCESS=tt`` unless given) runs the trim bench once with no mismatch and once for each listed device with that device's own kit mismatch term set to +1 sigma, every other device nominal. The core is its schematic. The figures are read at mid codes, so that no trim step lands in a change: the offset and gain at 1.8 V and 27 C, and each end's gain and offset less those, which is the drift that a trim at 27 C leaves. Each group's figure is the root sum of squares of its devices' changes, so it is one sigma of that group. The poly resistors carry two mismatch terms (body and head), both moved together, so their rows err high by up to 41 %. Result at tt on commit 84f856d, the circuit of the signoff run of dd3a404:

====================  ===========  =============  =============  ============  ============
group (1 sigma)       offset (uA)  gain drift,    offset drift,  gain drift,   offset drift,
                                   1.7 V 85 C %   1.7 V 85 C uA  1.9 V 85 C %  1.9 V 85 C uA
====================  ===========  =============  =============  ============  ============
Mc, both converters   2.11         0.070          0.295          0.047         0.267
converter sources     1.43         0.043          0.144          0.108         0.117
pair                  1.00         0.009          0.132          0.043         0.136
output mirror MOS     1.57         0.013          0.136          0.005         0.131
mirror resistors      1.73         0.047          0.097          0.109         0.096
tail and its diode    0.02         0.056          0.009          0.109         0.017
converter references  0.00         0.022          0.003          0.001         0.012
bias PMOS mirrors     0.42         0.092          0.045          0.040         0.042
====================  ===========  =============  =============  ============  ============

The untrimmed offset sums to 3.6 uA at one sigma, as the 100-sample run reads (3.76 uA). Mc carries the largest share, then the output mirror's resistors and transistors, the converters' PMOS sources and the pair. The offset's drift to 85 C is carried by the same groups in the same order, 0.40 uA at one sigma together. The gain's drift at 1.9 V and 85 C, 0.20 % at one sigma together, is carried by three groups of about 0.11 % each: the tail mirror's diode (XMN0, not the tail sink XMN1, whose own mismatch moves it by 0.002 %), the diode-side mirror resistor XR1, and the converters' PMOS sources, of which the replica's Ie - Ib source carries 0.072 %. At 1.7 V and 85 C the largest share is the bias cell's PMOS source XMP1 (0.081 %), which feeds the NMOS reference bank's cascode line. The full table, with each device, is printed by the target.
