khold datasheet
===============

khold is a trimmed current-mode sample-and-hold hard macro for SKY130, placed in front of a video ADC. It samples a single-ended input current of up to ±60 uA at 20 MS/s and returns the held current at its output. Gain and offset are set in production by two 6-bit binary trim codes, whose bits are pins. The macro has no on-chip logic.

A shunt-feedback I-V converter turns the input current into a gate voltage, and a matched replica converter with no input makes the reference voltage. Each voltage passes through its own complementary sample switch onto a 1.9 pF MIM hold capacitor at one gate of an NMOS differential pair. Both switches open together at the same bias, so their charge injection is common mode at the pair and is rejected, and a PMOS dummy switch on each hold node takes back the part of the charge that follows the signal. A cascoded PMOS mirror, whose input node is held at a fixed voltage by a regulating device, returns the difference of the pair's drain currents as the output current.

Gain is the ratio of the pair's transconductance to the converter's. The gain DAC trims the pair's tail current (Is, 600 uA at mid-code), which moves gain as the square root of Is. The offset DAC sinks a trimmed current from the output against a fixed 24 uA that the bias cell feeds into it.

Block diagram
-------------

::

    iin ──► converter ──sense──► switch ──┬── hold 1.9 pF ┐
                                          │               ├ pair M1/M2 ── drain1 ──► output_mirror ──► iout
             replica ──────────► switch ──┴── hold 1.9 pF ┘    │ tail                  ▲
    (both converters share one reference gate line)            │                       │
    clk ──► clock_driver ── track, track_b ──► switches        ├◄ bias tail 580 uA     offset trim_dac ◄ offset[5:0]
    iref ─► bias ── references, cascode gates                  └◄ gain trim_dac ◄ gain[5:0]

Each block is an xschem leaf cell (converter, sample_core, output_mirror, trim_dac, bias, clock_driver). The level above them is the hand-written netlist ``spice/khold.spice``, which carries estimated wire loads. The switch, hold-capacitor and pair core (sample_core) is the only drawn block.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
   * - iin
     - input
     - signal current, ±60 uA full scale, positive into the pin. The node sits at 0.77 V at typical with zero input (power bench, ``make signoff`` on commit 23e85e5).
   * - iout
     - output
     - held current, positive out of the pin into a load held at mid-rail
   * - clk
     - input
     - 20 MHz, 50 % duty. The macro tracks while clk is high, and the falling edge samples.
   * - iref
     - input
     - 50 uA drawn out of the pin by the chip's reference
   * - gain0 to gain5
     - input
     - gain trim, binary, gain5 the MSB
   * - offset0 to offset5
     - input
     - offset trim, binary, offset5 the MSB

The output is held while clk is low. Every held figure in this manual is iout averaged over the second half of the hold phase, so the ADC should take its sample there. Trim pins are static CMOS levels and must not change while the macro is in use.

Operating conditions
--------------------

=========================  =======  =======  =======  =====
condition                  minimum  typical  maximum  unit
=========================  =======  =======  =======  =====
supply voltage             1.7      1.8      1.9      V
temperature                0        27       85       C
input current              -60               +60      uA
clock frequency                     20                MHz
clock duty                          50                %
reference current                   50                uA
output pin voltage         0.831    0.9      0.978    V
trim pin levels            0                 vdd      V
=========================  =======  =======  =======  =====

Every figure of the whole macro in this manual was made with the testbench ports that its benches share. The input current is fed through 100 kOhm and 1 pF to 0.9 V. The clock comes from a pulse with 0.3 ns edges through 200 Ohm. iref is a 50 uA sink with 10 MOhm across it. iout drives an nfet_01v8 common-gate load with a 150 uA standing sink, fed from a copy of vdd. A matched replica of the load, whose source an ideal servo holds at vdd/2, sets its gate, so the load holds the pin at mid-rail of the supply in use with zero output current, and the pin moves only with the output current. Over output currents of about -59 to +62 uA the pin sits at 0.834 to 0.873 V at slow_cold, 0.884 to 0.925 V at typical, 0.831 to 0.877 V at slow_hot and 0.933 to 0.978 V at fast_hot, lowest at the most negative current (output-stage run of the model bench, column vdrain2 of ``output.dat``, ``.ci/run`` on commit 0986a9b). The figures hold for these pin voltages, the range in Operating conditions, which holds mid-rail of every supply from 1.7 to 1.9 V. The headroom row's top-code run alone holds the pin at 1.0 V.

