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

@MISMATCH@
