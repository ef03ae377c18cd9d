Design failures
===============

Each entry is a failure met while the circuit was built, with its cause and the fix. Figures are from the run named, at typical (tt, 1.8 V, 27 C) on the schematics unless said otherwise. Runs marked as stand-in runs were made by hand, before the bias, output mirror and trim DAC cells existed, with ideal sources and a simple mirror in their place. Those decks are not kept, so their figures only show the direction of each fix.

Reference branch starved on pfet_01v8
   The converter's first reference diode (pfet_01v8, 10/2 um at 25 uA) needed more source-gate voltage than the supply gives, and its gate line settled below ground in the operating point. pfet_01v8 has a threshold of about 1.03 V here. The converter's sources and reference moved to pfet_01v8_lvt.

Pair in triode under its cascodes
   With the pair cascodes at 60/0.5 um and vcasn at 1.3 V, M1 had 0.24 V across it against a Vdsat of 0.26 V, and hold-mode gain read 0.78 in a converter-and-core check. The cascodes were widened (now 480/0.5 um) and vcasn raised. The headroom bench now carries the pair and its cascodes.

Gate-line filter resistor noisier than the reference it filters
   The plan filtered each converter's source gates with a 42 kOhm kit poly resistor and a MOS capacitor (corner near 1 MHz). Below the corner the resistor's own thermal noise reaches the 400 uA source unfiltered, and the noise bench put it at 86 uV of the 139 uV at each hold node, for a hold-mode S/N estimate of 42.9 dB (stand-in run). The resistor was removed and the capacitor kept on the diode node.

Independent reference diodes in the two converters
   Each converter mirrored its own reference diode up by 12, and the two diodes' noise was uncorrelated at the pair, 45 uV at each hold node. Both converters now hang on one gate line fed with 2 x 50 uA, so that noise is common mode and the pair rejects it. The S/N estimate rose from 46.3 to 48.9 dB (stand-in runs). The noise bench with every cell gives 48.8 dB (signoff run, typical).

Slow acquisition with a 4 pF hold capacitor
   With 4.0 pF MIM capacitors and the pair at 85/3 um, acquisition took 19.1 ns at typical (stand-in run). The hold node carried about 5.8 pF in all, because the pair's gate capacitance and the switch add close to 2 pF, and the switch's turn-on charge throws the node to 178 % of the step before settling starts. The MIM was cut to 3.4 pF (41 x 41 um) and the pair to 57/2 um, for 15.3 ns (stand-in run). With every cell, 3.4 pF gave 20.2 ns at slow_hot in the first signoff run, so the MIM is now 3.0 pF (39 x 39 um), for 19.5 ns at slow_hot (signoff run). The pair length of 2 um is shorter than the length sweep's choice of 3 um. The length sweep entry below covers the drift that this costs.

Hold-mode phase margin
   With Ib at 400 uA and Mf at 96/0.5 um, the converter loop had 46.6 deg of phase margin in hold (stand-in run). Ib was raised to 450 uA and Mf widened to 144/0.5 um, for 50.6 deg (loop bench, ``signoff sim`` at typical). The final signoff run gives 50.3 deg.

Testbench load at the wrong voltage
   The common-gate load first held iout at 0.70 V instead of 0.9 V, because its gate bias assumed a lower threshold. The load device is now 80/0.5 um with its gate at 1.74 V. The output cascode's headroom figure (15 mV, headroom bench at typical) came from that load, not from the macro.

Pair out of saturation at 85 C
   vcasn came from a diode stack whose voltage falls with temperature, while the pair's gates rise and its Vdsat grows. At 85 C the pair had -37 mV of headroom in hold (headroom bench, ``signoff sim`` at typical with ``--at temp=85``). vcasn now follows the hold nodes through a copy of Mc and an lvt follower in the bias cell, and the pair keeps 80 to 95 mV at 85 C in the same run. At slow_hot it keeps at least 57 mV (final signoff run).

Output mirror cascode at 85 C
   Raising the resistor that sets the output mirror's device voltage to 40 um left the diode-side cascode at -26 mV at 85 C. It was set to 33 um, for 108 mV at 27 C and 48 mV at 85 C (headroom bench, ``signoff sim`` at typical with ``--at temp``).

