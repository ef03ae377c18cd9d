Output mirror
=============

The output mirror returns I1 - I2 at iout. It is a cascoded PMOS mirror: M1 and M3 carry I1 from the pair's drain1, and M2 and M4 copy it into drain2, which is iout, where the pair's second drain takes I2 away. Each main device has a poly resistor in its source, so that the copy ratio is set largely by the resistor ratio.

In the plain low-voltage cascode mirror the gate of M1 hangs on drain1, so drain1 sits Vsg(M1) plus the degeneration drop below vdd. At 1.7 V and ss this left the pair cascode Mc1 45 mV short of saturation at +60 uA, and it was the largest supply term of the gain. The mirror's input node is therefore held by a regulating device instead, as the 1 V current-mode chip holds its nodes (Sugimoto, "A 1V operational, 20Ms/s and 57dB of S/N, Current-mode CMOS Sample-and-hold IC", section "Design Concepts for Realizing a 1V operational Video-rate Sample-and-hold IC"):

- MR, a pfet_01v8 with its gate at vss and its body on its own source, sits between drain1 and the mirror gates. drain1 settles at Vsg(MR) at 72 uA, about 0.97 V at 85 C and 1.12 V at 0 C. It does not move with vdd, and the process spread is about 15 mV, because the standard-Vt PMOS threshold varies little between ss and ff.
- The bias cell sinks the 72 uA out of MR's drain (MNG) and takes the same current back out of iout (MNO with its cascode MNOC), so the mirror still forms I1 - I2.
- M1 and M2 move to pfet_01v8, so that the mirror gates sit 0.25 to 0.45 V above vss and MR keeps about 0.5 V across it. Their threshold mismatch constant is 5.86 mV um against 10.89 mV um for pfet_01v8_lvt.
- CC, a 1.6 pF MIM capacitor from drain1 to MR's drain, is the loop's compensation. Without it the regulating loop has 20 deg of phase margin.

MR and the mirror gates form a flipped-voltage-follower loop. The mirror gates are its slow node. The fast node is drain1, whose pole is gm(MR) over the cascodes' drain capacitance. The loop is opened between the ports ``regulator`` (MR's drain) and ``gate`` (the mirror gates), which the level above joins, and the loop bench puts a Tian probe there. No node is self-biased, since every current of the loop comes from iref through the bias cell's mirrors. The sine bench starts from a supply ramp.

The freed voltage was spent in the order of the corner review: drain1 first, so that Mc1 keeps 50 mV at slow_hot, then degeneration. The resistors have four times their former area (57.4 um² against 14.3 um²), and their value grew from about 215 to 330 ohm. More degeneration leaves M1 short at ss, 0 C, +60 uA and the top gain code, where drain1 is highest. The output branch keeps 63 mV or more at every locked corner in every run of the headroom bench, the run at 1.7 V, iout held at 1.0 V, +60 uA and the top gain code included.

vcasp comes from a dense pfet_01v8_lvt diode (MC1, 2.5/0.5 um at 25 uA) between two poly resistors. Less poly makes vcasp move less with the resistor corner, which had left the mirror 3.6 mV at ff, 1.7 V, 85 C with res and cap high.

Sizes
-----

====== ============================= ============= =========================================
device type                          size          purpose
====== ============================= ============= =========================================
R1, R2 res_high_po                   8.2 x 7 um    degeneration, about 330 ohm
M1, M2 pfet_01v8                     130/0.5 um    mirror pair, 13 fingers
M3, M4 pfet_01v8_lvt                 1200/0.5 um   cascodes, Vdsat about 0.1 V
MR     pfet_01v8                     96/0.5 um     holds drain1, own n-well, 8 fingers
CC     cap_mim_m3_1                  28 x 28 um    loop compensation, about 1.6 pF
MNG    nfet_01v8 (bias)              180/4 um      72 uA out of MR's drain
MNO    nfet_01v8 (bias), MNOC 30/0.5 180/4 um      72 uA back out of iout
RC1    res_high_po_0p69 (bias)       L 9 um        vcasp, about 4.5 kohm
MC1    pfet_01v8_lvt (bias)          2.5/0.5 um    vcasp diode at 25 uA
RC2    res_high_po_0p69 (bias)       L 3 um        vcasp, about 1.6 kohm
====== ============================= ============= =========================================

MNG is uncascoded because its drain sits near 0.3 V at ss and 0 C. Its output conductance adds MR's current to the signal, and its length of 4 um keeps that term off the supply.

Results
-------

All figures are from the schematic of the mirror and the bias cell on commit a250839, with the core's extraction where the bench is run by ``signoff sim``.

Headroom (``signoff sim signoff/khold.toml headroom --corner CORNER``), least Vds - Vdsat in mV of each mirror branch over the runs at -60, 0 and +60 uA and the top-code run (+60 uA, gain code 63, iout held at 1.0 V), each read late in track and late in hold:

========== ============ ============= ================ ============================
corner     input branch output branch headroom figure  least device
========== ============ ============= ================ ============================
typical    83.8         86.7          83.8             M1, top code, hold
slow_cold  54.9         63.6          54.9             M1, top code, hold
slow_hot   91.8         89.7          1.0              pair cascode Mc2, -60 uA
fast_hot   105.0        68.4          52.5             pair M1, top code, hold
========== ============ ============= ================ ============================

