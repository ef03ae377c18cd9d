Dummy sweep
===========

The PMOS half of each sample switch (120/0.35 um, pfet_01v8_lvt) leaves a channel charge on its hold node that follows the signal, and only its constant part is common mode at the pair. Without a dummy, hold-mode gain is 9 % above track-mode gain. Each hold node therefore carries a PMOS dummy (pfet_01v8_lvt 60/0.35 um, four 15 um fingers, gate on track, source and drain on the hold node, well on vdd), which turns on after the switch opens and takes back the hold side's share of the switch's channel charge. The dummies are drawn outside the switches, mirrored about the core's vertical axis like them.

The sweep (``make dummy-sweep``, ``benches/sweeps/dummy_sweep.tcl``) runs the whole macro on the schematic cells at mid codes with the clock running and the input at +30 and -30 uA, scheduled as the trim bench schedules its points. Hold-mode gain is read as the trim bench reads it (iout averaged over the second half of the fifth hold phase after the change), and track-mode gain from iout averaged from 5 to 0.5 ns before the falling clock edge that opens the same hold phase. It prints both gains and their ratio at 1.8 V and 27 C and the change of the ratio at the four ends of supply and temperature, at ss, tt and ff. The target is a change within ±0.08 % at every end and process.

The decks integrate by gear. With trapezoidal integration iout rings by about 0.3 uA from one time step to the next in track at 85 C, which moved the track reading by up to 0.5 % and the hold reading by about 0.07 %.

Result
------

Result of ``make dummy-sweep`` on commit e32012e (hold / track less one at 1.8 V and 27 C, then its change at each end, in %):

=======  =================  =========  ==========  =========  ==========
process  hold / track - 1   1.7 V 0 C  1.7 V 85 C  1.9 V 0 C  1.9 V 85 C
=======  =================  =========  ==========  =========  ==========
ss       -1.66              -0.012     +0.185      -0.121     +0.128
tt       -1.82              +0.070     +0.210      -0.045     +0.123
ff       -1.96              +0.116     +0.161      -0.144     +0.247
=======  =================  =========  ==========  =========  ==========

The target is missed at the 85 C ends at every process and at 1.9 V and 0 C at ss and ff. The worst change is +0.25 % (ff, 1.9 V, 85 C), against -0.54 % without dummies. With the dummies the hold-mode gain at mid codes falls from 1.007 to 0.911 at tt, outside the gain trim range, so the pair's width ratio must be centred again. A trial with M1 and M2 at 84 um restores 1.009 and the typical sine run to 1.75 % (schematic core), and moves acquisition at slow_hot on the schematic from 18.34 to 19.14 ns.

Candidates
----------

Each candidate was run with the same script on a netlist folder holding the change (``tclsh benches/sweeps/dummy_sweep.tcl -cells FOLDER``), at tt. The first six rows start from the cells of commit 450626e, and the rows marked as above from those of commit d445d20 (dummy 90/0.35 and a track driver without MPX, so that the NMOS halves turn off first). The last two rows are the committed circuit.

==================================================================  =================  =========  ==========  =========  ==========
candidate                                                           hold / track - 1   1.7 V 0 C  1.7 V 85 C  1.9 V 0 C  1.9 V 85 C
==================================================================  =================  =========  ==========  =========  ==========
no dummy (circuit before the dummies)                               +9.03              -0.054     -0.377      -0.538     +0.019
dummy 84/0.35                                                       -0.40              +0.004     +0.071      -0.507     +0.127
dummy 90/0.35                                                       -1.02              +0.010     +0.067      -0.504     +0.116
dummy 90/0.35, NMOS halves removed                                  -1.06              -0.020     +0.005      -0.362     +0.140
dummy 90/0.35, switch well on its input                             -1.30              +0.072     -0.492      -0.059     -0.097
dummy 90/0.35 with its well on the hold node, switch well on input  +1.07              -0.137     +0.133      -0.518     +0.409
dummy 90/0.35, track driver without MPX (NMOS halves off first)     -0.97              -0.033     +0.092      -0.391     +0.178
as above, input-side dummies 60/0.35 on track                       -1.14              -0.000     +0.089      -0.379     +0.164
as above, constant Vsg (bootstrapped gate), dummy 20/0.35           +0.26              -0.076     +0.108      -0.364     +0.129
as above, MPB 8 um (slower track_b rise)                            -0.33              -0.120     +0.850      -0.367     +0.555
as above, MPB 32 um                                                 -1.50              -0.004     +0.218      -0.290     +0.129
as above, MPB 64 um                                                 -1.74              -0.020     +0.155      -0.173     +0.045
as above, MPB 128 um                                                -1.72              +0.005     +0.067      -0.144     +0.132
as above, 2 pF at each converter output (diagnostic only)           -2.95              +0.009     -0.017      +0.073     +0.001
committed: MPB 96 um, ss                                            -1.66              -0.012     +0.185      -0.121     +0.128
committed: MPB 96 um, ff                                            -1.96              +0.116     +0.161      -0.144     +0.247
==================================================================  =================  =========  ==========  =========  ==========

