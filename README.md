# khold

khold is a trimmed current-mode sample-and-hold hard macro for SKY130, placed in front of a video ADC. It samples a single-ended input current of up to ±60 uA at 20 MS/s and returns the held current at its output, with 6-bit trims for gain and offset.

An I-V converter turns the input current into a gate voltage, and a matched replica converter with no input makes the reference voltage. Each voltage is sampled by its own complementary switch onto a hold capacitor at one gate of an NMOS differential pair. Both switches open together at the same bias, so their charge injection is common mode at the pair and is rejected, and a PMOS dummy on each hold node takes back the signal-dependent part. A cascoded PMOS mirror, whose input node is held by a regulating device, returns I1 - I2 as the output current. The tail current carries a small near-threshold share that lowers Is / Ie with temperature against the rise of the gm ratio.

```
 iin ──► converter ──sense──► switch ──┬── hold 1.9 pF + dummy ┐
         (1.5 pF at gate)              │                       ├ pair M1/M2 ── drain1 ──► regulated output_mirror ──► iout
          replica ──────────► switch ──┴── hold 1.9 pF + dummy ┘    │ tail                  ▲
 (both converters share one reference gate line)                    │                       │
 clk ──► clock_driver ── track, track_b ──► switches, dummies       ├◄ bias tail 580 uA     offset trim_dac ◄ offset[5:0]
 iref ─► bias ── references, cascode gates, tail's own line         └◄ gain trim_dac ◄ gain[5:0]
```

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, 0 to 85 C |
| iin | input | signal current, ±60 uA full scale, positive into the pin; the node sits at 0.77 V at typical with zero input (power bench, `make signoff` on 23e85e5) |
| iout | output | held current, positive out of the pin into a load held at mid-rail |
| clk | input | 20 MHz, 50 % duty; high tracks, the falling edge samples |
| iref | input | 50 uA drawn out of the pin by the chip's reference |
| gain0 to gain5 | input | gain trim, binary, gain5 the MSB; code 32 is mid-scale; a higher code raises gain |
| offset0 to offset5 | input | offset trim, binary; code 32 adds nothing; a higher code lowers iout by 0.75 uA a step |

Trim pins are static CMOS levels. The macro has no on-chip logic.

## Results