The input branch is M1, M3, MR and MNG, the output branch M2, M4, MNO and MNOC. At slow_hot Mc1 keeps 80 mV, while the output-side pair cascode Mc2, whose drain is iout held near 0.89 V by the load, has 1 mV at -60 uA. The mirror cannot move iout, so that miss belongs to vcasn and stays open.

The crossings (``signoff sim benches/crossings/khold_crossings.toml headroom``) give the mirror 54.9 and 63.6 mV at ss, 1.7 V, 0 C, 116.4 and 67.9 mV at ff, 1.7 V, 85 C, 113.5 and 57.9 mV at ff, 1.7 V, 85 C with res and cap high (row crossing_ff_rc_high, 3.6 mV before), and 51.3 and 58.6 mV at ss, 1.7 V, 0 C with res and cap low. The headroom figure at the two ff crossings is 39.8 and 44.0 mV, from the pair M1 and Mc2.

The regulating loop's phase margin (``signoff sim signoff/khold.toml loop``, figure ``loop.mirror_pm_deg``, row mirror_loop_stable) is the worst of hold at zero input and track at -60, 0 and +60 uA:

========== ============
corner     margin (deg)
========== ============
typical    56.1
slow_cold  57.8
slow_hot   57.0
fast_hot   53.9
========== ============

When the regulated mirror was built, acquisition at slow_hot read 17.2 ns against 18.4 ns with the plain mirror, judged then against the end of the same track phase, because the mirror gates of the shorter M1 and M2 carry less capacitance.

Track-mode DC gain over the supply (``make supply-sweep``, ``benches/sweeps/supply.tcl``, clock held high, mid codes, +-30 uA, schematic core), change from 1.8 V at each temperature in %:

======= ==== ========== ======= =======
process temp gain 1.8 V 1.7 V   1.9 V
======= ==== ========== ======= =======
ss      0    0.92763    -0.003  +0.003
ss      27   0.92317    -0.016  +0.009
ss      85   0.92624    -0.123  +0.029
tt      0    0.93081    +0.002  +0.006
tt      27   0.92748    -0.017  +0.014
tt      85   0.93452    -0.146  +0.048
ff      0    0.93501    -0.002  +0.011
ff      27   0.93288    -0.025  +0.020
ff      85   0.94359    -0.164  +0.059
======= ==== ========== ======= =======

The plain mirror gave -0.43 % at ss, 85 C and -0.27 % at tt, 85 C on the same sweep. The target of +-0.05 % is met at 0 and 27 C and missed at 85 C. With the mirror alone on its own supply, 1.7 V moves the gain by -0.015, -0.042 and -0.062 % at 85 C at ss, tt and ff, and 1.9 V by +0.018, +0.021 and +0.024 %. The rest of the 85 C figure comes from the bias cell outside the vcasp chain, which moves the difference current of the pair itself (-0.11 % at tt, 85 C, 1.7 V).

Result of ``make supply-sweep`` on commit 99c8ebd, with the dummies, the gate-node capacitors and the tail sink at 580 uA (change from 1.8 V in %):

======= ==== ========== ======= =======
process temp gain 1.8 V 1.7 V   1.9 V
======= ==== ========== ======= =======
ss      0    1.02097    -0.002  -0.000
ss      27   1.01625    -0.020  +0.008
ss      85   1.01593    -0.139  +0.032
tt      0    1.04214    +0.005  +0.001
tt      27   1.03784    -0.020  +0.013
tt      85   1.03940    -0.163  +0.053
ff      0    1.05995    +0.004  +0.006
ff      27   1.05630    -0.024  +0.018
ff      85   1.05925    -0.173  +0.062
======= ==== ========== ======= =======

The 85 C figure at 1.7 V is slightly larger than before the gate-node capacitors and the wider tail sink, and the target is still missed there.

The bias branch that lost its margin was vcasn's source MP5, uncascoded 0.33 V below vdd. At L of 2 um its current fell with the supply, and vcasn with it, and vcasn sets the pair's drain voltage, to which the gm ratio is sensitive. MP5 is now 115.2/8 um, for a higher output resistance. It also puts vcasn lower, 1.316 V at typical against 1.366 V before (``make core-bias`` on commit 159f868 and the levels of the pedestal bench before it). Result of ``make supply-sweep`` on commit 159f868 (change from 1.8 V in %):

======= ==== ========== ======= =======
process temp gain 1.8 V 1.7 V   1.9 V
======= ==== ========== ======= =======
ss      0    0.97796    +0.025  -0.013
ss      27   0.97351    +0.021  -0.008
ss      85   0.97271    -0.063  +0.006
tt      0    0.99665    +0.026  -0.009
tt      27   0.99236    +0.012  -0.002
tt      85   0.99237    -0.080  +0.021
ff      0    1.01144    +0.021  -0.003
ff      27   1.00741    +0.001  +0.006
ff      85   1.00763    -0.103  +0.033
======= ==== ========== ======= =======

The move at 1.7 V and 85 C is about halved, and the target of +-0.05 % is still missed there at every process.

``make vcasp-sweep`` forces vcasp at one locked corner and prints the margins of M1 and M3. At slow_hot both keep 50 mV from vcasp 0.567 to 0.731 V, and the bias cell gives 0.665 V (least margin 104 mV). At fast_hot the window is 0.692 to 1.176 V, and the bias cell gives 1.090 V (122 mV).