Length sweep under easier conditions than the macro's
   The first two-device sweep held the pair 0.5 V above its tail with four wide fingers, and gave +0.33 % of gm-ratio drift from 27 to 85 C for the chosen lengths. In the macro the pair has 0.4 V across it and narrower fingers, and the gm ratio rose 2.98 % (``make gm-drift``). The sweep now uses the macro's pair voltage and finger widths. No length choice within the plan's limits holds the ratio to 0.1 %, so gain_error_trimmed stays open.

Pair near triode after the move to lvt
   Moving the bias cell's copy of Mc to nfet_01v8_lvt lowered vcasn by 0.16 V, while the tail barely moved, because the lvt pair needs less gate-source voltage. The pair kept only 16 to 41 mV of Vds - Vdsat, and the hold-mode gain read -2.8 % at 1.7 V and 85 C against 27 C (hold-gain readings of the trim bench's kind at mid-code, tt, a scratch run whose deck is not kept). The pair cascodes and their bias copy moved to lvt, and a kit poly resistor (RS, about 7 kOhm) under the copy lifts the pair drains, for 150 to 200 mV of margin in the same run.

vcasn branch starved at 1.7 V
   The vcasn branch of the bias cell fed its diode through a cascoded PMOS whose gate sits on the iref pin. With vcasn near 1.3 V the cascode was left with no headroom at 1.7 V, its current rose 11 % from 1.7 to 1.9 V at 85 C, and the pair's drain voltage followed the supply. The cascode was removed, and the branch is one PMOS of 28.8/2 um (operating-point probe at tt and 85 C, a scratch run whose deck is not kept).

Slow acquisition with the flattest lengths
   Mc at 42/3 um and the pair at 112/4 um held the hold-mode gain within -0.43 to +0.58 % at the four ends (tt and ss), but put 2.5 pF of pair gate capacitance on each hold node, and acquisition at slow_hot was 21.05 ns on the schematic core (``make sweep-lengths`` on commit 66e10f7). The design uses Mc at 30/2 and the pair at 69/3 with a 1.9 pF MIM, for 18.4 ns on the extracted core (CI run of 12cd339).

Gain drift set by model bins
   With Mc and the pair on nfet_01v8_lvt, the finger width of Mc moved the hold-mode gain at 1.9 V and 85 C at tt between +0.42 % (nf 8) and +0.99 % (nf 6) (``make sweep-lengths`` on commit 66e10f7), and the finger width of the converter's PMOS cascodes moved it by about 0.3 points (scratch run, deck not kept). The kit's lvt models are binned in width, so the finger widths are part of the sizing. Mc has seven fingers of 4.3 um and the cascodes 40 um fingers. The length sweep page lists the candidates.

Ib source out of saturation after the area increase
   Giving the converter's PMOS sources four times their gate area (for offset) left Mb1 with 28 mV of margin at ss, 1.7 V, 85 C and +60 uA. Widening the weak cascode diode Mcb went the wrong way (-52 mV), because it raises the cascode gate. Mcb at 4/1.2 um splits the 0.6 V between Mb1 and Mb2, for 65 to 100 mV on each over the corners (operating-point probes, scratch runs whose decks are not kept).

Falling step slower than the rising one
   At each sampling edge the switches' charge lifts both hold nodes by about 35 mV, and the tail follows. The step reached the gate line of the tail sink through its gate-drain capacitance, and that line also feeds the converters' reference sinks, so the converters' currents moved by a few tenths of a percent and relaxed over 5 to 6 ns. Only the falling step, which ends at -60 uA where the two converters' currents differ most, carried the slow tail (19.46 against 17.46 ns at slow_hot). A 49 kOhm kit poly resistor now feeds the tail sink's gate, and acquisition at slow_hot is 18.4 ns on the extracted core (CI run of 12cd339). The trace itself was made in scratch decks that are not kept.

Clock driver trim that did not hold in the macro
   The driver's sampling skew was first trimmed in a driver testbench (a scratch deck, not kept) with the switch nodes held at 1.1 V, where it read -0.6 to +7 ps. In the step bench it read -3 to -15 ps, because the hold nodes move and the switch load depends on the signal level. MNT was trimmed again in the step bench (1.15 um). Without MPX and MNX the skew spread to -31 to -65 ps, so both stay.