Figures from the signoff run (`signoff run` on the macro's configuration, through `make signoff`) of `.ci/run` on commit 0986a9b, at the four locked corners: typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.7 V, 0 C), slow_hot (ss, 1.7 V, 85 C) and fast_hot (ff, 1.9 V, 85 C). The switch, hold-capacitor and pair core is simulated as its extraction (capacitance only); the other blocks are schematics with estimated wire loads. The model rows come from the real-number model, with its parameters fitted from the same blocks at each corner; every other row comes from the transistors. Trim rows hold ten fixed-seed mismatch samples at one corner of each process. S/N figures are estimates from .noise and the hold capacitors' kT/C, folded by the hold duty, because ngspice has no periodic noise analysis.

| row | limit | typical | slow_cold | slow_hot | fast_hot | status |
|---|---|---|---|---|---|---|
| track and hold, 1 MHz full scale (% rms) | at most 5 | 1.55 | 1.45 | 1.83 | 2.23 | met |
| converter loop phase margin, worse of both loops and clock states (deg) | at least 45 | 75.5 | 76.3 | 77.8 | 75.2 | met |
| hold-mode S/N, estimate (dB) | at least 46 | 49.0 | 49.4 | 49.4 | 48.4 | met |
| SFDR at -6 dBFS (dB) | at least 42 | 44.2 | 44.8 | 43.8 | 43.3 | met |
| acquisition to 0.5 % of the settled value (ns) | at most 20 | 15.9 | 16.8 | 20.8 | 18.0 | not met at slow_hot |
| power (mW) | at most 7.3 | 5.55 | | | | met |
| gain error after trim, worst end (%) | ±0.5 | -0.21 to +0.15 | -0.31 to +0.21 | | +0.23 to +0.33 | met |
| offset after trim, worst end (uA) | ±1.5 | -0.89 to +0.78 | -0.99 to +0.49 | | -0.95 to +0.61 | met |
| offset untrimmed (uA, printed) | | -1.99 to +7.55 | -2.42 to +7.07 | | -1.35 to +8.30 | stretch |
| sample-mode S/N, estimate (dB) | at least 54 | 52.9 | 53.1 | 52.7 | 52.2 | stretch, not met |
| model agreement, untrimmed gain error of the model less the transistors' (percentage points) | ±0.3 | +0.01 | -0.01 | -0.01 | +0.04 | met |
| SNDR of the model at -6 dBFS near 1 MHz, 4096 samples (dB) | at least 40 | 40.9 | 41.1 | 41.1 | 40.8 | stretch, met |
| headroom, least Vds - Vdsat (mV, own row) | at least 50 | 83.3 | 55.9 | 59.7 | 60.8 | met |
| start-up, gain settled to 0.1 % after a supply ramp (us, own row) | at most 5 | 0.58 | 0.73 | 0.78 | 0.73 | met |
| output mirror loop phase margin (deg, own row) | at least 45 | 55.2 | 56.7 | 56.4 | 53.5 | met |

The trim rows give the range over the ten samples of the worst end. The trim aims 0.16 % below unity, because after a trim at 27 C both 0 C ends read high and both 85 C ends low at every process. Every one of the 30 samples then lies inside ±0.5 % of gain and ±1.5 uA of offset at every end, with the load holding iout at mid-rail of each supply. The gain codes run from 12 to 41. The trim bench prints each end split into track-mode gain and hold over track. Acquisition is judged against the value that the output settles to at the new input, read over 1 us after the step, for steps whose edges end at the start of the track phase and for steps 14 ns ahead of it. Its row comes from `signoff sim` of the step bench at each corner on commit ca0ba7f, which added the steps that end at the track start. The falling one reads 20.76 ns at slow_hot, so the row is open. The same step 14 ns ahead reads 19.97 ns, as the bench's only placement did in `.ci/run` on commit 0986a9b. The headroom row is the project's own.

Every open row is listed with its best figure in `signoff/pending`, which CI prints. Every planted fault is caught by the row it names. `signoff run signoff/sample_core.toml` signs the drawn core off on its own (DRC, LVS, extraction, the pedestal row and the hold-balance row, which catches the planted missing hold-capacitor unit) and ends in SIGNOFF PASS. The chopped gm-ratio loop that should set Is / Ie is not built. Its design was reviewed and two prototypes missed its balance, which `signoff/pending` and the design review record.

| block | schematic | drawn | DRC | LVS | extracted | model |
|---|---|---|---|---|---|---|
| converter | yes | no | | | | curvature, gm |
| sample_core | yes | yes | clean | match | capacitance | pedestal, droop, feedthrough, acquisition, pair |
| output_mirror | yes | no | | | | output gain, curvature and offset |
| trim_dac | yes | no | | | | gain and offset DAC steps |
| bias | yes | no | | | | tail current, through the front-end run |
| clock_driver | yes | no | | | | sampling edge, through the front-end run |

The model column names what the real-number model (`model/khold.sv`) takes from each block's runs at each corner; the model page gives its equations and the agreement.

## Use

The project needs `signoff`, the sign-off tool installed with the machine, and judges every landing by it. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

Two commands do all the set-up on a fresh machine (Debian packages through `apt-get`, run as root):

| command | what it does |
|---|---|
| `make` | netlists the leaf cells with xschem, draws the core with Magic, runs the typical sine bench, prints its figure and writes `build/sine.png` |
| `make test` | the Tcl test suites, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`; it fails unless every verdict is PASS or OPEN |

Targets outside CI, with their results recorded in the documents:

| target | what it runs |
|---|---|
| `make sweep-lengths` | lengths and finger widths of Mc and the pair in the whole macro (length sweep page) |
| `make gm-drift` | gm(M1) / gm(Mc) and the macro's DC gain at the trim bench's five supply and temperature points, tt and ff, and the track-mode gain at 1.8 V at seven temperatures from 0 to 85 C at ss, tt and ff |
| `make sweep-curve` | the seven-point curve for pair candidates and for variants of the tail's temperature share (length sweep page) |
| `make dummy-sweep` | hold-mode over track-mode gain at 1.8 V, 27 C and the four ends, ss, tt and ff (dummy sweep page) |
| `make supply-sweep` | track-mode gain from 1.7 to 1.9 V at 0, 27 and 85 C, ss, tt and ff (output mirror page) |
| `make bias-lines` | the step bench at slow_hot with several times the decoupling on vcasp, then on vcasn (corner runs page) |
| `make replica-sizes` | gm of replicas of Mc and of a pair device against the main devices at equal density, 0 to 85 C, ss, tt and ff (length sweep page) |
| `make core-bias` | the core's port levels in the macro at typical, which the core's pedestal bench copies |
| `make mismatch-devices` | the trim bench with one device at +1 sigma of its kit mismatch at a time, by device group (`PROCESS`, tt unless given) |
| `make transfer-compare` | the transistors' held DC transfer over full scale beside the model's (model page) |
| `make mismatch` | the trim bench on 100 fixed-seed mismatch samples at typical, with the mean and spread of every figure |
| `make crossings` | the step, loop, noise, headroom and power benches at the crossings of the ranges |
| `make vcasp-sweep` | the output mirror's margins over a forced vcasp at one corner |
| `make tail-drift` | the tail sink's error from a threshold shift at 27 and 85 C |
| `make plot-transfer` | the typical sine run, then its held samples against the input in `doc/plots/transfer.png` |
| `make plot-step` | the step bench at slow_hot in build/plot-step, then its acquisition in `doc/plots/step.png` |
| `make plot-trim` | trimmed gain error and offset of every sample in a mismatch run (`MISMATCH`, default build/mismatch) in `doc/plots/trim.png` |
| `make model-linearity` | the model bench at `MODEL_CORNER` (typical unless given), then the model's DC transfer over full scale and its deviation from the best line |
| `make model-spectrum` | the same, then 65536 held samples of the model at -6 dBFS, with SNDR, SFDR and `doc/plots/spectrum.png` |
| `make layout`, `make plot-core` | the drawn core's GDS in build/gds and its picture |
| `make symbol-check` | netlists the macro's symbol placed in a test schematic and checks its instance line (also run by `make test`) |

Tools: ngspice 45, xschem, Magic, KLayout, Verilator 5 for the model, Tcl 8.6 with tcllib, gnuplot (Debian's `gnuplot-nox`) for the plots, and the SKY130 PDK under `$PDK_ROOT`. The core's picture is drawn by KLayout's Python module (`$PYTHON_EXE`).

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | xschem leaf schematics: converter, sample_core, output_mirror, trim_dac, bias, clock_driver; `khold.sym`, the macro's symbol for a chip schematic |
| `layout/sample_core.tcl` | the Magic script that draws the core |
| `spice/khold.spice` | the level above the cells, hand-written, with estimated wire loads |
| `benches/` | ngspice decks, `measure.tcl` (the measurement procedures), the post scripts, the sweeps and the crossings configuration |
| `trim/` | `trim.tcl`, the production trim procedure, and `bench.tcl`, the trim testbench |
| `model/` | `khold.sv`, the real-number model, its Verilator testbench, the model bench with its fitting procedures, and the long records |
| `tests/` | tcltest suites; `tests/cases/` holds the inputs that the project writes, `tests/faults/` the planted faults |
| `signoff/` | the macro's configuration, the core's own configuration, the locked limits and the pending list |
| `doc/` | the datasheet, the model page, design review, design failures, the length sweep, the dummy sweep, the output mirror and the corner runs |

The whole CI run (`.ci/run` in a fresh clone of commit 0986a9b with an empty HOME, the Tcl suites and both sign-offs with their faults) took 17 min 14 s on this machine with 8 cores and nothing else running, and ended in SIGNOFF PASS for khold and for sample_core, when the step bench placed each step 14 ns ahead of the track phase. With the steps that end at the track start, khold's acquisition row is open and its run ends in SIGNOFF OPEN. It was not timed on 2 cores.

![typical sine run](doc/plots/sine.png)

The plot is generated by `make` (`doc/plots/plot_sine.tcl` on the typical sine run, extracted core), made on commit 2c0df54 and copied here.

![drawn core](doc/plots/sample_core.png)

The drawn core, 9,357 um² (area from `.ci/run` on commit 0106599, picture from `make plot-core`). The pair sits in two rows, ABBA over BAAB with dummies, under the 4 x 4 array of interleaved hold-capacitor units, and the switches, their dummy switches and the cascodes are mirrored about the vertical axis.

The datasheet shows the held-sample transfer, the step at slow_hot, the trim over the 100-sample run and the model's spectrum, each with the run that made it.
