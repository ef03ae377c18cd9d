Design review
=============

The plan was reviewed before any circuit existed, from the specification and the plan alone, by working concrete cases through it: headroom, range, stability and start-up at the worst corner with real loads, and the budgets recomputed. Each row is a failing case that was shown, with the fix that the plan carries and the run or row that covers it. Figures in the failing cases are hand estimates from the kit's model cards. A second reading of the plan added R13. R14 is a change made during the first circuit, reviewed in the same way. R13 was confirmed on the tail sink alone (``make tail-drift``): a 2.5 mV threshold shift leaves it 4.0 % low at 27 C and 3.6 % low at 85 C.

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
     - offset_trimmed row at the four ends; the 100-sample run at typical is not built yet and is listed as open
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
     - the 100-sample run, not built yet and listed as open
   * - R13
     - Gain follows sqrt(Is / Ie), and threshold mismatch in the tail sink drifts like offset does. A tail sink 4 % low at 3 sigma is trimmed by DAC current at 27 C. At 85 C the shortfall shrinks by 14 % while the DAC current stays, so gain rises 0.25 % and the error reaches 0.63 % with the rest of the budget.
     - serious
     - The drift is added to the gain budget, and the threshold mismatch of Is against Ie is to be held to about 1.5 % at 3 sigma (0.1 % of gain after drift) by the gate areas of the tail sink and the converters' sources. Not done yet: the converters' shared reference diodes (40/1 um each) are too small for it.
     - the 100-sample run at typical, not built yet and listed as open
   * - R14
     - The converter's gate-line filter (42 kOhm kit poly resistor and MOS capacitor, corner near 1 MHz) passes its own thermal noise below the corner, into the 10 MHz band. That noise was 86 uV of the 139 uV at each hold node and put the S/N estimate at 42.9 dB (hand run with stand-in bias cells).
     - serious
     - The resistor is taken out and the MOS capacitor kept on the diode node. The reference is raised to 50 uA per converter, so the mirror ratios are 9 and 3 (Ib 450 uA, Ie - Ib 150 uA). Start-up from a supply ramp stays within the sine bench's 1.5 us.
     - snr_hold row; sine bench from a supply ramp