Switch hold bus open in the first layout
   The metal2 bus from the switches stopped at the outer edge of the capacitor spine, while its via2 sat 0.3 um inside, and LVS saw separate hold nets on the switch and capacitor sides. The bus now reaches the spine's inner edge.

Hold-mode noise at the wrong bias
   The noise bench's hold-mode operating point left the floating hold nodes where junction leakage put them: 0.90 V on the schematic and 1.50 V extracted, against about 1.05 V in a transient. The pair's share of the hold-mode output noise was computed at that bias. The bench now pins the hold nodes at their tracked voltages through noiseless resistors for the hold-mode analyses, and reads the hold capacitance at the macro's own node. A 1 GOhm pin still left the node 5 mV off its tracked voltage, so the pin is 100 MOhm, and the bench fails when the node sits more than 5 mV off.

Output mirror window at fast_hot
   In the first mirror the window Vsg1 - Vdsat1 - Vdsat3 was about 35 mV at fast_hot, with the cascodes' Vdsat at 0.2 V and M1's lvt threshold at 0.24 V, and vcasp came partly from a fixed 0.38 V drop that did not track the cascode's threshold. ``make vcasp-sweep`` found no vcasp that gave both devices 50 mV. Cascodes four times wider (1600/1 um) still left only 10 to 15 mV at each input, because the best vcasp moved 70 mV between -60 and +60 uA (a standalone mirror sweep, scratch, not kept). M1 and M2 went to 130/0.9 um, whose longer channel raises the lvt threshold by about 50 mV at ff, with 215 Ohm of degeneration, and the cascodes to 1200/0.5 um.

Output mirror changes that cost elsewhere
   M1 at 150/1 um with 440 Ohm pulled drain1 to 0.63 V at slow_cold and starved the pair cascode, so the degeneration was cut to 215 Ohm. Cascodes at 1600/1 um put about 9 pF on their source nodes and slowed acquisition at slow_hot to 19.9 ns, so they are 0.5 um long. A vcasp diode at four to five times M1's current density dropped 0.864 V at fast_hot against the 0.77 to 0.82 V needed and drifted less with temperature than the cascode, so vcasp comes from an 8/0.5 um diode at 3.1 uA/um under a 10 kOhm source resistor (headroom bench, ``make vcasp-sweep`` and scratch runs, before the core moved to lvt).

Headroom bench reading nothing
   Two bench errors were found before the bench was committed. A probe on ``xdut.xopen.iout`` made a floating node, because a port net takes the parent's name, so the probe reads the top-level ``iout``. A device missing from the netlist let the bench reuse the previous device's vectors, so each device's vectors are now cleared and a missing device prints a margin of -1e6 mV, which fails the row.

Pair or cascode out of saturation at the slow and fast corners
   With the lvt core the window between drain1 and the tail is about 0.6 V at slow_hot, and in hold the switches' pedestal lifts the tail by 30 to 50 mV more. With the pair drains lifted by 0.06 V, the pair was at -5 mV at fast_hot and +60 uA in hold, and the trimmed gain read -3.6 % at ff, 1.7 V and 85 C (a whole signoff run on the working tree after commit 9252e33). Lifting them by 0.12 V restores the pair and the SFDR at fast_hot (39.96 to 44.0 dB), but leaves the pair cascode at -45 mV at slow_hot and +60 uA (CI run of 12cd339). The headroom row stays open.

Model readings carrying the noise floor
   The first model bench read the model's DC gain with its noise floor on, and one hold phase carries 0.14 uA rms of noise, so the gain read 0.3 % high at typical and the agreement missed at 0.42 percentage points (``signoff sim signoff/khold.toml model --corner typical`` on the working tree before the model's first commit; not kept). The transistors' transient has no noise, so the DC readings now run on a second build of the model with the noise floor at zero, and the spectrum on the noisy one.

Front end read against stiff drains
   With the pair's drains held by plain sources, the model's gain at typical stood 0.20 points above the transistors' (the same command, rerun on that working tree once the quiet build was in; not kept). The mirror's diode side moves 0.38 V per mA of difference current and the output node 0.29 V, and the pair sees both. Each drain is now a source behind the resistance that the output stage's run shows to it, and the agreement is 0.11 points at typical.

