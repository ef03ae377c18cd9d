Real-number model
=================

``model/khold.sv`` is a real-number SystemVerilog model of the macro for system simulation, such as the video ADC's own testbench. It follows the signal path of the transistors, block by block, and each of its parameters is measured on those blocks at the corner in question. Verilator 5 compiles it with ``--binary --timing``.

Ports
-----

============  =========  ===========================================================
port          type       function
============  =========  ===========================================================
iin           real in    signal current in A, positive into the pin
iout          real out   output current in A, positive out of the pin
clk           logic in   high tracks, the falling edge samples
gain[5:0]     logic in   gain trim code, pins gain5 to gain0
offset[5:0]   logic in   offset trim code, pins offset5 to offset0
============  =========  ===========================================================

The model has no supply or reference pins. Supply, temperature and process enter through the parameters of the corner.

Equations
---------

The converter turns the input current i into the gate voltage of the signal converter less that of the replica. Mc follows the square law about its bias Ie, and the curvature 1/Ie is a parameter of its own, because velocity saturation moves the effective Ie away from the 600 uA that flows::

    v_in = v_conv + 2 i / (gm_conv (1 + sqrt(1 + i / Ie)))

While clk is high the hold-node difference v approaches v_in with the acquisition time constant τ. At the falling edge the switches add the pedestal, and the model draws one sample of the white noise floor, referred to the hold node through the pair's gm::

    dv/dt     = (v_in - v) / τ                                   (track)
    v_held    = v + p0 + p1 v + p2 v² + n / gm_pair               (falling edge)
    v(t)      = v_held + droop (t - t_s) + k_ft (v_in(t) - v_in(t_s))   (hold)

The pair is a square-law pair whose gm grows as a power α of the tail current Is. The gain DAC sets Is, and the output stage (mirror, offset DAC and load) returns the difference d = I1 - I2 with a slope near one, a small curvature and a term in Is through the mirror's error::

    Is    = Is_mid + ΔIs (gain - 32)
    d     = d0 + gm_pair (Is / Is_mid)^α · v · sqrt(1 - c v²),   c ∝ (Is / Is_mid)^(2α - 2)
    iout  = o0 + o1 d + o2 d² + o_cm (Is - Is_mid) - ΔI_off (offset - 32)

The noise draws come from a fixed-seed xorshift generator through the Box-Muller transform, so a record repeats exactly. The model advances its state at every input or clock event and at least every 0.5 ns.

Parameters and block runs
-------------------------

