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

A supply droop moves the DCO faster than the tracking gear can follow. The logic's input `outside` is a
window decision: the phase is more than 500 ps from the reference edge, either way. A window decision in
LOCKED shifts to the drift hop's gains, tapered back to the tracking gear over three 16-cycle blocks, with
`locked` held (register DROOP counts the entries). Seventy window decisions in a row, or 240 cycles in
that gear, call a loss, so a half-period reference jump still drops `locked` and relocks. The 200 and
300 ps reference steps never leave the window and stay a tracking-gear recovery. The transistor window
detector is not built yet, and the transistor loop bench ties `outside` low.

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
make bench BENCH=ladder        # the band steps at -40 and 105 C and their hop residual, about 80 s a corner
make bench BENCH=divider_window # the divider bench's restart sweep at N = 16 alone, about 50 s a corner
make loop-swaps                # the behavioural closure and the swaps to transistors, group by group
make crossings                 # each block's bench at the crossings of the corners (doc/crossings.rst)
make phase-noise-plot          # doc/phase_noise_tt.png from a jitter bench run folder
```

CI (`.ci/run`) installs what it uses and runs `make test`.

## Results

Every figure names the run that made it. "Schematic" means transistor-level SPICE with estimated wire
loads (no block is drawn yet); "model" means the Python twin of the logic (`plurell/model.py`) around the
blocks measured at the same corner, with the DCO's own frequency noise measured at that corner (white and
flicker FM, run as a seeded series). Unless a row says otherwise, the figures below are those of the CI
run of commit f03b83c (`bash .ci/run` in a clean clone with an empty HOME).

The DCO, transistor loop and detector rows are these.

| row | limit | figure | worst corner | source, run | status |
|---|---|---|---|---|---|
| output range, lowest | <= 875 MHz | 769.8 MHz | ff, -40 C | schematic, DCO bench | met |
| output range, highest | >= 1125 MHz | 1324.7 MHz | ff, 105 C | schematic, DCO bench | met |
| lowest frequency with margin (project) | <= 800 MHz | 769.8 MHz | ff, -40 C | schematic, DCO bench | met |
| highest frequency with margin (project) | >= 1300 MHz | 1335.3 MHz | ss, 105 C | schematic, DCO bench | met |
| band overlap | >= 0.333 | 0.474 | ss, -40 C | schematic, DCO bench | met |
| supply sensitivity | <= 0.4 | 0.122 (tt 0.094) | ss, -40 C | schematic, DCO bench | met |
| supply sensitivity, stretch | <= 0.15 | 0.094 | tt | schematic, DCO bench | met |
| DCO settling error (project) | <= 0.1% | 0.063% | ss, -40 C | schematic, DCO bench | met |
| DCO interpolation error (project) | <= 0.2% | 0.128% | ff, -40 C | schematic, DCO bench | met |
| duty cycle, 20 mismatch samples | 47 to 53% | 48.94 to 51.86% (mean +- 3 sigma) | ss | schematic, buffer bench | met |
| static phase error (run A's skew plus the detector's worst mismatch sample) | +-25 ps | -17.19 ps (tt +7.02, ss -11.56) | ff | schematic, loop bench run A and 20 detector samples | met |
| detector offset, 20 mismatch samples | +-25 ps | -6.15 to 16.09 ps (mean +- 3 sigma) | tt | schematic, detector bench | met |
| power, analog | <= 14 mW | 5.13 mW (ss 4.33, ff 6.17) | tt | schematic, loop bench run B | met |
| lock on transistors | locked | locked at tt, ss and ff | all | schematic, loop bench runs A and B | met |
| calibration hop in run A (project) | seen at tt; as the twin at every corner | CAL_HOP 3.07 to 4.86 us at tt; none at ss and ff, as the twin | - | schematic, loop bench run A | met |
| model agreement | <= 20% | 7.22% (ss 4.57, ff 3.93) | tt | loop bench: run A against the model | met |
| hop residual (project) | <= 5 LSB | 0.19 LSB | ff | model bench's ladder, schematic | met |
| hop residual at both temperature ends (project) | <= 5 LSB | 0.19 LSB (tt 0.13, ss 0.10) | ff, -40 C | ladder bench, schematic, `signoff sim` at commit 57e14b1 | met |
| logic bench | 0 failures, >= 8 cases | 0 of 67 fail | - | RTL in Icarus around the model's plant, logic bench | met |
| reset test | 0 unknown outputs | 0 | - | RTL, Icarus, div_clk idle | met |

The loop rows of the model run in the DCO's measured noise. Today's DCO moves sigma_w = 14.9, 9.7 and
20.8 ps in one reference cycle at tt, ss and ff (flicker corners 839, 420 and 1633 kHz; model bench),
against a tracking-gear step of about 0.7 ps. The loop therefore holds no lock, and every loop row misses
until the quieter DCO that follows. Each figure's loss count is printed beside it.

| row | limit | figure (tt / ss / ff) | losses | source, run | status |
|---|---|---|---|---|---|
| lock time | <= 20 us | not locked (counted as 64 us) at every corner; median 24.9 us at ss | 83, 16, 96 of 96 never locked; none lost within the hold | model bench | missed (pending) |
| temperature ramp | 0 unlocked, >= 1 hop, <= 100 ps | 812130 / 651981 / 937500 unlocked cycles; 0 / 1 / 0 hops; 9225 / 8906 ps / not measured | 1 / 1 / 0 | model bench | missed (pending) |
| bandwidth, acquisition | 4 to 6 MHz | no figure / 0.99 MHz / no figure | 1874 / 3240 / 577 in the sweeps | model bench | missed (pending) |
| bandwidth, tracking | <= 1.5 MHz | no figure at any corner | as above | model bench | missed (pending) |
| relock after a half-period jump (project) | <= 20 us | not relocked: 30, 13, 32 of 32 jumps | - | model bench | missed (pending) |
| supply droop, 5% in 100 ns (project) | 0 unlocked cycles | 4000 at every corner (DCO step -0.49/+0.43, -0.61/+0.54, -0.35/+0.36%), window detector and droop gear in the plant | - | model bench | missed (pending) |
| steps in the tracking gear (project) | 0 runs leave it | 64 / 43 / 64 of 64 (no lock before the step) | - | model bench | missed (pending) |
| drift-hop excursion (project) | <= 60 ps | 8906 ps at ss in a ramp that loses lock; no hop at tt and ff | - | model bench | missed (pending) |
| jitter | <= 12 ps | 203.6 ps, worst of three seeds | 13037 loss events, so no figure stands | estimate: schematic .noise and ISF through the model, jitter bench | missed (pending) |
| flow, logic power | - | not measured | - | flow not built | pending |

At the quiet DCO's target (sigma_w = 2.8 ps, 100 kHz flicker corner) the model tests on the committed
fits hold lock time (19.6 us), relock (at most 6.6 us) and every supply droop of either sign (0 unlocked
cycles with the window detector), but the temperature ramp reaches 127 ps (tests/test_model_noise.py, a
listed miss, F190, F195 and F196). Noise-free, the twin relocks within 9.0 us of a half-period jump over
the seven fits, three ratios and start phases, `locked` falls within 145 cycles of the jump, and the
worst drift hop at N = 14 on the ff, -40 C fit is 59.1 ps. The model bench's short noise measurement
agrees with the jitter bench's full one within 0.38 dB at tt. The reference watchdog drops `locked` 16
divided cycles after the last reference edge (logic bench, 14 cycles measured).

The quiet DCO is built as form A of the plan (every path fast, every source quieter), chosen by estimate
(doc/design_review.rst, R27 to R32). Its blocks (a ring eight times wider, a low-noise op-amp and a bias
whose reference is filtered) stand on branch h-int and are not joined to the IP yet: together they bring
sigma_w from 15.5 to 4.75 ps at tt (jitter bench, estimate), short of 2.8 ps, and the DCO bench there
still misses rows that today's DCO meets.

The detector's 20 mismatch samples read -1.24 to 12.65 ps at tt (nominal 6.07 ps), and the loop bench
reads the same samples again for the static phase error. The divider restarts within one DCO period of
the reference edge at every ratio and corner (divider bench). The crossings of the corners are in
`doc/crossings.rst`. They were run before the corrector was joined, and every miss there is on
`signoff/pending`.

The CI run of commit f03b83c on this machine ended SIGNOFF OPEN with exit 0 in 2064 s, over the 30
minutes aimed at. The spec check took 1567 s (65 of 83 items, every failing row on `signoff/pending`), the
faults 496 s (3 of 3 caught), and pytest 962 s beside signoff (428 passed, 4 listed misses). The longest
bench runs were the loop bench (1063, 1064 and 1425 s of wall time at tt, ss and ff), the jitter bench
(824 s) and the model bench (about 600 s a corner); the CI log prints every bench run's wall time.

Plots: `doc/tuning_tt.png` and `doc/lock_tt.png` are of the first loop's CI run and have not been made again
for this DCO core; `doc/phase_noise_tt.png` is of the jitter bench at tt on the first loop's DCO core
(estimate, commit d661d38).

## Status

What is not met or not built yet is listed in `signoff/pending`, with its reason; CI prints it. The design
review of the plan and the cases it found are in `doc/design_review.rst`; design failures met on the way,
with cause, fix and the run that shows them, are in `doc/failures.rst`.