False operating point in the output stage's sweep
   Plain current sinks at drain1 and iout let the DC sweep settle on points 48 to 58 V below ground at slow_hot and fast_hot, so the mirror's gain read 0.63 and the fit failed (``signoff sim signoff/khold.toml model`` at the four corners on the working tree before the model's first commit; not kept). The sinks now fall to zero at 0 V, which leaves a single operating point, and the four corners read -0.10 to +0.11 points (``signoff sim signoff/khold.toml model`` on the tree of commit e58ec15).

Pedestal counting the droop twice
   The pedestal was first taken from the late-hold mean of the hold node, which has already drooped for three quarters of the phase, while the model adds the droop itself. The test on a synthetic record caught the 0.19 mV error. The pedestal is now read back to the sampling edge with the phase's own droop.

Integer scaling in the polynomial fit
   The fit scaled its abscissae by their largest magnitude, and with whole-number abscissae Tcl divided as integers. A test with a known quadratic caught it, and the scale is now a double.

Stale codes file after a failed trim
   ``trim.tcl final`` wrote its codes only on success but left an earlier codes file in place when it failed, so a failed run could be read as the codes of the current one. A tcltest case with a stale file caught it. The command now removes a codes file at that path before it reads the readings, and only a file in the codes format, so that a readings file given as the codes path by mistake survives.

Model time in whole nanoseconds
   The first model runs wrote every sample at a whole nanosecond and tracked with no time step. Verilator evaluates ``$realtime`` inside an expression such as ``$realtime * 1e-9`` in whole time units. The model and its testbench now read ``$realtime`` into a variable first.

Cut-off readings line taken as a reading
   A readings file cut off while it was written could end inside its last number (``-27.906`` as ``-2``), and the trim procedure read that line as a whole reading. The procedure now rejects a last line with no end of line and a number that ends in a decimal point, and tcltest cases on both cut files must fail with no codes file written.

Saturated gain code reported only by the gain step
   ``trim.tcl final`` clamped a gain code beyond the range without saying so, while it reported a clamped offset code. It now reports both. A clamped candidate that the confirming readings move back inside the range is not reported.

Trapezoidal ringing in DC readings
   With trapezoidal integration iout alternates by about 0.3 uA from one time step to the next in track at 85 C, which moved a track reading by up to 0.5 % and a hold reading by about 0.07 % (``make dummy-sweep`` candidates). In the merged circuit it moved the transistors' untrimmed gain in the model bench by 0.42 points at typical, and model_agreement read -0.56 points (signoff run of the merge, not kept). The dummy sweep, the trim bench and the model bench now integrate by gear, and model_agreement reads +0.10 points at typical.

Layout fault hidden by the dummies
   The dummy switches cancel the common-mode charge that a missing MIM unit turned into a difference, and the core's pedestal bench, whose inputs had no capacitance, saw a step of about -2 mV against the macro's -12 mV. The fault went uncaught. The bench now loads each input with the converter's output capacitance (0.5 pF), its common-mode step is -10 mV, and the fault is caught.

Dummy turned on before the switch was off
   A dummy on ``track`` turns on at the gate level at which the switch turns off, so the order of the two edges sets how much charge it takes back. The driver's track stage (MNX) now finishes its fall only after ``track_b`` is up.

Kick at the converter outputs
   With the dummies sized, hold over track still moved up to 0.25 % between the supply and temperature ends at tt (``make dummy-sweep``). A constant-Vsg switch, removing the NMOS halves and input-side dummies all left it there, but an ideal 2 pF at each converter output took every end within 0.08 %. The sampling edge kicks both converter outputs by 50 to 80 mV, differently on the signal and replica sides. Each converter's gate node now carries a 1.5 pF MIM (Design review, row E1).

Uncompensated mirror regulating loop
   The output mirror's regulating loop first had 20 deg of phase margin, with two slow nodes, drain1 (about 1 pF behind 1/gm of MR) and the mirror gates. A 1.6 pF MIM across MR and three times its current (72 uA) give 53 to 58 deg (loop bench, every locked corner and crossing). The first compensation (2 pF at 24 uA, M1 at 260/0.9 um) took acquisition at slow_hot to 22.9 ns through a slow pole-zero pair, and shorter mirror devices (130/0.5 um) brought it back.

