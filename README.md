# khold

khold is a trimmed current-mode sample-and-hold hard macro for SKY130, placed in front of a video ADC. It samples a single-ended input current of up to ±60 uA at 20 MS/s and returns the held current at its output, with 6-bit trims for gain and offset.

An I-V converter turns the input current into a gate voltage, and a matched replica converter with no input makes the reference voltage. Each voltage is sampled by its own complementary switch onto a hold capacitor at one gate of an NMOS differential pair. Both switches open together at the same bias, so their charge injection is common mode at the pair and is rejected. A cascoded PMOS mirror returns I1 - I2 as the output current.

```
 iin ──► converter ──sense──► switch ──┬── hold 3 pF ──┐
                                       │               ├ pair M1/M2 ── drain1 ──► output_mirror ──► iout
          replica ──────────► switch ──┴── hold 3 pF ──┘    │ tail                  ▲
 (both converters share one reference gate line)            │                       │
 clk ──► clock_driver ── track, track_b ──► switches        ├◄ bias tail 540 uA     offset trim_dac ◄ offset[5:0]
 iref ─► bias ── references, cascode gates                  └◄ gain trim_dac ◄ gain[5:0]
```

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, 0 to 85 C |
| iin | input | signal current, ±60 uA full scale, positive into the pin; the node sits near 0.78 V |
| iout | output | held current, positive out of the pin into a load held near 0.9 V |
| clk | input | 20 MHz, 50 % duty; high tracks, the falling edge samples |
| iref | input | 50 uA drawn out of the pin by the chip's reference |
| gain0 to gain5 | input | gain trim, binary, gain5 the MSB; code 32 is mid-scale; a higher code raises gain |
| offset0 to offset5 | input | offset trim, binary; code 32 adds nothing; a higher code lowers iout by 0.75 uA a step |

Trim pins are static CMOS levels. The macro has no on-chip logic.

## Results

Figures from `signoff run signoff/khold.toml` on the schematics (no block is drawn yet), at the four locked corners: typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.7 V, 0 C), slow_hot (ss, 1.7 V, 85 C) and fast_hot (ff, 1.9 V, 85 C). Trim rows hold ten fixed-seed mismatch samples at one corner of each process. S/N figures are estimates from .noise and the hold capacitors' kT/C, folded by the hold duty, because ngspice has no periodic noise analysis.

| row | limit | typical | slow_cold | slow_hot | fast_hot | status |
|---|---|---|---|---|---|---|
| track and hold, 1 MHz full scale (% rms) | at most 5 | 1.96 | 1.37 | 2.16 | 2.69 | met |
| converter loop phase margin (deg) | at least 45 | 50.3 | 49.7 | 56.1 | 51.7 | met |
| hold-mode S/N, estimate (dB) | at least 46 | 48.8 | 48.8 | 49.7 | 49.4 | met on the schematic |
| SFDR at -6 dBFS (dB) | at least 42 | 43.7 | 44.2 | 42.05 | 41.69 | open |
| acquisition to 0.5 % (ns) | at most 20 | 17.1 | 17.2 | 19.5 | 18.0 | met |
| power (mW) | at most 7.3 | 4.08 | | | | met |
| gain error after trim, worst end (%) | ±0.5 | +2.2 | +2.9 | | -2.7 | open |
| offset after trim, worst end (uA) | ±1.5 | 1.32 | -1.30 | | 2.29 | open |
| offset untrimmed (uA, printed) | | -3.0 to 8.7 | -3.4 to 8.7 | | -2.4 to 9.0 | stretch |
| sample-mode S/N, estimate (dB) | at least 54 | 51.8 | 51.4 | 51.8 | 52.0 | stretch, not met |
| headroom, least Vds - Vdsat (mV) | at least 50 | 101 | 65 | 57 | 12.6 | open |
| model agreement (percentage points) | ±0.3 | | | | | not built |

Every open row is listed with its best figure in `signoff/pending`, which CI prints.

## Use

The project needs `signoff`, the sign-off tool installed with the machine, and judges every landing by it. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

Two commands do all the set-up on a fresh machine (Debian packages through `apt-get`, run as root):

| command | what it does |
|---|---|
| `make` | netlists the leaf cells with xschem, runs the typical sine bench, prints its figure and writes `build/sine.png` |
| `make test` | the Tcl test suites, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`; it fails unless every verdict is PASS or OPEN |

Other targets: `make sweep-lengths` runs the two-device sweep of the length sweep page, and `make gm-drift` reads the pair-to-converter gm ratio in the whole macro at 0, 27 and 85 C.

Tools: ngspice 45, xschem, Tcl 8.6 with tcllib, gnuplot (Debian's `gnuplot-nox`) for the plot, and the SKY130 PDK under `$PDK_ROOT`.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | xschem leaf schematics: converter, sample_core, output_mirror, trim_dac, bias, clock_driver |
| `spice/khold.spice` | the level above the cells, hand-written, with estimated wire loads |
| `benches/` | ngspice decks, `measure.tcl` (the measurement procedures) and the post scripts |
| `trim/` | `trim.tcl`, the production trim procedure, and `bench.tcl`, the trim testbench |
| `tests/` | tcltest suites; `tests/cases/` holds the inputs that the project writes |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design failures and the length sweep |

A whole CI run (`.ci/run` in a fresh clone) took 4 min 13 s to 6 min 29 s on this machine in three runs, with 8 cores and 33 to 50 CPU minutes. It was not timed on 2 cores.

![typical sine run](doc/plots/sine.png)

The plot is generated by `make` (`doc/plots/plot_sine.tcl` on the typical sine run, schematic) and copied here.