With the committed track driver the width was swept at all three processes (worst change over the four ends, in %, and hold-mode gain at mid codes, tt, 1.8 V, 27 C):

=====================================  ================  =====  =====  =====  ===============
dummy                                  hold / track - 1  ss     tt     ff     hold-mode gain
=====================================  ================  =====  =====  =====  ===============
none                                   +8.15             -0.51  -0.22  -0.91  0.999
15/0.35                                +6.36             -0.45  -0.20  -0.39  0.983
30/0.35                                +4.63             -0.39  -0.19  -0.37  0.968
60/0.35                                +1.31             -0.28  +0.20  +0.16  0.938
90/0.35 (committed)                    -1.82             +0.19  +0.21  +0.25  0.911
90/0.35, NMOS halves at 0.42 um        -1.92             +0.18  +0.16  +0.27  0.910
90/0.35, pair at 84 um (M1 and M2)     -1.60                    +0.22         1.009
=====================================  ================  =====  =====  =====  ===============

The dummy matters little at tt but halves the worst end at ss and ff, so it stays near 0.75 of the switch.

The bootstrapped gate was a schematic trial only (a 2 pF MIM per switch charged from in_replica in hold and placed between the input and the PMOS gate in track). MPB 128 um at ss and ff reads up to +0.22 and +0.27 %, no better than 96 um.

What is left
------------

The dummy width sets the ratio at 1.8 V and 27 C and hardly moves the ends. Neither the NMOS halves, nor a constant Vsg, nor dummies on the input side remove the move at 1.9 V and 0 C or at 85 C. A 2 pF capacitor at each converter output does, to within ±0.08 % at every end. The move therefore comes from the converter's output at the sampling edge, not from the switch's channel charge. The charge that the switch releases on the input side kicks the converter's output by 50 to 80 mV within 0.5 ns, the kick differs between the signal converter and the replica with the signal current (1/gm(Mc) and the loop's bandwidth), and the part of it that reaches the hold node before the switch is fully off depends on the edge rate. A faster track_b rise shortens that window, which is why MPB was widened. A capacitor at the converter output costs acquisition (2 pF adds about 1 ns to the time constant), so it is not a fix.

Final circuit
-------------

With 1.5 pF at each converter gate node, the pair at 55.56/2 um and the tail at 580 uA, ``make dummy-sweep`` on commit a6d86de reads (hold / track less one at 1.8 V and 27 C, then its change at each end, in %):

=======  =================  =========  ==========  =========  ==========
process  hold / track - 1   1.7 V 0 C  1.7 V 85 C  1.9 V 0 C  1.9 V 85 C
=======  =================  =========  ==========  =========  ==========
ss       -2.95              +0.004     -0.080      +0.136     -0.030
tt       -3.36              -0.017     +0.028      +0.063     +0.075
ff       -3.76              -0.052     +0.194      +0.009     +0.226
=======  =================  =========  ==========  =========  ==========

The target of ±0.08 % is met at tt and missed at ss (1.9 V and 0 C) and ff (85 C).

Half-size dummies
-----------------

The excess at ff and 85 C was not the hold-node difference but the pair. With 90/0.35 um dummies the sampling edge leaves both hold nodes a few tens of mV low at ff, the tail follows, and the tail sink, which runs close to triode, loses part of its current in hold. The pair's gm falls with it, less at 85 C than at 27 C, so hold-mode gain rises against track-mode gain at 85 C. The common-mode step and the signal-dependent charge both vanish near a dummy of half the switch. The dummies are therefore 60/0.35 um, and the pair is 51.6/2 um (twelve 4.3 um fingers, Mc's finger width) to keep the mid-code gain. ``make dummy-sweep`` on commit 159f868 reads:

=======  =================  =========  ==========  =========  ==========
process  hold / track - 1   1.7 V 0 C  1.7 V 85 C  1.9 V 0 C  1.9 V 85 C
=======  =================  =========  ==========  =========  ==========
ss       +0.21              -0.040     -0.005      +0.006     +0.041
tt       +0.27              -0.029     -0.008      -0.012     +0.025
ff       +0.32              -0.018     +0.020      -0.013     +0.053
=======  =================  =========  ==========  =========  ==========

The target of ±0.08 % is met at every end and process on the schematic core. With the pedestal's common-mode part gone, the pedestal row no longer sees a missing hold-capacitor unit, so the core has a row of its own for it (hold_balance, in the datasheet).