Mirror degeneration starved at ss and 0 C
   560 Ohm, and then 440 Ohm, of mirror degeneration left M1 short at ss, 0 C and the top gain code, because drain1 sits highest when cold (Vsg of MR falls about 1.5 mV/K). The degeneration is 330 Ohm.

vcasp tied to the poly sheet
   The 10 kOhm source resistor of vcasp's diode moved vcasp by 60 to 100 mV between resistor corners, so M1 kept 31 mV at ss with low resistance. A denser diode (2.5/0.5 um) and less poly (9 and 3 squares' worth of length) keep both cascodes at 50 mV over the resistor corners (``make crossings``).

Headroom bench read one point three times
   ngspice's ``if $label eq negative`` reads ``negative`` as a vector name, so every run of the headroom deck had read the same input point. The deck now loops over a numeric run index.

Supply term from the regulator sink
   MNG runs uncascoded near 0.3 V of drain, and its output conductance put the supply onto the gain. Lengthening it from 2 to 4 um cut the mirror's share of the 1.7 V move at tt and 85 C from -0.061 to -0.048 % (``make supply-sweep``).

Glitches in the start-up bench
   With a 0.5 ns largest time step, one held sample every few microseconds came out 70 to 96 nA off, and the post read the gain as still moving at 7.8 us. The bench runs with a 0.25 ns step and takes the median of seven sample gains. Its input first changed at mid-hold, where feedthrough made each held value depend on the time step, and now changes just after the sampling edge.

Tail share that does not follow the process
   The near-threshold share (MSUB at L = 2 um) changes its current by nearly the same amount per kelvin at every process, so Is / Ie falls 1.86, 1.85 and 1.81 % from 27 to 85 C at ss, tt and ff while the gm ratio's slope differs by process (``make sweep-curve``). At L = 4 um it follows the process but spreads Is / Ie by ±8.5 %. L = 2 um is built, and ss keeps a negative slope.

Pair sized for a pedestal that changed
   The pair was first resized for unity hold gain without the dummies (47.7 um). With the dummies merged, mid-code hold gain fell to about 0.91 and the trim railed. It is 55.56 um, and the tail sink is 7 % wider to take the 1.5 pF gate capacitors' -1.2 % with it. Before the tail change, five of ten slow_cold samples ran the gain code to 63 (signoff run of the merge, not kept).

PMOS pins swapped in a hand-edited schematic
   MP7 and MP8 first netlisted with the drain at vdd. Reading the netlist caught it.

Converter-source fault past the loop row
   The planted fault that swaps the converter's Ib and Ie - Ib sources was aimed at the converter loop row, because Mf at 150 uA lowers the loop's damping in hold. With 1.5 pF at the gate node the loop keeps 63 to 67 deg under it (fault run of ``make signoff`` on 75322eb), and the fault went uncaught. It is now aimed at the headroom row, because Me1 at three times its current loses its margin under its cascode at every corner (-19.6 to 1.6 mV, fault run of ``.ci/run`` on c2d36eb). signoff counts the catch once that row is met.

Mirror M1 short at the cold crossings
   At ss, 1.7 V and 0 C the mirror's main device M1 keeps 49.5 mV with poly and MIM high and 46.9 mV with both low, at +60 uA and the top gain code (``make crossings`` on 99c8ebd). drain1 sits at Vsg of the regulating device MR, which is largest when cold, and its gate is at vss. No fix is built yet. MR's gate from a bias line would hold drain1 near 0.9 V (Design review, row F7), and both crossings are listed as open.

