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
pll_analog). The duty-cycle corrector holds zero trim while fclk is stopped, so the forwarded clock starts
with the ring from any state. The logic is `rtl/plurell_ctrl.sv` and its modules. Benches are in `benches/`, the loop model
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
make bench BENCH=fclk_start CORNER=ss # fclk from the corrector's own operating point, 21 runs of 90 to 150 CPU-s
make loop-swaps                # the behavioural closure and the swaps to transistors, group by group
make crossings                 # each block's bench at the crossings of the corners (doc/crossings.rst)
make phase-noise-plot          # doc/phase_noise_tt.png from a jitter bench run folder
```

CI (`.ci/run`) installs what it uses and runs `make test`.

## Results

Every figure names the run that made it. "Schematic" means transistor-level SPICE with estimated wire
loads (no block is drawn yet); "model" means the Python twin of the logic (`plurell/model.py`) around the
blocks measured at the same corner, with the DCO's own frequency noise measured at that corner (white and
flicker FM, run as a seeded series). The DCO is the quiet DCO, form A of the plan, rebuilt on the main
line (doc/design_review.rst, "Form A rebuilt on the main line"): a ring of eight first-cut stages side by
side on 42 tail units a stage, a replica of a whole ring side, a doubled DAC, a low-noise folded-cascode
op-amp and a bias whose vcmp and vpc are filtered. Unless a row says otherwise, every figure below is
that of the clean-clone CI run of commit 808de4e (`bash .ci/run` with an empty HOME and ../shared beside
it, 8 cores).

The DCO, transistor loop and detector rows are these.

| row | limit | figure | worst corner | source, run | status |
|---|---|---|---|---|---|
| output range, lowest | <= 875 MHz | 686.4 MHz | ff, -40 C | schematic, DCO bench | met |
| output range, highest | >= 1125 MHz | 1472.0 MHz | ff, 105 C | schematic, DCO bench | met |
| lowest frequency with margin (project) | <= 800 MHz | 686.4 MHz | ff, -40 C | schematic, DCO bench | met |
| highest frequency with margin (project) | >= 1300 MHz | 1473.2 MHz | ss, 105 C | schematic, DCO bench | met |
| band overlap | >= 0.333 | 0.488 | ss, -40 C | schematic, DCO bench | met |
| fine range over the band step (project) | 1.5 to 2.5 | 1.94 to 2.04 | tt, -40 C; ff, 105 C | schematic, DCO bench | met |
| supply sensitivity | <= 0.4 | 0.190 (tt 0.137) | ss, -40 C | schematic, DCO bench | met |
| supply sensitivity, stretch | <= 0.15 | 0.137 | tt | schematic, DCO bench | met |
| DCO settling error (project) | <= 0.1% | 0.009% | ss, -40 C | schematic, DCO bench | met |
| DCO interpolation error (project) | <= 0.2% | 0.154% | ss, -40 C | schematic, DCO bench | met |
| sigma_w at tt (project) | <= 2.8 ps | 2.75 ps | tt | estimate, jitter bench | met |
| duty cycle, 20 mismatch samples | 47 to 53% | 48.97 to 51.74% (mean +- 3 sigma; tt 48.99 to 51.02, ff 48.97 to 50.60) | ss | schematic, buffer bench from the operating point | met |
| forwarded clock from the corrector's own operating point, every one of 20 samples (project) | 0.98 to 1.02 of the ring's edges, duty 47 to 53% | 0.99 to 1.01, 49.69 to 51.54% | ss | schematic, forwarded-clock start bench | met |
| static phase error, run A's mean skew | +-25 ps | -8.5 / -12.6 / -16.1 ps at tt / ss / ff | ff | schematic, loop bench run A | met |
| detector offset, 20 mismatch samples | +-25 ps | -6.15 to 16.09 ps (mean +- 3 sigma) | tt | schematic, detector bench | met |
| power, whole PLL at tt, pad excluded | <= 14 mW | analog alone 13.39 mW; the logic's share is not measured, and the 0.61 mW left is less than the logic's clock load | tt | schematic, loop bench run B | missed (pending) |
| lock on transistors | locked | locked at tt, ss and ff | all | schematic, loop bench runs A and B | met |
| model agreement | <= 20% | 4.2 / 6.9 / 6.6% at tt / ss / ff | ss | loop bench: run A against the model | met |
| logic bench | 0 failures, >= 8 cases | 0 of 115 fail | - | RTL in Icarus around the model's plant, logic bench | met |
| reset test | 0 unknown outputs | 0 | - | RTL, Icarus, div_clk idle | met |

The loop rows of the model run in the joined DCO's measured noise: sigma_w 2.63, 2.61 and 2.58 ps in
one reference cycle at tt, ss and ff, with flicker-FM corners of 420, 242 and 649 kHz (model bench), and
the IP's tracking gain, KP_TRK 180. No run lost lock.

| row | limit | figure (tt / ss / ff) | losses | source, run | status |
|---|---|---|---|---|---|
| lock time | <= 20 us | 19.57 / 18.91 / 19.26 us | 0 | model bench | met |
| temperature ramp, unlocked cycles | 0 | 0 / 0 / 0, with 7 / 7 / 8 hops | 0 | model bench | met |
| temperature ramp, phase error | <= 100 ps | 517.5 / 223.8 / 557.6 ps | 0 | model bench | missed (pending) |
| bandwidth, acquisition | 4 to 6 MHz | 4.30 to 4.57 MHz (noise-free 5.12 to 5.28) | 0 | model bench | met |
| bandwidth, tracking | <= 1.5 MHz | at most 0.66 / 0.71 / 0.59 MHz (noise-free 1.35 / 1.33 / 1.35) | 0 | model bench | met |
| relock after a half-period jump (project) | <= 20 us | 5.62 / 5.60 / 6.86 us | 0 | model bench | met |
| supply droop, 5% in 100 ns (project) | 0 unlocked cycles | 0 / 0 / 0 | - | model bench | met |
| steps in the tracking gear (project) | 0 runs leave it | 0 / 0 / 0 | - | model bench | met |
| drift-hop excursion (project) | <= 60 ps | 118.5 / 81.3 / 557.6 ps | - | model bench | missed (pending) |
| jitter | <= 12 ps | 23.5 ps, worst of three seeds (18.1, 18.1, 23.5) | 0 loss events | estimate: schematic .noise and ISF through the model, jitter bench | missed (pending) |
| flow, logic power | - | not measured | - | flow not built | pending |

The flicker-FM corner, 411 kHz at tt against the 100 kHz that 12 ps needs (jitter bench), is what keeps
the jitter row open; it comes from the summing stack's and the replica's tail units. The tracking gear's
gain chosen in the DCO's own noise, KP_TRK 320 (the jitter estimate, section 8), brought the ramp to 137
to 155 ps at tt and ss in the CI rehearsal of commit f558b12, but the transistor loop then overshoots
after the 200 ps step at ss and ff and the model's agreement misses, so the IP keeps 180 until the model
carries the DCO's fine-step response (F252). A tracking gear that holds its own bandwidth was tried in
the model and not built (the jitter estimate, section 9). A window decision during a drift hop or a
calibration hop now ends the hop into the droop gear (design review R34), and the reference watchdog
samples on the reference's falling edge (F380).

The crossings of the corners were run on the joined DCO (`doc/crossings.rst`, Table 14, commit f558b12),
the buffer and corrector benches again on commit 875b53f (Tables 11 and 12), and every miss there is on
`signoff/pending`. The opamp bench read its phase margin a whole turn high on
the wide ring's load (F396); it now wraps the phase, and reads 101.2 to 106.9 degrees at tt, ss and ff.

CI runs signoff's spec group, then its faults, with pytest beside them; the log prints every run's wall
time and each group's. The clean-clone run of commit 808de4e on 8 cores ended SIGNOFF OPEN with exit 0
in 5062 s (spec 4698 s, faults 358, 211 and 246 s, pytest 454 passed and 4 listed misses beside them),
well over the 30 minutes aimed at (F402). The clean-clone run of commit a2871c1 gave every figure
again to the last digit and ended SIGNOFF OPEN with exit 0 in 4445 s (spec 4110 s).

Plots: `doc/tuning_tt.png` is of the joined DCO (DCO bench at tt, CI rehearsal of commit f558b12, schematic);
`doc/lock_tt.png` is of the first loop's CI run and `doc/phase_noise_tt.png`
of the jitter bench at tt on the first loop's DCO core (estimate, commit d661d38); those two have not been made again for
the joined DCO yet.

## Status

What is not met or not built yet is listed in `signoff/pending`, with its reason; CI prints it. The design
review of the plan and the cases it found are in `doc/design_review.rst`; design failures met on the way,
with cause, fix and the run that shows them, are in `doc/failures.rst`.
