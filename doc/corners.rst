Corner runs
===========

These runs are make targets outside CI. Their figures are on the schematic blocks with the extracted core, as in the signoff run.

Crossings of the ranges
-----------------------

``make crossings`` runs the step, loop, noise, headroom and power benches once at four corners that the locked set does not hold, from the configuration ``benches/crossings/khold_crossings.toml``. The core's own pedestal bench is not part of it. Result on commit 24c8dee (the circuit of the CI run of 12cd339):

================================  =========  =========  =============  ===========  ========  ===========  =====
corner                            acq ns     PM deg     S/N hold dB    S/N track    headroom  least group  mW
================================  =========  =========  =============  ===========  ========  ===========  =====
ss, 1.7 V, 0 C, R and C high      15.50      57.4       49.79          54.00        -30.6     core         3.80
ff, 1.7 V, 85 C, R and C low      16.18      62.8       49.00          53.38        44.8      core         3.89
ff, 1.7 V, 85 C, R and C high     17.79      62.7       49.40          53.43        3.6       mirror       3.86
ss, 1.7 V, 0 C, R and C low       14.02      57.4       49.36          53.94        19.4      core         3.82
================================  =========  =========  =============  ===========  ========  ===========  =====

Acquisition, loop stability, hold-mode S/N and power hold at every crossing. The headroom row misses at three of them. At ss and cold the pair cascode is short at +60 uA, as at the locked slow corners. With fast transistors and high poly resistance, the output mirror's cascode bias moves to the edge of its window: vcasp comes from a diode under a 10 kOhm poly resistor, whose drop grows with the resistance while the fast devices need less. That case is kept as an open item in ``signoff/pending``.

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