Common-mode pedestal moving the pair's gm
   Hold over track still read +0.19 and +0.23 % at ff and 85 C (``make dummy-sweep`` on 0449871). The excess came from the pair, not from the hold-node difference. With the 90/0.35 um dummies the sampling edge left both hold nodes a few tens of mV low at ff, the tail followed, and the tail sink, close to triode, lost part of its current in hold. The pair's gm fell with it, less at 85 C than at 27 C, so hold-mode gain rose against track-mode gain at 85 C. This split was read in runs of the sweep's decks with the hold nodes, the tail and the pair's currents saved, which are not kept. The common-mode step and the signal-dependent charge both vanish near a dummy of half the switch. Dummies of 60/0.35 um (four 15 um fingers) with the pair at 51.6/2 um (twelve 4.3 um fingers, for nearly the same mid-code gain) meet ±0.08 % at every end and process (dummy sweep page). The pedestal row then no longer caught a missing hold-capacitor unit, because that fault turns a common-mode step into a difference and the step was gone. The change is built with a row of the core's own, hold_balance, which switches the tail off in hold and compares the hold nodes' steps (datasheet).

Replica size rule from the wrong simulator settings
   The first design of the gain master sized its replicas at 7 um or more, from device runs in which a one-finger Mc replica (4.286/2 um) drifted against Mc over 0 to 85 C. Those runs had no ``.spiceinit`` and so lacked the project's ngspice settings. With them, a replica at the main device's finger width matches within 0.003 % whatever its finger count, and 7 um fingers are what drift (0.60 to 1.12 %, ``make replica-sizes``). The loop's power estimate falls from 0.41 to about 0.25 mW.

Gain master latched at the rail
   The first transistor prototype of the chopped gm-ratio loop (continuous demodulation by series switches, a chopped PMOS mirror and a one-transistor Miller integrator) latched with the tail gate at the rail from a supply ramp and from a DC start. A large tail made the mirror carry several times its design current, P fell, Q followed it through the mirror's output conductance, and the integrator's input device stayed on. With the tail gate forced over its range, the average current into Q never crossed zero. These were runs of a prototype that is not kept, and the review of its design (Design review, rows H1 to H12) names the same causes. The loop is not built.

vcasn moving gain with the supply
   With the bias cell alone on a 1.7 V supply at tt and 85 C, the track-mode gain fell by most of the whole supply term. vcasn's source MP5 runs uncascoded 0.33 V below vdd, and at L = 2 um its current, and vcasn with it, fell with the supply. vcasn sets the pair's drain voltage, to which the gm ratio is sensitive. These were operating points of the macro with the bias cell on its own supply, not kept. MP5 is now 115.2/8 um, which lowers vcasn by 50 mV at typical (``make core-bias``) and halves the move of the gain at 1.7 V and 85 C (``make supply-sweep`` on 159f868 against 99c8ebd, output mirror page).

