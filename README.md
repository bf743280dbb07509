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

RESULTS_TABLE

## Status

What is not met or not built yet is listed in `signoff/pending`, with its reason; CI prints it. The design
review of the plan and the cases it found are in `doc/design_review.rst`; design failures met on the way,
with cause, fix and the run that shows them, are in `doc/failures.rst`.
