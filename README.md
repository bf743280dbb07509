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
62.5 MHz (pad, 50 Ω)  ├─► logic.clk_ref (APB, sequencer, filter, decoders)  ◄──┘
                      │  (pd captured on ref's falling edge; codes leave on ref's falling edge)  ▲ div_clk
                                 band_th[30:0]         │
                         fine_th[30:0] fine_bin[4:0]   │
bias ─vcmp──────────────────────► dac ─vn─► ring (3 differential stages) ─┬─► d2s ─► fcbuf ─► FCLK (150 fF)
  └─vcmp─► opamp ─vr─► ring loads, replica ◄─vn                           ├─► d2s ─► div2 ─► divn(7/8/9) ─div─┬─► saff.d
                       replica ─rep─► opamp (rep = vcmp: load drop = V_CM) └─► d2s (dummy: equal load)      └─► logic.div_clk
```

One block a file in `analog/` (bias, dac, opamp, replica, ring, d2s, fcbuf, div2, divn, saff, refbuf);
`analog/pll_analog.spice` joins them with estimated wire loads (levels dco_core, divider, detector, and
pll_analog). The logic is `rtl/plurell_ctrl.sv` and its modules. Benches are in `benches/`, the loop model
and measurement code in `plurell/`, tests in `tests/`.

## Tools

- `signoff`, the project's sign-off tool: `signoff run signoff/plurell.toml` judges every row of the
  specification (locked in `signoff/plurell.limits.toml`) and the project's own rows. Its last line is the
  verdict; only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
  project's list of what is not met yet, `signoff/pending`, which CI prints.
- ngspice 45 (with XSPICE and d_cosim for the logic in the loop), Icarus Verilog 13, Verilator, Yosys
  (read_slang), Python 3.11 with numpy, scipy, matplotlib and pytest, and the SKY130 kit under `$PDK_ROOT`.

## Use

```
make setup                     # installs every apt and pip package the project uses
make loop                      # the closed loop at typical (signoff sim ... loop --corner tt), printing its figures
make test                      # what CI runs: pytest, then signoff run on every configuration in signoff/
make bench BENCH=dco CORNER=ss # any bench at any corner
make loop-swaps                # the behavioural closure and the swaps to transistors, group by group
```

CI (`.ci/run`) installs what it uses and runs `make test`.

## Results

All figures below come from one CI run (`bash .ci/run` in a clean clone, commit a9b039c, 36.8 minutes on
8 cores), unless a line names another run. "Schematic" means transistor-level SPICE with estimated wire loads
(no block is drawn yet); "model" means `plurell/model.py`. The loop bench uses the specification's two-run form
(the whole transistor loop costs about 770 to 1,100 CPU-seconds a simulated microsecond here, so 15 us of loop
would take hours a corner): run A settles the loop with the DCO and dividers as stand-ins fitted at the corner
and the detector and logic real; run B runs ten reference cycles on transistors alone, started in lock.

| row | limit | figure | corner | source, run | status |
|---|---|---|---|---|---|
| output range, lowest | <= 875 MHz | 851.3 MHz (tt 730.3 at 25 C) | ff, -40 C | schematic, DCO bench | met |
| output range, highest | >= 1125 MHz | 1143.1 MHz (tt 1491.1 at 25 C) | ss, 105 C | schematic, DCO bench | met |
| band overlap | >= 0.333 | 0.482 (tt 0.490) | ss, -40 C | schematic, DCO bench | met |
| supply sensitivity | <= 0.4 | 0.491 (tt 0.357 at 25 C) | ss, -40 C | schematic, DCO bench | missed (pending) |
| supply sensitivity, stretch | <= 0.15 | 0.357 | tt | schematic, DCO bench | missed (stretch) |
| static phase error, loop | +-25 ps | -11.7 ps (tt -7.9, ff +4.0) | ss | schematic detector and logic, stand-in DCO and dividers: loop bench run A | met |
| static phase error, detector mismatch | +-25 ps | -3.4 to +8.8 ps (mean +-3 sigma, 20 samples) | all | schematic, detector bench | met |
| duty cycle of the forwarded clock | 50 +- 3% | tt 47.17 to 52.51%, ss 45.44 to 53.15% | ss | schematic, buffer bench, 20 samples | missed (pending); 5 ff runs stop on a bench fault |
| power | <= 14 mW | 5.20 mW (ss 4.32, ff 6.33) | tt | schematic, loop bench run B | met |
| lock on transistors, typical | 1 | 1 | tt | loop bench runs A and B | met |
| lock on transistors, every corner | 1 | 1 | tt, ss, ff | loop bench runs A and B | met |
| model agreement, 200 ps step recovery | <= 20% | 5.5% (ss 2.5%, ff 1.4%) | tt | model against loop bench run A | met |
| reset test | 0 unknown outputs | 0 | - | RTL, Icarus | met |
| lock time, temperature ramp | - | not measured | - | model bench not built | pending |
| bandwidths | 4 to 6 MHz, <= 1.5 MHz | 5.14 to 5.22 MHz, 1.24 to 1.36 MHz over p 8000 to 32000 | - | model, `python3 -m plurell.model` (not a signoff bench yet) | pending |
| jitter | <= 12 ps | not measured | - | jitter bench not built | pending |
| logic bench, flow, logic power | - | not measured | - | not built | pending |

The closed loop at typical (loop bench, CI run): run A locks 8.22 us after reset (5.12 us of it BIAS_WAIT,
then 128 cycles of slew gear and the lock rule), recovers from the 200 ps step in 3.44 us (model: 3.25 us),
at most 141 equal decisions after the step, static phase error -7.9 ps; run B counts 16 DCO periods in every
divided period and corrects with the right sign (phase error +106 ps to -86 ps in ten cycles at the trimmed
code 475 of band 7), 5.20 mW. CPU: run A 24.8 CPU-s a simulated microsecond, run B 770.

The DCO at typical (DCO bench, CI run, 25 C): 730.3 to 1491.1 MHz, overlap 0.490, supply sensitivity 0.357,
fine step 52.1 kHz near 1.0 GHz (band 8), worst settling of the kick-started read 1.3%, 1156 CPU-seconds.

Plots: `doc/tuning_tt.png` (DCO tuning at tt, both supply ends, CI run) and `doc/lock_tt.png` (run A at tt,
CI run), made by `doc/plots.py` from the run folders.

The project's own rows (bias, DAC, replica loop, d2s, dividers, reference buffer, detector) are all met at
every corner in the same run; `build/signoff/plurell/spec/table.md` lists them after a run.

## Status

What is not met or not built yet is listed in `signoff/pending`, with its reason; CI prints it. The design
review of the plan and the cases it found are in `doc/design_review.rst`; design failures met on the way,
with cause, fix and the run that shows them, are in `doc/failures.rst`.