Gain master held by its chopper's edge charge
   A second prototype of the gain master, with switched cascodes as the chopper, a high-impedance integrating node and a start-up pull-down, started from every supply ramp and from both rails at ss, tt and ff and kept its headroom at ss and 1.7 V. Its balance still moved over temperature and process by many times the 0.05 % it must hold, and its loop drew a little over 0.4 mW. The balance followed the fold currents' matching and the step's size, so the loop was balancing the charge that the chopper moves at its edges (its break-before-make gap, the switched cascodes' channel charge and the fold-current imbalance) rather than the gm ratio. Its replicas were 7 um wide, which the replica size rule has since shown to drift by itself. The prototype was run outside the project and is not kept, so none of its figures are quoted here, and no gain master is built.

Acquisition missed against the settled value
   The step bench took the end of the same track phase as the settled value, and its record ended 75 ns after the falling step, so a tail still moving at the end of the track phase counted as settled. Judged against the value that the output settles to at the new input, over 1 us later, acquisition read 25 ns, the whole track phase, at typical, slow_cold and slow_hot and 23.8 ns at fast_hot (step bench on commit 3e24ce0). A full-scale step moves the pair's common mode, and with it the tail, as well as iout and each converter's output. Through the gate-drain capacitance of the tail sink, the output-side pair cascode and the converters' Ib cascodes it kicked their gate lines, which relaxed over tens to hundreds of nanoseconds: the tail sink's line behind its 12 kOhm filter, vcasn behind its level shift, and each converter's cascode line behind its 25 uA diode. The tail reference now runs at 202 uA with no filter resistor, vcasn carries 20 pF with its generator at four times its current, so that the capacitor still charges within the start-up, and each converter's cascode diode runs at 100 uA with 16 pF to vdd. Acquisition reads 16.1 to 19.6 ns at the four corners and 14.4 to 19.0 ns at the crossings (``make signoff`` and ``make crossings`` on commit 23e85e5). vcasp is kicked too, but the output does not follow it (Corner runs, section Bias lines after a step). A larger capacitor on vcasp, tried first, and the 20 pF on vcasn while its generator still ran at a quarter of today's current both slowed start-up at the slow corners past the 1.5 us after which the benches take their records, so vcasp keeps its old capacitor. With the lines stiff, the trimmed gain row is met at all 30 samples. The trim bench reads each DC point in the fifth hold phase after a change, about 200 ns later, which the old tail line's 0.11 us time constant reached into.

Gain lost at 1.7 V and 85 C with iout at mid-rail
   With the output load holding the pin at mid-rail of each supply, gain after trim read -0.636 to -0.464 % at the 1.7 V, 85 C end of slow_cold, 8 of 10 samples outside, and the headroom row -30.1 mV at slow_hot, the output-side pair cascode Mc2 in triode at -60 uA (trim and headroom benches through ``signoff sim`` on commit 26e687b). The testbench load had held the pin near 0.9 V at every supply. The pair drains sat high: vcasn's hold copy MN9, one 1.05 um finger, read above the hold nodes by more at ss than at ff, and the lift resistor RS added the poly corner. Lowering the drains alone, with the copy at Mc's finger width, RS shorter and the cascodes twice as wide, gave Mc2 its margin but cost the pair about 2 % of its gm at ss, most at 85 C, because the pair's gm still follows its Vds well above Vdsat: the gain codes railed at 63 and the 85 C ends fell further (runs not kept). The tail share MSUB now carries less, so Is falls less towards 85 C, and MN1 is narrower to centre the codes. The larger tail at code 63 then took the mirror's M1 below its margin at slow_cold, so the mirror's M1 and M2 are wider. The share now offsets the pair's gm loss over temperature; it does not remove the loss. Gain after trim reads -0.31 to +0.33 % over the 30 samples and the headroom row 55.9 to 83.3 mV at the four corners (``.ci/run`` on commit 0986a9b).

Testbench load servo did not start from a supply ramp
   The first mid-rail load set its gate with an ideal servo of gain 10^4 from a replica whose source sat on its sink. From a supply ramp the replica's node and the servo's output ran far outside the rails, and the sine and start-up benches had not finished after 30 minutes (``make signoff`` on commit 6b5e65f). That load also drew its current from the macro's supply, so the power bench read 6.09 mW. The gate now comes from a diode-connected replica at the load's current with its source at vdd/2. This load has no loop, so it starts with the supply. The load draws from its own copy of vdd. With zero output current the pin sits at vdd/2 less the small error from the replica's lower Vds; no committed run prints that error.

Acquisition with the step at the track start
   The step bench placed each step 14 to 15 ns ahead of the track phase, where the converter settles in hold. A falling step whose edge ends at the start of the track phase reads 20.76 ns at slow_hot (``signoff sim`` of the step bench on commit ca0ba7f), against 19.97 ns for the same step 14 ns ahead (``.ci/run`` on commit 0986a9b). The converter has not begun to move when the switches close, so its gate node and the hold node settle together in the track phase, through the converter's 1/gm at the specified Ie and overdrive. Holding the bias lines ideal shortens it only slightly (decks not kept). Each attempt took capacitance from one of the two nodes, and each was left out:

   * The gate-node capacitor at 1.0 pF reads 18.99 ns, but hold over track at fast_hot reaches 0.162 % against 0.089 % (``signoff sim`` of the step and trim benches on commit 2a897ec, branch attempt/gate-cap-1p0).
   * Hold-capacitor units of 10 um (1.6 pF a node) read 19.37 ns and lower the hold-mode S/N at fast_hot by 0.2 dB. The redrawn core draws new mismatch samples, and offset after trim at typical reads -1.55 uA on one of ten (``signoff sim`` on commit b7d2a8b, branch attempt/hold-mim-10um).
   * The Ib cascode Mb2 at 360/0.5 um, with half its drain capacitance at the gate node, reads 20.17 ns, and the converter's headroom at slow_hot falls to 34.7 mV (``signoff sim`` on commit f99dbe5, branch attempt/ib-cascode-360).

   No fix is built, and the acquisition row is listed as open.
