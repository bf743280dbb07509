# Plurell

Plurell is the transmit clock of a die-to-die link on a SKY130 1.8 V chiplet: a bang-bang digital PLL that
takes a 62.5 MHz reference and makes 1.0 GHz (875 MHz to 1.125 GHz, N = 14, 16, 18), forwarded beside the data
lanes into 150 fF. Its oscillator is a three-stage differential ring with symmetric loads whose supply
sensitivity is cancelled by one bias voltage V_CM: the same node (`vcmp` = VDD - V_CM) gates the DAC's unit
current sources, its band (offset) cells and the replica loop's target, so that the ring's current tracks
V_CM and its swing equals V_CM (f = I / (4 N lambda C V_CM), after Terosiet et al., "A Self-Sufficient
Digitally Controlled Ring Oscillator Compensated for Supply Voltage Variation", ICECS 2011). The analog blocks
are hand-written SPICE for ngspice 45 on the SKY130 kit; the logic is synthesisable SystemVerilog; the loop
model and the measurements are Python.

## Block diagram

```
REF_IN ─► refbuf ─ref─┬────────────────────────────► saff.clk        saff.q ─pd─┐
62.5 MHz (pad, 50 Ω)  ├─► logic.clk_ref (APB, sequencer, searches, filter, decoders)  ◄──┘
                      │  (pd captured on ref's falling edge; codes leave on ref's falling edge)  ▲ div_clk
                                 band_th[30:0]         │
                         fine_th[30:0] fine_bin[4:0]   │
bias ─vcmp,vpc──────────────────► dac ─vn─► ring (3 differential stages) ─┬─► d2s ─► fcbuf ─┬─► FCLK (150 fF)
  └─vcmp─► opamp ─vr─► ring loads, replica ◄─vn                           │    ▲ dcc ◄──────┘ (duty corrector)
                       replica ─rep─► opamp (rep = vcmp: load drop = V_CM) ├─► d2s ─┬─► div2 ─► divn(7/8/9) ─div─┬─► saff.d
                                                                           │        └─► divn (restart and output retimed on the DCO clock)
                                                                           └─► d2s (dummy: equal load)            └─► logic.div_clk
```

One block a file in `analog/` (bias, dac, opamp, replica, ring, d2s, fcbuf, dcc, div2, divn, saff, refbuf);
`analog/pll_analog.spice` joins them with estimated wire loads (levels dco_core, divider, detector, and
pll_analog). The logic is `rtl/plurell_ctrl.sv` and its modules. Benches are in `benches/`, the loop model
and measurement code in `plurell/`, tests in `tests/`.

From reset and with no register write, the logic waits out the bias (BIAS_WAIT, 5.12 us), finds its band
and fine code by sign and rate probes of the restarted divider, measures its own lock position p (the
fine LSB's relative step, register PMEAS), makes a calibration hop that teaches HOP_OFFSET, and locks
through the slew, acquisition and tracking gears. Locked, it hops one band with HOP_OFFSET before the fine
code rails and sets FAIL (sticky, with the DAC lines parked at band 0 code 0) for a reference that no band
reaches. After a loss of lock it first re-acquires from the band and code it holds (divider restarted,
slew and acquisition gears) and searches again only when that fails. A warm start (CTRL.warm, cleared on
entry to PHASE_ACQ) skips the searches but keeps every exit of a cold start. A watchdog clocked by the
divided clock drops the `locked` pin 16 divided cycles after the last reference edge and sets the sticky
STATUS.REF_LOST when the reference returns, and the interrupted step is taken again.

## Tools

- `signoff`, the project's sign-off tool: `signoff run signoff/plurell.toml` judges every row of the
  specification (locked in `signoff/plurell.limits.toml`) and the project's own rows. Its last line is the
  verdict; only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
  project's list of what is not met yet, `signoff/pending`, which CI prints.
- ngspice 45 (with XSPICE and d_cosim for the logic in the loop), Icarus Verilog 13, Verilator, Yosys
  (read_slang), Python 3.11 with numpy, scipy, matplotlib, pytest and cocotb, and the SKY130 kit under
  `$PDK_ROOT`.

## Use

```
make setup                     # installs every apt and pip package the project uses
make loop                      # the closed loop at typical (signoff sim ... loop --corner tt), printing its figures
make test                      # what CI runs: pytest beside signoff run on every configuration in signoff/
make bench BENCH=dco CORNER=ss # any bench at any corner
make loop-swaps                # the behavioural closure and the swaps to transistors, group by group
make crossings                 # each block's bench at the crossings of the corners (doc/crossings.rst)
make phase-noise-plot          # doc/phase_noise_tt.png from a jitter bench run folder
```

CI (`.ci/run`) installs what it uses and runs `make test`.

## Results

Every figure names the run that made it. "Schematic" means transistor-level SPICE with estimated wire
loads (no block is drawn yet); "model" means the Python twin of the logic (`plurell/model.py`) around the
blocks measured at the same corner. Unless a row says otherwise, the figures below are those of the CI run
of commit 70435d6 (`bash .ci/run` in a clean clone with an empty HOME), with the duty-cycle corrector
joined into dco_core; the CI run of commit a0a7af1 printed the same figures.

| row | limit | figure | worst corner | source, run | status |
|---|---|---|---|---|---|
| output range, lowest | <= 875 MHz | 769.8 MHz (tt 730.3 at -40 C) | ff, -40 C | schematic, DCO bench | met |
| output range, highest | >= 1125 MHz | 1324.7 MHz (tt 1332.9 at 105 C) | ff, 105 C | schematic, DCO bench | met |
| lowest frequency with margin (project) | <= 800 MHz | 769.8 MHz | ff, -40 C | schematic, DCO bench | met |
| highest frequency with margin (project) | >= 1300 MHz | 1335.3 MHz | ss, 105 C | schematic, DCO bench | met |
| band overlap | >= 0.333 | 0.474 (tt 0.478) | ss, -40 C | schematic, DCO bench | met |
| supply sensitivity | <= 0.4 | 0.122 (tt 0.094 at 25 C) | ss, -40 C | schematic, DCO bench | met |
| supply sensitivity, stretch | <= 0.15 | 0.094 | tt | schematic, DCO bench | met |
| DCO settling error (project) | <= 0.1% | 0.063% | ss, -40 C | schematic, DCO bench | met |
| DCO interpolation error (project) | <= 0.2% | 0.128% | ff, -40 C | schematic, DCO bench (direct reads on the whole DAC) | met |
| duty cycle, 20 mismatch samples | 47 to 53% | 48.94 to 51.86% (mean +- 3 sigma) | ss | schematic, buffer bench with the corrector | met |
| static phase error | +-25 ps | -14.6 ps (tt -0.2, ss -8.1) | ff | schematic, loop bench run A | met |
| power, analog | <= 14 mW | 5.13 mW (ss 4.33, ff 6.17) | tt | schematic, loop bench run B | met |
| lock on transistors | locked | locked at tt, ss and ff | all | schematic, loop bench runs A and B | met |
| model agreement | <= 20% | 9.50% (tt 5.57, ss 8.91) | ff | loop bench: run A against the model | met |
| lock time | <= 20 us | 19.20 us (ss 19.12, ff 18.02) | tt | model on each corner's measured blocks | met |
| temperature ramp | 0 unlocked, >= 1 hop, <= 100 ps | 0 cycles, 12 hops, 52.4 ps (ss 49.1, ff 48.1) | tt | model | met |
| bandwidths | 4 to 6 MHz, <= 1.5 MHz | 5.24 to 5.28 MHz, at most 1.389 MHz | ss, ff | model, N = 14, 16, 18 | met |
| hop residual (project) | <= 5 LSB | 0.19 LSB | ff | model bench's ladder, schematic | met |
| jitter | <= 12 ps | 252 ps | tt | estimate: schematic .noise and ISF through the model, jitter bench | missed (pending) |
| logic bench | 0 failures, >= 8 cases | 0 of 40 fail | - | RTL in Icarus around the model's plant on measured ladders, logic bench | met |
| reset test | 0 unknown outputs | 0 | - | RTL, Icarus | met |
| flow, logic power | - | not measured | - | flow not built | pending |

The detector's decision at the flip reads -4.3 to 16.1 ps over 20 mismatch samples a corner (tt worst,
limit +-25 ps), and its noise estimate 0.21, 0.37 and 0.14 ps at tt, ss and ff. The divider restarts within
one DCO period of the reference edge at every ratio and corner (divider bench). The crossings of the corners
are in `doc/crossings.rst`, run before the corrector was joined, with the cases they leave open.

The loop bench starts both of its runs from the state in which the logic's twin, run from reset on the
corner's measured tuning curve, enters PHASE_ACQ, so the P0 that the logic uses is the one it measured. A
warm start measures its own P0 by the fine search's chord around its preset. The DCO bench reads its anchor
points with the DAC stood in for by its summing stack on the swept current and checks the interpolation
against direct reads on the whole DAC.

The CI run of commit 70435d6 on this machine, with nothing else running, ended SIGNOFF OPEN with exit 0:
the spec check took 981 s (68 of 74 rows, every failing row on `signoff/pending`), the faults 328 s (3 of
3 caught) and the whole run 1315 s, pytest running beside signoff (1373 s for commit a0a7af1). The longest
bench runs were the loop bench (545, 562 and 841 s of wall time at tt, ss and ff) and the jitter bench
(388 s); the CI log prints every bench run's wall time. The model and loop benches run up to three of their simulations side by side,
each with one ngspice thread in its own folder.

Plots: `doc/tuning_tt.png` and `doc/lock_tt.png` are of the first loop's CI run and have not been made again
for this DCO core; `doc/phase_noise_tt.png` is of the jitter bench at tt on the first loop's DCO core
(estimate, commit d661d38).

## Status

What is not met or not built yet is listed in `signoff/pending`, with its reason; CI prints it. The design
review of the plan and the cases it found are in `doc/design_review.rst`; design failures met on the way,
with cause, fix and the run that shows them, are in `doc/failures.rst`.
