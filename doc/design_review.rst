Design review
=============

The plan was reviewed before any circuit existed, from the specification and the plan alone, by working concrete cases through it: headroom, range, stability and start-up at the worst corner with real loads, and the budgets recomputed. Each row is a failing case that was shown, with the fix that the plan carries and the run or row that covers it. Figures in the failing cases are hand estimates from the kit's model cards. A second reading of the plan added R13. R14 is a change made during the first circuit, reviewed in the same way. Rows D1 to D5 are the review of the changes after the first circuit, R15 and R16 are changes made while closing the corners, and R17 one made after acquisition was judged against the settled value. Rows E1 to E5 are the review of the changes after the corner work, and rows F1 to F7 the review of those changes as built. Rows H1 to H12 are the review of the first design of the chopped gm-ratio loop (the gain master), read from the specification and the plan with its design page before anything was built, with figures from the reviewer's own small transients of the master's front end. Two prototypes built outside the macro after the review confirmed H1, H2 and H9 and missed the balance (Design failures), so no gain master is built yet. R13 was confirmed on the tail sink alone (``make tail-drift``): a 2.5 mV threshold shift leaves it 4.0 % low at 27 C and 3.6 % low at 85 C.

.. list-table::
   :header-rows: 1
   :widths: 5 45 9 25 16

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Only the signal switch sees the signal, so its signal-dependent channel charge raises hold-mode gain by 2.5 to 3.5 %. With the pair at exactly twice the converter's width and +3.5 % of corner spread, untrimmed gain reaches +7 %, outside the gain DAC's -5.1 %.
     - serious
     - Injection budgeted. The pair's width is set for unity hold-mode gain at mid-code with the injection included. The model's pedestal is a function of input.
     - untrimmed gain printed by the trim bench (gain_untrimmed_pct) at every corner and sample; model_agreement once the model exists
   * - R2
     - nfet_01v8_lvt in the switch has Vth of about 0.70 to 0.75 V at the 1.05 V switch node, so it is off at 1.7 V and slow_cold and barely on at 1.8 V. A wide NMOS would move trimmed gain by -0.4 to -1.35 % between 1.8 and 1.7 V.
     - serious
     - The PMOS half (120 um) carries the conduction. The NMOS half is 5 um.
     - trim bench readings at 1.7 and 1.9 V, row gain_error_trimmed
   * - R3
     - The converter device at 0.5 V overdrive loses more gm to mobility degradation than the pair at 0.25 V. Gain at mid-code is 1.034 to 1.088 for lengths of 4 to 1 um, and moves +1 to +3.2 % from 27 to 85 C, against 0.5 % after trim.
     - serious
     - Lengths from a two-device sweep: Mc 1.5 um and the pair 3 um, input node near 0.78 V. The pair was then shortened to 2 um for acquisition. The first sweep held the pair at an easier drain voltage than the macro's. Corrected, it gives +2.1 % from 27 to 85 C for these lengths, and the macro reads +2.98 % (``make gm-drift``), against the 0.1 % aimed at. gain_error_trimmed is open.
     - ``make sweep-lengths`` and ``make gm-drift`` (recorded in the length sweep page); trim bench at 0 and 85 C
   * - R4
     - With body effect the tail sits at 0.19 to 0.26 V, so no cascoded tail fits. pfet_01v8 (abs Vth about 1.07 V) in the output mirror would put drain1 at 0.35 to 0.42 V at 1.7 V, below the 0.62 V that the NMOS stack needs.
     - serious
     - Uncascoded tail sink and gain DAC units with Vdsat at most 0.14 V. Output mirror on pfet_01v8_lvt.
     - headroom row at every corner
   * - R5
     - Acquisition misses 20 ns. 1/gm is 490 to 540 ohm at 85 C, the MIM grows 12 % at cap high, and the gate node sits behind 1/gm, for 20.8 to 22.9 ns at slow_cold, fast_hot and ss/1.7 V/85 C.
     - serious
     - Budget closed at slow_hot with every capacitance, slow_hot added as a fourth corner. 4 pF took 19.1 ns at typical in a hand run with stand-in bias cells, and 3.4 pF took 20.2 ns at slow_hot in the first signoff run, so the MIM is 3.0 pF (39 x 39 um), for 19.5 ns at slow_hot (signoff run).
     - acquisition row at four corners
   * - R6
     - In hold the converter loop loses the hold capacitor. With 1.2 pF at the input node its phase margin needs gm(Mf) of about 5.8 mS, or 1 to 2 pF at ``out``, which would break acquisition. Below about 120 uA of Ib, Mf cuts off on a full-scale step.
     - serious
     - Ib of 450 uA through Mf at 144/0.5 um, no capacitor at ``out``.
     - converter_loop_stable row in both clock states at every corner; step bench
   * - R7
     - Mismatch in the kit is threshold only, so current-ratio offsets drift with gm/I like the pair's (-14 % NMOS, -9 % PMOS from 27 to 85 C). An 11.7 uA untrimmed sample reads 1.6 uA at 85 C after trim, over 1.5 uA.
     - serious
     - Untrimmed offset at most 6 uA at 3 sigma, from large gate areas in the converters' sources, the reference chain and the pair. Both converters share one reference gate line, so the reference diode's mismatch is common to both. The first circuit reads -3.4 to +9.0 uA over ten samples at each of typical, slow_cold and fast_hot (signoff run), so the areas still need raising.
     - offset_trimmed row at the four ends; ``make mismatch``, 3 of 100 samples over 1.5 uA after trim (corner runs page)
   * - R8
     - nfet flicker in Mc, M1 and M2 at L = 1 um caps S/N near 49.5 dB by itself, and the reference mirrors into each converter multiply the reference's noise. All terms give 45.8 dB, and a formula weighting in-band slow noise by 0.75 would print 46.1 dB.
     - serious
     - L of 1.5 um for Mc and 2 um for the pair (3 um at first, shortened for acquisition). In-band noise counted at full weight in the hold-mode formula. The gate-line filter is replaced as R14 says.
     - snr_hold row at four corners; the noise bench prints its terms
   * - R9
     - An input node at 0.65 V leaves Mc 70 mV short of Vds at least Vov + 0.1 V at 85 C.
     - moderate
     - Input node held near 0.78 V by a diode of Mc's type under a replica of Mf.
     - headroom row
   * - R10
     - A trim run of 14 separate DC readings takes 80 to 135 s, and 30 runs plus faults aimed at trim rows approach the CI limit on 2 cores.
     - moderate
     - The trim bench drives codes and input by PWL, one transient per supply and temperature point. Faults are aimed at the step, loop and noise benches.
     - CI time recorded in the README
   * - R11
     - The step error after the pedestal is 1.1 % of the step, so a window that runs into hold never closes.
     - moderate
     - acq_ns is judged against the settled end-of-track value, inside the track phase.
     - tests of the settling measurement
   * - R12
     - Ten mismatch samples reach about 2 sigma, so a 3 sigma budget is not shown by CI alone.
     - moderate
     - Budgets at 3 sigma, and a 100-sample run outside CI.
     - ``make mismatch`` (corner runs page)
   * - R13
     - Gain follows sqrt(Is / Ie), and threshold mismatch in the tail sink drifts like offset does. A tail sink 4 % low at 3 sigma is trimmed by DAC current at 27 C. At 85 C the shortfall shrinks by 14 % while the DAC current stays, so gain rises 0.25 % and the error reaches 0.63 % with the rest of the budget.
     - serious
     - The drift is added to the gain budget, and the threshold mismatch of Is against Ie is to be held to about 1.5 % at 3 sigma (0.1 % of gain after drift) by the gate areas of the tail sink and the converters' sources. The reference diodes are now 80/2 um and the sources four times their first area, and the 100-sample run reads 1.64 % at 3 sigma, still over.
     - ``make mismatch``: Is / Ie at 1.64 % at 3 sigma, over the 1.5 % asked, listed as open
   * - R14
     - The converter's gate-line filter (42 kOhm kit poly resistor and MOS capacitor, corner near 1 MHz) passes its own thermal noise below the corner, into the 10 MHz band. That noise was 86 uV of the 139 uV at each hold node and put the S/N estimate at 42.9 dB (hand run with stand-in bias cells).
     - serious
     - The resistor is taken out and the MOS capacitor kept on the diode node. The reference is raised to 50 uA per converter, so the mirror ratios are 9 and 3 (Ib 450 uA, Ie - Ib 150 uA). Start-up from a supply ramp stays within the sine bench's 1.5 us.
     - snr_hold row; sine bench from a supply ramp
   * - D1
     - With Mc on nfet_01v8_lvt, ``out`` falls about 0.1 V while the input node stays on an nfet_01v8 diode under Mf's bias, so Mf (144/0.5 um, 450 uA) has -10 to -35 mV of margin at -60 uA. An lvt diode instead would put the input node below Mc's Vov + 0.1 V at 85 C.
     - serious
     - Mf's gate is biased from Mb, an lvt copy of Mc at its length and a third of its current density, so the input node sits about 0.25 V below ``out`` and follows it over process and temperature. The bias cell's copy of Mc (MN9), the pair cascodes and their bias copy (MN5) moved to lvt with it, and RS (about 4 kOhm) lifts the pair drains off triode.
     - headroom bench at -60, 0 and +60 uA, track and hold, every corner (the converter group keeps at least 64.9 mV, slow_cold, CI signoff run of 12cd339)
   * - D2
     - The lengths that flatten the gm-ratio drift (Mc 3 to 4 um, pair 4 um) add 1.4 to 2 pF of gate capacitance behind 1/gm(Mc), and acquisition at slow_hot grows past 20 ns.
     - serious
     - Confirmed: Mc at 42/3 and the pair at 112/4 um took 21.05 ns at slow_hot on the schematic core (``make sweep-lengths`` on commit 66e10f7). Lengths are chosen in the whole macro with acquisition as a constraint. Mc is 30/2 um and the pair 69/3 um, with a 1.9 pF MIM, so the hold node carries about 2.9 pF with the pair's gate (noise bench).
     - ``make sweep-lengths``; acquisition row at every corner (18.4 ns at slow_hot, extracted core, CI signoff run of 12cd339)
   * - D3
     - In the low-voltage cascode output mirror, Vsd(M1) + Vsd(M3) equals Vsg(M1) whatever vcasp is. At ff and 85 C both margins together were 30 to 60 mV, and no vcasp gave each 50 mV.
     - serious
     - Cascodes M3 and M4 at 1200/0.5 um (Vdsat about 0.1 V at ff), main devices at 130/0.9 um, whose longer channel raises the lvt threshold by about 50 mV at ff, with 215 Ohm of degeneration. vcasp comes from an 8/0.5 um lvt diode at 3.1 uA/um under a 10 kOhm source resistor. A diode at four to five times M1's density did not track the cascode's threshold over temperature. A poly resistor in the diode connection cannot widen the window, because the mirror's gate still sees Vsd(M1) + Vsd(M3) = Vsg(M1).
     - ``make vcasp-sweep`` (before the core moved to lvt, M1 and M3 both kept 50 mV for vcasp from 1.079 to 1.132 V at fast_hot, and the bias gave 1.105 V); headroom bench, mirror group at least 65.7 mV at fast_hot (CI signoff run of 12cd339)
   * - D4
     - pfet_01v8_lvt has 10.89 mV um of threshold mismatch, so the Ib and Ie - Ib sources of the two converters give most of the untrimmed offset, about 11 uA at 3 sigma against 6 uA.
     - moderate
     - The converter's PMOS sources and its reference diode have four times their gate area (40/2 um units). Degeneration was not used, because Ib's source has only 0.6 V below vdd at 1.7 V and 85 C. The pair grew to 69/3 um on lvt.
     - ``make mismatch`` (100 samples at typical, corner runs page): untrimmed offset 11.3 uA at 3 sigma, still over the 6 uA budget
   * - D5
     - Terms other than the gm ratio move the gain by -0.7 to -1.3 % at 85 C, so a flat ratio alone does not hold the trimmed gain.
     - serious
     - Each end is split into the ratio and the rest: the trim bench prints the untrimmed gain at each supply and temperature end, and ``make gm-drift`` the gm ratio and the macro's DC gain at the same points. The rest was mended where it was found: the converter cascodes at L = 1 um, the vcasn branch without its starved cascode, and the tail sink's gate filter (R15). It is still -0.7 % at 1.7 V and 85 C at tt, and the gain row stays open.
     - ``make gm-drift`` at tt and ff; trim bench figures gain_untrimmed_pct_* ; row gain_error_trimmed
   * - R15
     - At each sampling edge the switches lift both hold nodes by about 35 mV, the tail follows, and the step reaches the tail sink's gate line through its gate-drain capacitance. That line also feeds the converters' reference sinks, so the converters' currents move and relax over 5 to 6 ns. The falling step, which ends where the two converters' currents differ most, acquired 2 ns later than the rising one.
     - moderate
     - The tail sink's gate is fed through a 49 kOhm kit poly resistor, which with the sink's gate capacitance filters the step. That filter settled with a time constant near 0.44 us after a supply ramp, so held-sample gain stayed 1.2 % low until 4.7 us. The tail sink now has its own reference line, which no converter reference shares, and the resistor is 12 kOhm.
     - step bench (acq_rise_ns and acq_fall_ns, every corner); startup row (settle_us, every corner)
   * - R16
     - The specification names hold capacitors of about 5 pF. With the pair's gate at 3 um, a 1.9 pF MIM gives 2.9 pF at each hold node, so the hold capacitors' kT/C share is larger than planned.
     - minor
     - kT/C is counted with the capacitance read at the macro's own node in hold. The hold-mode S/N estimate keeps more than 2 dB of margin.
     - snr_hold row at every corner (48.9 dB at fast_hot, extracted core, CI signoff run of 12cd339)
   * - R17
     - Against the settled value a full-scale step took 24 to 25 ns: its kick on the tail, vcasn and converter cascode lines relaxed too slowly.
     - serious
     - Those lines made stiff.
     - step bench, every corner; ``make bias-lines``
   * - E1
     - The 9.2 % hold-mode pedestal means about 71 % of the PMOS switch's signal-dependent channel charge lands on the hold side, so a half-size dummy removes only part of it, and none of its spread between the supply and temperature ends if the split itself moves with the edge rate. The hold capacitor cannot grow, because acquisition at slow_hot caps it near 3.4 pF.
     - serious
     - PMOS dummies of 90/0.35 um (0.75 of the switch) on both hold nodes, chosen on ``make dummy-sweep`` at ss, tt and ff. The NMOS halves turn off first and the ``track_b`` rise is faster. A constant-Vsg switch did no better and was not kept. The rest of the spread came from the sampling edge kicking both converter outputs, and each converter's gate node carries 1.5 pF against it. Hold over track then moves by 0.075 % at tt, 0.136 % at ss and 0.226 % at ff (schematic core, ``make dummy-sweep`` on a6d86de), against ±0.08 %. C_H stays at 1.9 pF of MIM.
     - ``make dummy-sweep``; trim bench figures hold_over_track_pct_* (+0.23 to +0.25 % at fast_hot and 85 C, extracted core, ``make signoff`` on 75322eb); acquisition 18.67 ns at slow_hot (same run)
   * - E2
     - Degeneration paid from freed headroom comes out of drain1 again, so the pair cascode Mc1 stays short, and the output branch has only 0.70 V at 1.7 V for its resistor, main device and cascode with iout at 1.0 V, +60 uA and the top gain code.
     - serious
     - drain1 is held by a regulating device (MR, pfet_01v8 96/0.5 um, gate at vss) at its own Vsg, independent of vdd, with the mirror's main devices on pfet_01v8 and 330 Ohm of degeneration in four times the former area. The regulating loop is compensated by 1.6 pF and has its own row. Mc1 keeps about 80 mV at slow_hot. The output-side cascode Mc2, whose drain is iout, is the least device and reads 0.45 mV at slow_hot (open row headroom).
     - headroom bench at -60, 0 and +60 uA and at the top gain code with iout at 1.0 V, both mirror branches printed; mirror_loop_stable row (54.2 to 58.0 deg, ``make signoff`` on 75322eb); ``make supply-sweep``
   * - E3
     - A tail share from a device at its zero-temperature-coefficient gate voltage bends by only 0.07 to 0.17 % at 85 C, so it would need 10 to 25 times the whole tail, and its gate held from iref through a poly resistor or from vdd moves it by 16 to 27 %.
     - serious
     - That share is not used. The pair moved into Mc's bin (55.56/2 um in 4.63 um fingers), which turns the curve from a parabola into a near line. A near-threshold sink on the tail's own reference line takes 4.7 uA from its diode current, so Is / Ie falls 1.85 % from 27 to 85 C. Its slope is the same at every process, so ss keeps a negative slope. The replica Is / Ie was not built and awaits its review.
     - ``make gm-drift`` seven-point curve at ss, tt and ff; ``make sweep-curve``; trim bench gain_track_pct_* at the four ends
   * - E4
     - The gain budget summed to the limit with its shares peaking at the same end, and ten samples reach about 1.8 sigma, so a budget at 1.5 sigma is not shown.
     - serious
     - Budget held at 3 sigma with the shares of the plan. The devices that carry the drift are named by ``make mismatch-devices`` (each device at +1 sigma of its kit mismatch, one at a time). On the landed circuit the drift at 1.9 V and 85 C was 0.20 % at one sigma, carried by the tail mirror's diode, the diode-side mirror resistor and the converters' PMOS sources. On the final circuit the trimmed ends have a sigma of 0.04 to 0.10 % over ten samples, against 0.05 %.
     - ``make mismatch-devices`` (corner runs page); ``make mismatch``; gain_error_trimmed row
   * - E5
     - Mc between signal and replica gives about 2.2 uA of offset at one sigma and the pair 1.2 uA, so the NMOS terms alone pass 6 uA at 3 sigma, and a 3 sigma sample drifts about 1.07 uA by 85 C.
     - serious
     - The mirror's degeneration resistors have four times their area. ``make mismatch-devices`` confirms Mc at 2.1 uA and the pair at 1.0 uA at one sigma, with the mirror's resistors (1.7 uA) and transistors (1.6 uA) and the converters' PMOS sources (1.4 uA) after them. An offset DAC step that follows the gm/I drift was not built, so offset_trimmed stays open.
     - ``make mismatch-devices``; ``make mismatch`` read at 27 and 85 C; offset_trimmed row