The benches run at four corners:

=========  =======  =====  ======  ======================
corner     process  vdd V  temp C  poly resistors and MIM
=========  =======  =====  ======  ======================
typical    tt       1.8    27      nominal
slow_cold  ss       1.7    0       high
slow_hot   ss       1.7    85      high
fast_hot   ff       1.9    85      low
=========  =======  =====  ======  ======================

Performance
-----------

The figures below come from the signoff run (``signoff run`` on the macro's configuration, through ``make signoff``) of ``.ci/run`` on commit 0986a9b, except acquisition, which comes from ``signoff sim`` of the step bench at each corner on commit ca0ba7f. The core is simulated as its extraction (capacitance only), and the other blocks are schematics with estimated wire loads. The trim rows hold ten fixed-seed mismatch samples at one corner of each process and give the range over the samples of the worst supply and temperature end, so their slow_hot column is empty. Power is judged at typical only. S/N figures are estimates, described under Signal-to-noise estimates. The two rows marked model come from the real-number model, with its parameters fitted at each corner from runs of the same blocks, the core extracted. The trim and model benches integrate by gear.

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 10 10 10 14 12

   * - row
     - limit
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
     - from
     - status
   * - track and hold, full-scale 1 MHz sine, rms error (% of full scale)
     - at most 5
     - 1.55
     - 1.45
     - 1.83
     - 2.23
     - extracted core
     - met
   * - converter loop phase margin, worse of both loops and clock states (deg)
     - at least 45
     - 75.5
     - 76.3
     - 77.8
     - 75.2
     - extracted core
     - met
   * - hold-mode S/N, estimate (dB)
     - at least 46
     - 49.0
     - 49.4
     - 49.4
     - 48.4
     - extracted core
     - met
   * - SFDR at -6 dBFS, 0.9375 MHz (dB)
     - at least 42
     - 44.2
     - 44.8
     - 43.8
     - 43.3
     - extracted core
     - met
   * - acquisition to 0.5 % (ns)
     - at most 20
     - 15.9
     - 16.8
     - 20.8
     - 18.0
     - extracted core
     - not met at slow_hot
   * - power (mW)
     - at most 7.3
     - 5.55
     -
     -
     -
     - extracted core
     - met
   * - gain error after trim, worst end (%)
     - ±0.5
     - -0.21 to +0.15
     - -0.31 to +0.21
     -
     - +0.23 to +0.33
     - extracted core
     - met
   * - offset after trim, worst end (uA)
     - ±1.5
     - -0.89 to +0.78
     - -0.99 to +0.49
     -
     - -0.95 to +0.61
     - extracted core
     - met
   * - offset untrimmed, 1.8 V, 27 C (uA)
     - printed
     - -1.99 to +7.55
     - -2.42 to +7.07
     -
     - -1.35 to +8.30
     - extracted core
     - printed
   * - sample-mode S/N, estimate (dB)
     - at least 54, stretch
     - 52.9
     - 53.1
     - 52.7
     - 52.2
     - extracted core
     - stretch, not met
   * - headroom, least Vds - Vdsat (mV)
     - at least 50, project row
     - 83.3
     - 55.9
     - 59.7
     - 60.8
     - extracted core
     - met
   * - start-up, held-sample gain within 0.1 % after a supply ramp (us)
     - at most 5, project row
     - 0.58
     - 0.73
     - 0.78
     - 0.73
     - extracted core
     - met
   * - output mirror loop phase margin (deg)
     - at least 45, project row
     - 55.2
     - 56.7
     - 56.4
     - 53.5
     - extracted core
     - met
   * - model agreement, untrimmed gain error of the model less the transistors' at ±30 uA (percentage points)
     - ±0.3
     - +0.01
     - -0.01
     - -0.01
     - +0.04
     - model and extracted core
     - met
   * - SNDR on the model at -6 dBFS, 1.001 MHz, 4096 held samples (dB)
     - at least 40, stretch
     - 40.9
     - 41.1
     - 41.1
     - 40.8
     - model
     - stretch, met

The track-and-hold error is the rms difference between the held samples and the input at each sampling edge, with the record means removed and unit gain, at mid-code trims. Acquisition is the time from the start of the track phase until the output stays, within that track phase, inside 0.5 % of the step around the value that it settles to at the new input, the worst of full-scale rising and falling steps. A step may fall anywhere in the hold phase before that track phase. The step bench places one step in each direction whose 1 ns edge ends at the start of the track phase, the latest placement, and one whose edge ends 14 ns ahead of it. The settled value is the output at the end of the last track phase before the input moves again, over 1 us after the step. The headroom row is the project's own and not a limit of the specification. It covers Mc, Mf, the converters' current sources, the pair and its cascodes, the tail sink, the gain DAC's MSB unit and both branches of the output mirror, in track and in hold at -60, 0 and +60 uA, and at +60 uA with gain code 63 and iout held at 1.0 V.

After a supply ramp the held-sample gain is within 0.1 % of its final value in 0.58 to 0.78 us at every corner (start-up row, ``.ci/run`` on commit 0986a9b). Benches that start from a supply ramp take their records after 1.5 us, so no figure in this manual includes the settling.

``signoff run signoff/sample_core.toml`` signs off the drawn core on its own. It reports zero DRC errors, an LVS match, a pedestal within ±1 mV (the step of the hold-node difference across the sampling edge, -0.20 to +0.38 mV) and a hold balance within ±2 % (the hold nodes' step difference over their common step when the tail turns off in hold, -0.44 to -0.04 %), ten mismatch samples at each of the four corners, and ends in SIGNOFF PASS (``.ci/run`` on commit 0106599).

.. figure:: plots/sine.png

   Input, output and the 40 held samples of the full-scale 1 MHz sine at typical, extracted core. Made by ``make`` (the sine bench through ``signoff sim`` at typical, then ``doc/plots/plot_sine.tcl``) on the circuit of commit 12cd339.

.. figure:: plots/step.png

   Full-scale steps from -60 to +60 uA and back at slow_hot, extracted core, each named by how far ahead of the track start its input crosses mid-range. Solid, the steps whose edges end at the track start; dotted, the steps 14 ns ahead. Left, the output at the end of each track phase in the microsecond after each step, against the value that it settles to at the new input. Right, the track phase after each step, in which the output enters the 0.5 % band at 19.3 and 18.6 ns (rising) and 20.8 and 20.0 ns (falling), as the step bench's post computes. Made by ``make plot-step`` on commit 888a358.

.. figure:: plots/transfer.png

   Held samples of the typical sine run against the input at their sampling edge, and their error, paired as the sine bench pairs them for its rms figure (extracted core). Samples taken on a falling input read high and those on a rising input read low, because the output lags the input while it tracks. Made by ``make plot-transfer`` on commit b918395.

Signal-to-noise estimates
-------------------------

ngspice has no periodic noise analysis, and its devices are silent in transient. Every S/N figure in this manual is therefore an estimate from .noise and the hold capacitors' kT/C, folded by the hold duty. The noise bench runs .op and .noise in track mode at the hold nodes and the output. It then runs .noise at the output in hold, with the floating hold nodes pinned at their tracked voltages through noiseless resistors.

With the full-scale output (60 uA peak), hold duty τ = 0.5, fs = 20 MHz and the band Δf from 1 kHz to 10 MHz, the hold-mode noise power at the output is::

    N_hold = G² · [2 τ² (Δf / fs) σ²_h + ∫ S_h df (band)] + ∫ S_b df (band)
    σ²_h   = 2 kT / C_H + ∫ S_h df  (1 kHz to 10 GHz, track mode)

S_h is the differential noise density at the hold nodes in track mode, and G is iout per volt across the hold nodes. S_b is the output noise in hold of the pair, the mirror, the DACs and the bias. C_H is read at the macro's own hold node, with the pair's gate and the dummy switch (noise bench, Design review, row D2). The first term folds the wideband sampled noise into the band. In-band noise, flicker included, is counted once more at full weight, because held samples follow noise that is slow against fs. The switches' share is also counted twice. Both choices make the estimate err low. Sample-mode S/N is the track-mode output noise integrated over the band. The signal power is that of a 60 uA peak sine.

The hold-mode estimate is lowest at fast_hot, 2.4 dB above the limit, where the small MIM corner raises kT/C. The specification asks for hold capacitors of about 5 pF. 1.9 pF is used, because a larger capacitor misses acquisition at slow_hot, and the S/N limit is still met.

.. figure:: plots/spectrum.png

   Output spectrum of the real-number model at typical, -6 dBFS, 3277/65536 of 20 MS/s (1.000 MHz), 65536 held samples with the noise floor: SNDR 41.5 dB, SFDR 45.6 dB. Made by ``make model-spectrum`` on commit e58ec15.

Trim
----

The trim procedure (``trim/trim.tcl``) runs at 1.8 V and 27 C, and its codes are then held over the whole supply and temperature range. It uses DC readings. A reading is iout averaged over the second half of a hold phase, with the clock running and the input held at a DC level, in the fifth hold phase after the input or a code changes. Gain is the difference of the readings at +30 and -30 uA over 60 uA, and offset is their mean.

1. Read the pair at gain codes 16 and 48, with offset code 32.
2. ``trim.tcl gain READINGS`` fits gain against code through the two pairs and prints the candidate gain code, the code that gives the target gain of 0.9984, rounded and held to 0 to 63. Equal gains at both codes (a slope under 1e-5 a code) stop the procedure with an error.
3. Read the pair again at the candidate code, and add it to the readings.
4. ``trim.tcl final READINGS CODES`` confirms the gain. When the confirmed gain differs from the target by more than half a step, the gain code moves by one toward the target. The offset code is 32 plus the confirmed offset in 0.75 uA steps, rounded and held to 0 to 63. Both codes are written to CODES.

The target sits 0.16 % below unity because the gain over temperature bends. Both 0 C ends read high and both 85 C ends low after a trim at 27 C, so a trim to unity would leave the ends centred about 0.16 % high. With the target the trim bench's worst ends read -0.31 to +0.33 % over the 30 samples (``.ci/run`` on commit 0986a9b). The target is a constant of the procedure (``trim::gain_target``).

The readings file is CSV with the header ``gain_code,offset_code,iin_ua,iout_ua`` and one reading a line, currents in uA. The codes file holds the lines ``gain_code N`` and ``offset_code N``. A missing or garbled readings file, a code outside 0 to 63 and a missing reading all stop ``trim.tcl`` with a message and a non-zero exit status. It reports when a code saturates.

Trim codes (currents are design values; gain at typical from the model's fitted parameters, below):

=============  ==============================================  ===========================================
property       gain code (gain5 to gain0)                      offset code (offset5 to offset0)
=============  ==============================================  ===========================================
code 32        Is = 673 uA at typical                          adds nothing
one step       1.875 uA of Is; gain 0.125 % at code 0,         lowers iout by 0.75 uA
               0.115 % at code 32, 0.107 % at code 63
code 0         Is = 613 uA, gain 3.78 % below code 32          raises iout by 24 uA
code 63        Is = 731 uA, gain 3.50 % above code 32          lowers iout by 23.25 uA
=============  ==============================================  ===========================================

Gain follows Is as a power α below one half. The gain figures are (Is / Is_mid)^α from the parameters that the model bench fitted at typical (Is_mid 673.0 uA, gain DAC step 1.726 uA, α 0.449; Real-number model, section Parameters and block runs, ``.ci/run`` on commit 0986a9b). The fit's points lie at codes 16, 32 and 48, so codes 0 and 63 are extrapolated. At the model's other three corners code 0 gives -3.53 to -3.92 % and code 63 +3.27 to +3.63 %. At typical a code reaches the procedure's target if the untrimmed gain error lies within -3.53 to +3.76 %, and a trimmed code then leaves up to half a step, 0.058 % of gain error, at 1.8 V and 27 C. The untrimmed offset must lie within the offset code's range. In the 100-sample mismatch run at typical (``make mismatch`` on commit 0106599, recorded in Corner runs, section Mismatch), the untrimmed offset spans -8.63 to +15.07 uA, the untrimmed gain error -2.18 to +1.40 % and the gain codes 20 to 49.

The trim bench (``trim/bench.tcl``) runs this procedure on the macro for every corner and mismatch sample. It reads at 1.8 V and 27 C, and then holds the codes at 1.7 and 1.9 V and at 0 and 85 C, each supply and temperature point in one transient, and prints the worst end.

.. figure:: plots/trim.png

   Gain error and offset after trim at the four supply and temperature ends, each end's 100 samples sorted by value, at typical with the extracted core. Every sample meets the gain limit, and 13 miss the offset limit. Made by ``make plot-trim`` on the run of ``make mismatch`` on commit 0106599.

Power
-----

The macro draws 5.55 mW (3.09 mA) at typical, 1.8 V and 27 C, with zero input and mid-code trims, the 50 uA reference included (power bench, ``.ci/run`` on commit 0986a9b). The limit is 7.3 mW. At the crossings of the ranges it drew 4.97 to 5.12 mW at 1.7 V before the bias change of commit 6b5e65f (``make crossings`` on commit 23e85e5), not rerun since.

Area
----

Only the core is drawn. The drawn core, with both switches, both hold capacitors, the pair and its cascodes, covers 9,357 um² (``.ci/run`` on commit 0106599). The pair sits in two rows, ABBA over BAAB with dummies, under the 4 x 4 array of interleaved hold-capacitor units. The switches, their dummy switches and the cascodes are mirrored about the vertical axis. The other blocks are not drawn, so the area of the whole macro is not known yet.

.. figure:: plots/sample_core.png

   The drawn core. Made by ``make plot-core`` on the GDS from ``layout/sample_core.tcl``, whose layout is the one signed off on commit 0106599.

Known limits
------------

With the steps that end at the start of the track phase, the acquisition row is not met at slow_hot, so the signoff run ends in SIGNOFF OPEN. Every other row of the specification and every project row is met at the four corners (``.ci/run`` on commit 0986a9b, before those steps were added). Each planted fault is caught by the row it names: the reversed gain pins by the model-agreement row, the small mirror compensation capacitor by the mirror loop row, and the swapped converter sources by the headroom row, since the Ie - Ib source Me1 then carries three times its current and loses its margin under its cascode (same run). The core's missing MIM unit is caught by the core's hold-balance row (the hold nodes' steps when the tail turns off in hold must match within ±2 %, and the fault reads -10.0 to -8.9 % against -0.44 to -0.04 % without it, ``.ci/run`` on commit 0106599). The open list (``signoff/pending``) keeps the following.

Acquisition at slow_hot
   The falling step whose edge ends at the start of the track phase reads 20.76 ns at slow_hot (``signoff sim`` of the step bench on commit ca0ba7f). The converter has not begun to move when the switches close, so the gate node and the hold node settle together in the track phase. Their time constant is set by the converter's gm at the specified Ie and overdrive and by the capacitance of the two nodes, so every way to shorten it takes capacitance from one of them. The three attempts are in Design failures, entry Acquisition with the step at the track start.

Mismatch budgets
   The untrimmed offset is 12.8 uA at 3 sigma against the 6 uA budget, and the ratio Is / Ie spreads 4.80 % at 3 sigma against 1.5 % (``make mismatch`` on commit 0106599, before the bias lines changed), not rerun since.

Sample-mode S/N
   The stretch row reads 52.2 to 53.1 dB against 54 dB and gates nothing.

Real-number model
-----------------

``model/khold.sv`` models the macro in real-number SystemVerilog for system simulation, with the macro's pins as ports (iin and iout as reals, clk, gain[5:0] and offset[5:0] as logic). It follows the signal path block by block: the converter's square law, the track-mode time constant, the pedestal as a function of the tracked voltage, droop and feedthrough in hold, the square-law pair with its gm scaled by the gain DAC, the output stage with the offset DAC, and a white noise floor from a fixed-seed generator. Every parameter is fitted at each corner from short runs of the blocks by the model bench, which also reads the transistors at ±30 uA and compares the model with them (row model_agreement). The document Real-number model gives the equations, the block runs, the fitted parameters and the long records.

Use in a chip schematic
-----------------------

The symbol ``cells/khold.sym`` places the macro in a chip's xschem schematic. It has the pins of the pin table in the order of ``.subckt khold``, with vdd and vss as inout, iout as out and the others as in. The symbol is of type subcircuit and has no schematic beneath it. Its ``spice_sym_def`` attribute puts an ``.include`` of ``spice/khold.spice`` into the chip's netlist, with the absolute path taken from the place where xschem finds the symbol. The macro's ``cells/`` folder must therefore be on the xschem library path, for example through ``XSCHEM_USER_LIBRARY_PATH``, which the kit's xschemrc appends.

The top netlist instantiates the six leaf cells, so a chip simulation must also include their netlists (``make netlist`` writes them to ``build/cells/``) and the kit's models, as the macro's own benches do. These netlists hold the core's schematic, while the figures in this manual use its extraction.

``make symbol-check`` netlists ``tests/cases/khold_place.sch`` with the xschem command line of the netlist rule. The test schematic places the symbol with every pin labelled. The check passes only when the netlist holds one khold instance with the 18 pins in the order of ``.subckt khold`` and one ``.include`` of the macro's top netlist. The same check is part of ``tclsh tests/all.tcl``, so ``make test`` runs it too.