The model bench (``model/bench.tcl``, the command bench ``model`` in the macro's configuration) runs five short simulations at each corner, through the kit header and the cells' netlists that the sign-off gives it, with the core as its extraction. It fits the parameters, builds the model twice under Verilator, and compares it with the transistors.

===================  ===============================================================  ========================================
run                  circuit                                                          parameters
===================  ===============================================================  ========================================
converters (DC)      both converters and the bias, input swept -60 to +60 uA          v_conv, gm_conv, 1/Ie (least squares
                                                                                      in the equation's own form)
output stage (DC)    mirror, offset DAC, bias and load, with the pair's currents      o0, o1, o2, o_cm, ΔI_off, and the
                     forced as Is/2 ± d/2                                             resistance each drain sees
front end (tran)     converters, clock driver, core, bias and gain DAC, drains        p0, p1, p2, gm_pair, c, α, Is_mid,
                     held as the output stage holds them, nine DC points at           ΔIs, droop, k_ft, τ
                     gain codes 16, 32 and 48
noise (.noise)       the noise bench's deck at the corner                             noise floor, the square root of the
                                                                                      hold-mode noise power N_hold
transistors (tran)   the whole macro at mid codes, ±30 uA, read as the trim bench     the reference for the agreement
                     reads
===================  ===============================================================  ========================================

Each front-end point is read in the hold phase opened by the fifth falling edge after its change. The tracked voltage is the hold-node difference averaged over the last 1.5 ns before the falling edge. The pedestal is the late-hold mean less the tracked voltage, with the droop over the phase taken out again. The droop is the slope of a straight line through the hold phase. The feedthrough is the move of the hold node against the move of the converter at each change of input inside a hold phase. τ comes from ln|v - v_end| over the track phase after the full-scale step, between 30 % and 1 % of the first error.

The DC readings of the model run on a build with the noise floor at zero, because the transistors' transient has no noise, and the spectrum runs on the build with it. The bench prints ``gain_err_delta_pp`` (the model's untrimmed gain error at ±30 uA less the transistors', in percentage points) and ``sndr_db`` (SNDR of 4096 held samples of the model at -6 dBFS and 205/4096 of 20 MS/s, 1.001 MHz), both from the model, with the fitted parameters beside them.

Fitted parameters (model bench of ``.ci/run`` on commit 0986a9b, extracted core):

=======================  ========  =========  ========  ========
parameter                typical   slow_cold  slow_hot  fast_hot
=======================  ========  =========  ========  ========
gm_conv (mS)             1.937     2.070      1.653     1.663
Ie from curvature (uA)   701       695        702       746
gm_pair (mS)             1.950     2.068      1.645     1.699
pedestal slope p1 (%)    0.34      0.25       0.24      0.40
τ (ns)                   2.58      2.71       3.34      2.69
droop (mV/us)            0.111     0.068      0.135     0.212
feedthrough (%)          0.60      0.55       0.55      0.65
Is at mid code (uA)      673.0     655.3      650.6     692.9
gain DAC step (uA)       1.726     1.710      1.751     1.763
α                        0.449     0.458      0.426     0.423
o1                       0.9976    0.9978     0.9974    0.9974
offset DAC step (uA)     0.775     0.762      0.766     0.788
noise floor (uA rms)     0.151     0.144      0.144     0.162
=======================  ========  =========  ========  ========

Agreement
---------

=====================================  =======  =========  ========  ========
figure                                 typical  slow_cold  slow_hot  fast_hot
=====================================  =======  =========  ========  ========
untrimmed gain error, model (%)        +0.78    -0.09      -0.50     +2.23
untrimmed gain error, transistors (%)  +0.77    -0.07      -0.50     +2.19
difference (percentage points)         +0.01    -0.01      -0.01     +0.04
untrimmed offset, model (uA)           +2.12    +1.63      +1.58     +2.78
untrimmed offset, transistors (uA)     +2.14    +1.64      +1.61     +2.84
SNDR of the model, -6 dBFS (dB)        40.9     41.1       41.1      40.8
=====================================  =======  =========  ========  ========

The limit of the specification is ±0.3 percentage points at every corner (row model_agreement), and 40 dB of SNDR on the model is a stretch row (sndr_model). Same run as the parameters.

The block runs cannot see the wiring of the level above them. The planted fault ``tests/faults/reversed_gain_bits.patch`` reverses the gain pins at the top level, so mid code sets the one-unit bit of the gain DAC, and the row model_agreement must fail under it.

Long records
------------

Records too long for CI run on the models that the bench builds, as make targets (``MODEL_CORNER=typical`` unless given):

``make model-linearity``
   DC transfer at mid codes from -60 to +60 uA in 2 uA steps, each read as the trim bench reads iout, and its deviation from the best straight line in % of the 60 uA full scale.

``make model-spectrum``
   65536 held samples at -6 dBFS and 3277/65536 of 20 MS/s (1.000 MHz), with the noise floor, SNDR and SFDR, and the spectrum in ``doc/plots/spectrum.png``.

Both were run at typical on the tree of commit e58ec15, with the model parameters fitted on that tree:

==============================================  ==============
figure                                          model, typical
==============================================  ==============
best-line gain over ±60 uA                      1.0076
best-line offset (uA)                           +0.004
largest deviation from the best line (% FS)     -1.60 at -60 uA
deviation at 0 and +60 uA (% FS)                +0.74, -1.23
SNDR, 65536 samples, -6 dBFS (dB)               41.5
SFDR, 65536 samples, -6 dBFS (dB)               45.6
==============================================  ==============

The deviation is a bow, the square law of the converter that the pair does not undo, and its second harmonic sets the SFDR.

``make transfer-compare`` reads the transistors' held transfer at the same 61 points, on the model run's own header and netlist (extracted core), and prints it beside the model's. At typical on commit 522968a:

==============================================  ===========  =====
figure                                          transistors  model
==============================================  ===========  =====
best-line gain over ±60 uA                      1.0054       1.0076
best-line offset (uA)                           -0.09        +0.00
deviation at -60 uA (% FS)                      -1.52        -1.60
deviation at 0 uA (% FS)                        +0.75        +0.74
deviation at +60 uA (% FS)                      -1.30        -1.23
==============================================  ===========  =====

The model's deviation follows the transistors' within 0.29 % of full scale over the whole range (largest at +58 uA), and within 0.20 % inside ±50 uA. The transistors' SFDR bench reads 47.5 dB at typical on 64 samples at 0.9375 MHz.

.. figure:: plots/spectrum.png

   Output spectrum of the model at typical, -6 dBFS, 65536 held samples, from ``make model-spectrum``.
