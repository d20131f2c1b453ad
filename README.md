# Suitra

Suitra is a 400 to 800 MHz clock generator IP for IHP SG13G2 at 1.2 V. It is an
integer-N bang-bang digital PLL (50 MHz reference, N = 8 to 16) whose DCO is a
three-stage current-starved ring held by a switched-capacitor frequency-locked loop
(FLL). The FLL sets the ring's frequency to 8/(R0·C_SW), so the oscillator's gain is a
capacitor ratio and its supply pushing is suppressed inside the FLL bandwidth. The
loop logic is SystemVerilog clocked by the reference.

```
 ref ──► bbpfd ──bb──► logic (ref) ──FIFO──► logic (tap8): codes, DSM ─────────┐
           ▲ fb                                                                 │
 osc ─► div2 ─► counter ÷N ─► fb (retimed on osc)                               ▼
  ▲          └─► tapdiv ─ tap8 ─► sc_phase ─φ1,φ2─► swcap_core (4 trim units: R_u, C_SW, C_S)
 ring ◄─ vctl ◄─ fll_amp (integrator) ◄─────── error current ◄──────────────────┘
  └─► outbuf ─► clk_out (100 fF)          bias: beta multiplier, V_R, amplifier bias
```

## Results

Every block is redesigned from the first closed loop for supply pushing, start-up,
trim-normalised FLL gain and mismatch, and the logic now calibrates the loop from
power-on: band search, hop learning, acquisition, lock detection, noise trim, band
hops, the monitor and N_CNT. The C++ loop model runs around the Verilated logic. Every
block bench meets its rows at the typical, slow and fast corners. The core bench
(sc_phase, swcap_core and bias with tap8 from a clock source) runs in the sign-off at
every corner and mismatch sample. It reads the band overlap and the supply shift in
every sample and meets every row but the supply residue, which stands in
`signoff/pending` after three recorded attempts.

The FLL's amplifier takes its reference through a 2 us low-pass, with a start bypass,
and each integrating slice has a zero resistor, so the proportional path through the
mirror diode that slowed the closed loop is gone. The fll_loop bench (`make sweep
BENCH=fll_loop`) reads the FLL's loop gain at tt and fast. The model bench runs in the
sign-off at every corner and takes a 16-LSB step of the transistor DCO from a held
preset. At tt the step settles to 100 ppm in 255 ns (sign-off run of commit 3b53718), but the fit of its shape is
refused at every corner, and at slow and fast the base before the step does not
settle, so the step and model rows stand in `signoff/pending`. The dco and loop benches
still run outside continuous integration as `make sweep`, and every row that they hold
stands in `signoff/pending`.

The table gives the main figures. The datasheet (doc/datasheet.rst) gives every figure
with its corner and run.

