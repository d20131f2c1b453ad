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
  ▲          └─► ÷4 ─ tap8 ─► sc_phase ─φ1,φ2─► swcap_core (4 trim units: R_u, C_SW, C_S)
 ring ◄─ vgp ◄─ fll_amp (integrator) ◄──────── error current ◄──────────────────┘
  └─► outbuf ─► clk_out (100 fF)          bias: beta multiplier, V_R, amplifier bias
```

## Results

This is the first closed loop: every block is a first cut, simulated as a schematic
(nothing is drawn yet), and the loop is closed at the typical corner. The table gives
the main figures at the typical corner; the datasheet (doc/datasheet.rst, section 5)
gives every figure with its corners and runs. Every transient is noiseless, so no
figure here is random jitter.

| Figure | Value | Limit | Source |
|---|---|---|---|
| reference cycles held in lock at the end of the settling run | 750 | at least 20 | loop bench, settling run on the behavioural oscillator and dividers fitted to the transistor DCO (model) |
| cycles with the right count and correction sign, whole transistor loop | 12 | at least 10 | loop bench, transistor run (schematic) |
| supply power of the transistor loop near 800 MHz | 1.83 mW | at most 22 mW | loop bench, transistor run (schematic) |
| band coverage of the transistor DCO | 327.8 to 889.7 MHz | 400 to 800 MHz | dco bench (schematic) |
| least band overlap | 62.9% | at least 10% | dco bench (schematic) |
| fine step against its design value | 12.9% | at most 20% | dco bench (schematic) |

The loop and dco figures come from `signoff run signoff/suitra.toml` as continuous
integration runs it. The slow corner does not work yet, the supply-step bench, the
loop model, the sequencer, the self-test, the layout and the logic flow are not built,
and every such item stands in `signoff/pending` with its reason.

## Use

Two commands cover normal use, both from the repository's root:

| Command | What it does |
|---|---|
| `make lock-tt` | builds the logic and measurements, then runs the closed transistor loop at the typical corner and prints its figures |
| `make check` | runs the C++ measurement tests, the logic tests, prints the open items, then runs the whole sign-off |

`make check` is the test command that continuous integration runs (`.ci/run`).

## Tools

The project needs the tools below on the PATH and the IHP SG13G2 PDK under
`$PDK_ROOT/ihp-sg13g2`.

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. |
| ngspice 45 | transistor benches, with d_cosim for the logic |
| Icarus Verilog 13 | logic tests and the co-simulated logic |
| g++ and make | the C++ waveform measurements |

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the assembly levels `dco` and `suitra_analog` |
| `benches/` | ngspice testbenches, the loop command bench and the co-simulation wrapper |
| `rtl/` | synthesisable SystemVerilog of the loop logic |
| `meas/` | C++ waveform measurements used by the benches |
| `tests/` | C++ and logic tests, with the inputs they read in `tests/cases/` |
| `signoff/` | sign-off configuration, the copy of the locked limits and the open items |
| `doc/` | datasheet, design review table and design failure notes |
