* div2: TSPC divide-by-2 (true single-phase clock), input from a d2s (rail to rail, 30-60 ps edges)
* up to 2.0 GHz at every corner (tt; ss 1.71 V 105 C; ff 1.89 V -40 C). Measured with divn behind it
* (benches/divider.sp, schematic): counts correctly to >= 4.0 GHz at tt and ff, 3.5 GHz at ss.
*
* Yuan-Svensson 9-transistor positive-edge flop with its inverted output (x3) fed back as data:
*   stage 1  p-latch, transparent while clk is low:      x1 = not x3
*   stage 2  precharged n-stage, evaluates on clk high:  x2 = not x1
*   stage 3  n-latch, transparent while clk is high:     x3 = not x2
* three inversions round the loop make x3 toggle once per rising clk edge.
* An output inverter isolates the dynamic node x3 from the divn clock load: q = not x3.
* Clocked and evaluating NMOS are nfet_01v8_lvt (lower Vt: the stage-2 and stage-3 pull-downs set the
* toggle limit at ss, 1.71 V, 105 C). Lengths are the minimum, 0.15 um.
* Diffusion: one finger, ad = as = W*0.29, pd = ps = 2*(W+0.29).
.subckt div2 vdd
+ vss clk q
* stage 1: series PMOS pair, data on the supply side so that clk shields x1 from the x3 edge
XMP1 s1 x3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* ^ 3x minimum: two PMOS in series must charge x1 inside the low half-period (250 ps at 2 GHz)
XMP2 x1 clk s1 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* ^ as XMP1 (series pair, equal widths)
XMN1 x1 x3 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ minimum lvt: a single NMOS discharges x1, with the whole low half-period to do it
* stage 2: precharge by clk low, evaluate by clk high through two series lvt NMOS
XMP3 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ 2x minimum: precharges x2 (about 4 fF) within the low half-period
XMN2 x2 x1 s2 vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ 2x minimum lvt: series pair discharges x2 early in the high half-period (critical path)
XMN3 s2 clk vss vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ as XMN2 (series pair, equal widths)
* stage 3: n-latch, x3 pulled up by x2 low, pulled down through clk when x2 stays high
XMP4 x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* ^ 3x minimum: charges x3 (stage-1 gates, output inverter, wire) right after x2 falls
XMN4 x3 clk s3 vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ 2x minimum lvt: series pair discharges x3 in the high half-period
XMN5 s3 x2 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ as XMN4
* output inverter: q = not x3, drives the divn clock (about 15 fF with wire)
XMP5 q x3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* ^ 4x minimum PMOS: rise about 40 ps into the divn clock load, close to the fall of XMN6
XMN6 q x3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ 2x minimum NMOS: about twice the PMOS mobility, equal edges with XMP5
* estimated wire loads, 0.5 fF + 0.15 fF/um (met1)
Cw_clk clk vss 1.1f
* ^ 4 um across the flop's three clocked gates
Cw_x1 x1 vss 0.8f
* ^ 2 um
Cw_x2 x2 vss 0.8f
* ^ 2 um
Cw_x3 x3 vss 1.1f
* ^ 4 um: back to stage 1 and on to the output inverter
Cw_s1 s1 vss 0.5f
* ^ diffusion-shared node, under 1 um
Cw_s2 s2 vss 0.5f
* ^ diffusion-shared node, under 1 um
Cw_s3 s3 vss 0.5f
* ^ diffusion-shared node, under 1 um
Cw_q q vss 0.8f
* ^ 2 um inside the block (the route to divn is the level above's)
.ends div2