| Figure | Value | Limit | Source |
|---|---|---|---|
| ring supply pushing at 800 MHz, worst corner | 0.63% per 1% | at most 1% per 1% | ring bench, slow corner (schematic) |
| bias start from enable, worst corner | 134 ns | at most 1000 ns | bias bench, fast corner (schematic) |
| V_R change per 1% of supply, worst corner | 0.0048% | at most 0.006% | bias bench, fast corner (schematic) |
| DCO start from the supply ramp | 1.157 us (tt), 0.748 us (fast) | at most 3 us | dco bench runs of commits 7b74c22 (tt) and f88165e (fast) (schematic), outside the sign-off |
| settled DCO windows | 827.5 MHz (tt) and 811.8 MHz (fast) at the law's 830 MHz code, 359.2 MHz at the lowest band's bottom (fast) | 800 MHz and 400 MHz | dco bench runs of commits 7b74c22 (tt) and f88165e (fast) (schematic), outside the sign-off |
| fine step error against c_f/C_sub | 1.70% (tt), 0.42% (slow), 2.89% (fast), 1.25 to 2.33% (tt samples) | at most 20% | core bench, sign-off run of commit 3b53718 (schematic) |
| FLL term at 1 MHz, 800 MHz, m = 2 | -92.2 dBc/Hz (tt), -92.9 (slow), -92.6 (fast) | at most -92 dBc/Hz at tt | core bench, sign-off run of commit 3b53718 (schematic) |
| core supply residue | 160 and 203 ppm per 1% (tt, +5% and -5%), 381 (slow, +5%), 197 (fast, -5%) | at most 40 ppm per 1% | core bench, sign-off run of commit 3b53718 (schematic) |
| least band overlap of the core, adjacent pair by the law | 59.6% (tt), 59.4% (slow), 59.4% (fast), 59.5 to 59.8% (tt samples) | at least 10% | core bench, sign-off run of commit 3b53718 (schematic) |
| core settled shift for a 5% supply step | 0.101% (tt), 0.190% (slow), 0.098% (fast), 0.091 to 0.101% (tt samples) | at most 0.5% | core bench, sign-off run of commit 3b53718 (schematic) |
| settled shift after a 5% supply step | 0.097% (fast, -5%), -0.075% (tt, +5%) | at most 0.5% | dco bench runs of commits f88165e (fast) and 7b74c22 (tt) (schematic), outside the sign-off |
| cold start to clk_out, worst of N and corners | 53.7 us | at most 60 us | loop model on the design parameter files (model, not fitted) |
| jitter-transfer bandwidth over N and corners, read with a 5 ps (peak) sinusoidal phase modulation of the reference | 1.92 to 2.90 MHz | 0.5 to 3 MHz | loop model on the design parameter files (model, not fitted) |
| integrated jitter at 800 MHz, typical corner | 9.81 ps (estimate) | at most 15 ps | loop model on the design parameter file (model, not fitted) |
| FLL 16-LSB step to 100 ppm, typical corner | 255 ns | at most 300 ns | model bench, sign-off run of commit 3b53718 (schematic) |
| FLL phase margin with the tap8 hold, m = 1, 2, 4 | 61.7, 72.9, 79.5 deg (tt), 48.4, 58.5, 65.1 deg (fast) | at least 45 deg | fll_loop bench, runs of commit e6b07d3 (schematic) |
| failed cases of the logic bench | 1 of 18 | 0 | logic bench (model with the logic) |
| unknown outputs after reset | 0 | 0 | logic bench, reset test in Icarus |

The DCO figures come from the dco bench's runs from presets. Its segments now start
from the whole state of the segment before, but one band window of the fast run had
not settled and tt and slow have not run with them (datasheet, section 4.3).
The model figures come from the design parameter files with each corner's
tracking gains (commit ab24063, `suitra_model figures`, seed 1), because the model
bench's fit is refused at every corner (datasheet, section 4.5). They are not sign-off
figures.

## Use

The commands below run from the repository's root.

| Command | What it does |
|---|---|
| `make all` | builds the logic images, the loop model with the Verilated logic, the fit tool and the measurements |
| `build/bin/suitra_model figures --params tests/cases/model/design_tt.params` | runs the loop model on the typical design parameter file (seed 1) and prints the tracking gains, the cold start of N = 8, 12 and 16 step by step against its budget, the jitter transfer, the jitter estimate, the monitor's misses and false flags, and the supply-ripple and noise-trim figures; it takes about 22 CPU-s |
| `make check` | runs the C++, model and logic tests, prints the open items, then runs the whole sign-off |
| `make sweep BENCH=dco CORNER=tt` | runs one transistor bench (dco, fll_loop or loop) at one corner from `sweeps/transistor.toml`, outside the sign-off |

`make check` is the test command that continuous integration runs (`.ci/run`).

## Tools

The project needs the tools below on the PATH and the IHP SG13G2 PDK under
`$PDK_ROOT/ihp-sg13g2`.

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. |
| ngspice 45 | transistor benches, with d_cosim for the logic |
| Icarus Verilog 13 | logic tests, the reset test and the co-simulated logic |
| Verilator 5 | the loop model around the logic |
| g++ and make | the loop model, the fit tool and the C++ waveform measurements |

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the assembly levels `dco` and `suitra_analog` |
| `benches/` | ngspice testbenches, the command benches (logic, model, loop) and the co-simulation wrapper |
| `rtl/` | synthesisable SystemVerilog of the loop logic |
| `meas/` | C++ waveform measurements used by the benches |
| `model/` | event-driven C++ loop model around the Verilated logic, and the fit tool in `model/fit/` |
| `tests/` | measurement, fit, model and logic tests, with the inputs they read in `tests/cases/` |
| `signoff/` | sign-off configuration, the copy of the locked limits and the open items |
| `sweeps/` | configuration of the transistor benches run outside continuous integration |
| `doc/` | datasheet, design review table and design failure notes |
