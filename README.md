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
reaches.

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
make test                      # what CI runs: pytest, then signoff run on every configuration in signoff/
make bench BENCH=dco CORNER=ss # any bench at any corner
make loop-swaps                # the behavioural closure and the swaps to transistors, group by group
make crossings                 # each block's bench at the crossings of the corners (doc/crossings.rst)
make phase-noise-plot          # doc/phase_noise_tt.png from a jitter bench run folder
```

CI (`.ci/run`) installs what it uses and runs `make test`.

## Results

The DCO figures below come from the DCO bench of a CI run (`bash .ci/run` in a clean clone, commit 14b9bc8,
whose DCO core is this landing's; that run was stopped after 56 minutes, when the loop bench's preset stalled
on the duty-cycle corrector, see failure note F67, so the corrector is not joined into dco_core here). The
other figures name the bench run that made them. "Schematic" means transistor-level SPICE with estimated wire
loads (no block is drawn yet); "model" means the Python twin of the logic (`plurell/model.py`) around the
measured blocks. A whole CI run of this commit has not been made.

| row | limit | figure | corner | source, run | status |
|---|---|---|---|---|---|
| output range, lowest | <= 875 MHz | 769.1 MHz (tt 657.4 at 25 C) | ff, -40 C | schematic, DCO bench, CI run | met |
| output range, highest | >= 1125 MHz | 1326.1 MHz (tt 1765.5 at 25 C) | ff, 105 C | schematic, DCO bench, CI run | met |
| lowest frequency with margin (project) | <= 800 MHz | 769.1 MHz | ff, -40 C | schematic, DCO bench, CI run | met |
| highest frequency with margin (project) | >= 1300 MHz | 1335.5 MHz | ss, 105 C | schematic, DCO bench, CI run | met |
| band overlap | >= 0.333 | 0.474 (tt 0.483) | ss, -40 C | schematic, DCO bench, CI run | met |
| supply sensitivity | <= 0.4 | 0.123 (tt 0.093 at 25 C) | ss, -40 C | schematic, DCO bench, CI run | met |
| supply sensitivity, stretch | <= 0.15 | 0.093 | tt | schematic, DCO bench, CI run | met |
| DCO settling error (project) | <= 0.1% | 0.060% (0.117% with the corrector joined, CI run) | ss, -40 C | schematic, DCO bench, signoff sim on commit d25a7fb | met |
| DCO interpolation error (project) | <= 0.2% | 0.129% | ss, -40 C | schematic, DCO bench, CI run | met |
| ring supply sensitivity, -40 C (project) | <= 0.15 | 0.087 | ss | schematic, ring_supply bench | met |
| static phase error, detector mismatch | +-25 ps | offset 6.06 ps at tt (ss 5.54, ff 5.55), nominal | tt | schematic, detector bench on divn's output stage (signoff sim, commit 22b1a3f) | 20 samples in CI |
| duty cycle of the forwarded clock | 50 +- 3% | ss 49.59 to 50.54% (3 samples); nominal tt 49.83, ss 50.08, ff 49.76% | ss | schematic, buffer bench with the corrector and a current-fed stand-in of the DAC (signoff sim, commit 8c7338c) | 20 samples in CI |
| lock time | <= 20 us | 19.06 us (ff 18.22, ss 18.35) | tt | model: twin on the measured curves of model-bench runs, replayed (logic fix branch) | model bench in CI |
| temperature ramp | 0 unlocked, >= 1 hop, <= 100 ps | 0 cycles, 12 hops, 36.6 ps | tt | model, as above | model bench in CI |
| bandwidths | 4 to 6 MHz, <= 1.5 MHz | 5.05 to 5.21 MHz, 1.356 MHz | tt | model, as above | model bench in CI |
| jitter | <= 12 ps | 206 ps | tt | estimate: schematic .noise and ISF through the model, jitter bench (noise branch, commit bfc9bd4) | missed (pending) |
| logic bench | 0 failures, >= 8 cases | 0 of 40 | - | RTL in Icarus around the model's plant, logic bench | met |
| reset test | 0 unknown outputs | 0 | - | RTL, Icarus | met |
| flow, logic power | - | not measured | - | flow not built | pending |

The loop bench (signoff sim on commit 22b1a3f, schematic) locks and meets every loop row at tt and ss:
static phase error 4.44 and -10.16 ps, power 4.87 and 4.10 mW, model agreement 0.55 and 7.98 %. At ff run B
overshoots and the model agreement reads 29.5 % (failure note F136, pending). The model bench (signoff sim,
schematic) reads lock times of 19.07 us at tt (before the detector bench change), 18.56 us at ss and ff.

A whole CI run in a clean clone (commit 3047776) took 64 minutes for the spec check and 10 for the faults,
against an aim of 30 (loop 26 to 45 CPU-minutes a corner, model 18 to 20, DCO 10 a run; failure notes F133
and F134). Every row that failed in it is in `signoff/pending`, except ring_supply_sens, whose bench still
wired d2s without its trim nodes; that was fixed after the run and met 0.084 at tt, -40 C (signoff sim).
Since then one detector run costs 6.4 to 7.3 CPU-s (7.5 to 20.4 before) and one divider run 160 to 177
CPU-s (191 to 223), each run beside its old deck on the same machine (signoff sim, nominal, commit
6bd9ecc, failure notes F155, F157 and F159). The buffer bench is unchanged at 17 to 19 CPU-s a run, almost
all of it the 85 ns read run at 10 ps (F156), so with its 63 runs the buffer and detector benches still
need about twice the 30 CPU-minutes that the plan gives them. A whole CI run has not been made since.

The divider restarts within one DCO period of the reference edge: the earliest and latest first edges of
the window sweep are -264 and +593 ps at N = 16 at tt (0.857 DCO periods of the sweep), and every divider
row is met at tt, ss and ff (divider bench, signoff sim). The bias holds I_BIAS/V_CM within 20.6 to 21.0%
over temperature and a supply sensitivity of 0.024 to 0.029 (bias bench at tt, ss and ff).

Plots: `doc/tuning_tt.png` and `doc/lock_tt.png` are of the first loop's CI run and have not been made again
for this DCO core; `doc/phase_noise_tt.png` is of the jitter bench at tt on the first loop's DCO core (estimate, commit d661d38).

## Status

What is not met or not built yet is listed in `signoff/pending`, with its reason; CI prints it. The design
review of the plan and the cases it found are in `doc/design_review.rst`; design failures met on the way,
with cause, fix and the run that shows them, are in `doc/failures.rst`.