Review of the changes as built
------------------------------

One reviewer with no part in the work read the specification, the plan and a description of the changes as built (dummies and switch edges, the converter gate-node capacitors, the pair in Mc's bin, the tail's temperature share, the regulated output mirror, and integration by gear), worked cases by hand from the kit's model and mismatch cards, and ran no simulation. The last column gives what the named run showed.

.. list-table::
   :header-rows: 1
   :widths: 5 45 9 25 16

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - Gain goes as the square root of Is / Ie, so with the pair in Mc's bin (+1.77 % from 27 to 85 C at tt in the plan) Is / Ie must fall about 3.5 %, and a 1.85 % fall leaves +0.84 %.
     - serious
     - None made. The built circuit does not show it, because the plan's figure is for a 60/2 um pair and the built 55.56/2 um pair rises less. The track-mode gain at 85 C reads -0.11 % at 1.7 V and +0.10 % at 1.9 V at typical.
     - trim bench gain_track_pct_* (``make signoff`` on 75322eb); ``make gm-drift``
   * - F2
     - The short lvt diode MSD (L 0.25 um) and MSUB move by 31 and 15 mV across process, so MSUB's current changes by -22 % at ff and +29 % at ss while the gm ratio needs 16 % more slope at ff and 20 % less at ss. Gain at 85 C is left about +0.7 % at ff and -0.9 % at ss.
     - serious
     - Not fixed. The share's slope is the same at every process. Measured, track-mode gain at 85 C is -0.22 % at slow_cold's process and +0.20 % at fast_hot's, smaller than the hand figure, and slow_cold's trimmed ends span 1.09 %. A share driven from a device of its own type and length, or the replica Is / Ie, is the next step.
     - trim bench at slow_cold and fast_hot; row gain_error_trimmed (open)
   * - F3
     - MSD's threshold mismatch (2.73 mV at one sigma) and MSUB's (0.63 mV) move the share's temperature step by ±13 % at 3 sigma, ±0.12 % of gain at 85 C, against ±0.15 % for all mismatch drift.
     - moderate
     - Not fixed (MSD at 32/2 um and MSUB at four times its area). The trimmed 85 C ends have a sigma of 0.08 to 0.10 % over ten samples.
     - ``make mismatch``; ``make mismatch-devices``
   * - F4
     - The 1.5 pF at each gate node adds 2.6 to 3.8 ns of settling by the plan's RC ladder, so acquisition at slow_hot reaches 18.9 to 20.1 ns on the schematic and the margin for extraction is gone.
     - serious
     - None made. Measured, acquisition at slow_hot is 17.98 ns on the schematic (step bench with ``--schematic`` on a6d86de) and 18.67 ns on the extracted core (``make signoff`` on 75322eb), against 20 ns. Matching the replica's input impedance to the signal's was tried first, and 1 pF at the replica input moved the worst end only from 0.21 to 0.18 % at tt (scratch run, not kept).
     - acquisition row (``make signoff`` on 75322eb)
   * - F5
     - The hold-over-track move left with the capacitors (0.136 % at ss, 0.226 % at ff in the reviewer's description, from the dummy sweep) exceeds the 0.08 % pedestal share, and at ff the gain budget sums to 0.63 %.
     - serious
     - Not fixed. The trim bench reads +0.23 to +0.25 % at fast_hot and 85 C. A constant-Vsg switch was tried and did no better (dummy sweep page).
     - trim bench hold_over_track_pct_*; ``make dummy-sweep``
   * - F6
     - The pair's gate area falls from 207 to 111 um², which raises its offset to 1.64 uA at one sigma, and the dummies add 0.49 uA. With Mc's 2.2 uA the 3 sigma sum is 8.4 uA, and its drift to 85 C with the DAC's half step reaches 1.55 uA.
     - serious
     - Not fixed. The untrimmed offset has a sigma of 4.6 to 5.1 uA over ten samples and offset_trimmed misses in 3 of 30. The drift-tracking offset step is the next step.
     - ``make mismatch``; row offset_trimmed (open)
   * - F7
     - drain1 sits at Vsg of MR, which rises to about 1.14 V at slow_cold, so at 1.7 V the mirror's main device and cascode share about 80 mV of margin, and 45 mV at +60 uA and the top gain code.
     - moderate
     - Confirmed. The headroom bench reads 49.5 mV for M1 at slow_cold, +60 uA and the top gain code. MR's gate from a bias line rather than vss would hold drain1 near 0.9 V in the cold.
     - headroom bench at slow_cold (row headroom, open)
   * - H1
     - The stack of pair replica, its cascode KP, a series NMOS steering switch, the mirror's diode node P and a PMOS steering switch does not fit at ss, 1.7 V and 0 C. P sits at most 1.04 V for a PMOS diode at 40 uA, so KP (which needs about 0.9 V of drain) and the replica fall into triode, and the PMOS quad on a 0.55 V rail finds no operating point.
     - serious
     - Confirmed in a first prototype, not kept, whose average current into Q never crossed zero with the tail gate forced over its range. The demodulation moves into switched cascodes (the cascode's gate toggled between its bias and vss).
     - open; the loop is not built (headroom bench once it is)
   * - H2
     - DC terms after the demodulator are not cancelled. 0.05 % of the gm ratio is 0.57 nA at Q, while 1 mV between Q and P drives 5.3 nA through the mirror's output conductance, and the integrator's input device against the mirror's mismatches by about 4 mV at one sigma.
     - serious
     - Confirmed. The first prototype latched with the tail gate at the rail from a supply ramp, because Q was not a high-impedance node (Design failures, Gain master latched at the rail). The integrating node must be reached only through cascodes, or the demodulator must follow a gain stage.
     - open; master balance against the operating-point gm ratio
   * - H3
     - The 9:7 split of MC's current between the cascodes CA and CB sets the balance and is not chopped. At 1.57 % per sigma it moves Is / Ie 9.4 % at 3 sigma, against 1.5 %, and drifts about 0.66 % of gain to 85 C.
     - serious
     - Open. The ratio must come from devices of low gm/I or from degeneration, or the comparison must need no split.
     - open; ``make mismatch-devices`` with the master's groups
   * - H4
     - Node G holds about 0.19 pF, so a 15 fF step from the clock line makes ±141 mV, and the pair compresses by 1.3 points.
     - serious
     - About 1 pF at G or a 1.5 fF step.
     - open
   * - H5
     - The step edge and the demodulator edge fall together, so the feedthrough of MP1's Cgd straddles the demodulator edge and the balance moves about one point per 0.2 ns of skew.
     - serious
     - The step must come from a phase at least 0.5 ns after the demodulator switches.
     - open
   * - H6
     - CB's drain is G, which carries the step, and MP2's gate follows S through its Cgs against the 0.5 pF filter. The balance then sits 2.4 to 3.2 % from the operating-point ratio and moves 0.8 points between corners.
     - serious
     - Both halves of the split on fixed drains, and MP2's gate from a quiet low-impedance node.
     - open
   * - H7
     - With 0.1 ns of duty asymmetry, the pair replicas' 1.55 uA of offset at 3 sigma leaks 6.2 nA through the demodulator, about 0.54 % of gain.
     - moderate
     - Open. Smaller offset ahead of the demodulator, and one symmetric driver pair.
     - open
   * - H8
     - The chopped offset leaves a 7.8 mV triangle at fs on the integrator output, 0.94 % of the tail through the 12 kOhm filter, which moves the held gain by up to ±0.15 % with the offset's sign. It repeats every period, so there is no fs/2 term.
     - moderate
     - Open. A second filter to the tail, or less offset.
     - open
   * - H9
     - With the tail gate at 0 the replica pair carries nothing, and a sample whose IA exceeds CA's DC holds Q where no switch passes current, so the loop can stay off.
     - serious
     - Open. A bleed into the replica tail, or IA a few % below CA by design.
     - open; start-up row once built
   * - H10
     - The 1.3 V and 0.55 V rails of the steering drivers have no circuit.
     - moderate
     - Removed with H1's switched cascodes.
     - open
   * - H11
     - Replicas of at least 7 um put the loop at 0.41 mW, over 0.4 mW.
     - moderate
     - The 7 um rule was wrong. It came from runs made outside the project's simulator settings. With them, a replica of one finger at the main device's finger width (Mc 4.286/2 um at 86 uA, a pair device 4.3/2 um at 27 uA) matches the main device's gm within 0.003 % over 0 to 85 C at ss, tt and ff, while 7/2 um fingers drift 0.60 to 0.66 % (Mc) and 1.06 to 1.12 % (pair) (``make replica-sizes``). The loop then needs about 0.25 mW.
     - ``make replica-sizes`` (length sweep page)
   * - H12
     - The loop gain is 8.3 to 9.4 uA/V, not 10 to 20, so the loop settles to 0.1 % in about 4.2 us plus the 1 us of G2's filter, against the 5 us row. The design page's ratio formula was inverted.
     - minor
     - Open. The integrating capacitor is set for 0.1 % within 5 us at ff and 85 C once the loop is redesigned.
     - open; start-up row once built

No fault was shown in the dummies and switch edges beyond their share of F6, or in integration by gear. The reviewer asked that the mirror loop bench include the pole at M3's source (3.3 pF of gate), since it lowers the damping. The loop bench opens the loop in the whole macro, so that pole is in it.
