* divn: TSPC counter of 7, 8 or 9, clocked by div2's q (about 0.9 GHz at most in use; counts correctly
*   to 1.6 GHz clk at ss, 105 C, 1.71 V: benches/divider.sp, fmax_toggle_mhz = 3250 of div2's input)
*   (m1,m0) = 00 -> 7 (div high 3 of 7 clk periods), 01 -> 8 (4 of 8), 10 -> 9 (4 of 9); 11 counts 9.
*   m0, m1 are static CMOS levels. rst_n low (CMOS, through about 2 kohm, any phase) clears the counter
*   synchronously while clk runs: within 7 clk rising edges with rst_n low, every flop and div are low.
* Restart latency (architecture section 4): the count M itself. Call edge 1 the first clk rising edge
*   that samples rst_n high; div's first rising edge comes on edge M (7, 8, 9), one clk-to-q after it,
*   as if div had risen on the release: at N = 2M the first divided edge lands one reference period
*   after the reference edge that released rst_n, within the one clk period of uncertainty in sampling
*   rst_n (an edge samples it high when it comes later than about 60 ps before rst_n's 50% crossing:
*   31-37 ps at tt, 54-60 ps at ss, 17-22 ps at ff, 1.0 GHz DCO). The release goes through a short
*   reset pipe r1 <= rst_n, r2 <= r1, r3 <= r2 (M - 6 of its flops are waited for: r1 at 7, r1 and
*   r2 at 8, all three at 9), then the counter's five flops and
*   the re-timing flop (taken from s5): 1 + (M - 7) + 5 + 1 = M. After the release r1..r3 hold 1, so
*   their precharged stages never discharge: they cost only their clock load.
*
* Counter: a Johnson (twisted-ring) shift register s1..s5 of non-inverting TSPC flops (divn_dff):
*   s(k+1) <= s(k),   s1 <= rr and not(s4 or x), with rr = r1 and (r2 or e7) and (r3 or m1b) and
*     7 (m1 m0 = 00):  x = s3              (4-flop ring less one state)
*     8 (01):          x = not s2 and s3   (4-flop ring; the term breaks the parasitic cycles)
*     9 (10, 11):      x = not s2 and s5   (5-flop ring less one state; the term breaks a 3-cycle)
*   built as x = (e7 and s3) or (s2b and ((m1 and s5) or (m1b and s3))), e7 = not(m1 or m0).
*   The plain Johnson forms are not self-correcting (s1 <= not s4 has a second 8-cycle, 0100 1010 ...,
*   with two div edges a period; s1 <= not(s4 or s5) has the 3-cycle 00100 10010 01001): with the
*   terms above every one of the 32 states enters its mode's main cycle within 10 clk edges, so a
*   mode change or a disturbance without reset still ends in the right count.
*   All-zero is the start state; s4 (and s5 one edge later) carries the output pattern.
* Output: one more TSPC flop on clk re-times s5, so div's rising edge is one clk-to-q after a clk edge,
* free of the feedback gate's and the ring's loads: div <= s5 (s5 = s4 one edge later, so the duty and
* the count are those of s4).
*
* divn_dff: Yuan-Svensson 9-transistor positive-edge TSPC flop (three inverting stages: p-latch,
* precharged n-stage, n-latch) and a static output inverter, so q = d one clk edge later.
* Sized for a 1.1 ns clk period with margin to 1.0 ns at ss, 1.71 V, 105 C: the evaluating series pairs
* are nfet_01v8_lvt (speed at ss), the rest is near minimum size for power.
.subckt divn_dff vdd vss clk d q
XMP1 s1 d vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ 2x minimum: series PMOS pair charges x1 within the low half-period (550 ps)
XMP2 x1 clk s1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ as XMP1 (series pair)
XMN1 x1 d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ minimum: a single NMOS discharges x1 with the whole low half-period to do it
XMP3 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ minimum: precharges x2 (about 2 fF) in the low half-period
XMN2 x2 x1 n2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ minimum lvt: the evaluating series pair is the flop's critical path at ss
XMN3 n2 clk vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ as XMN2
XMP4 x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ 2x minimum: charges x3 right after x2 falls
XMN4 x3 clk n3 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ minimum lvt: series pair discharges x3 in the high half-period
XMN5 n3 x2 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ as XMN4
XMP5 q x3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ 2x minimum PMOS: static output into the next flop and the feedback gate (about 4 fF)
XMN6 q x3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ minimum NMOS: edges equal to XMP5's
Cw_x1 x1 vss 0.8f
* ^ 2 um
Cw_x2 x2 vss 0.8f
* ^ 2 um
Cw_x3 x3 vss 0.8f
* ^ 2 um
Cw_s1 s1 vss 0.5f
* ^ diffusion-shared node, under 1 um
Cw_n2 n2 vss 0.5f
* ^ diffusion-shared node, under 1 um
Cw_n3 n3 vss 0.5f
* ^ diffusion-shared node, under 1 um
.ends divn_dff

.subckt divn vdd
+ vss clk rst_n m0 m1 div
* reset pipe: three flops sample rst_n (slow, 2 kohm and 100 ps, at most once a reference period)
Xr1 vdd vss clk rst_n r1 divn_dff
Xr2 vdd vss clk r1 r2 divn_dff
Xr3 vdd vss clk r2 r3 divn_dff
* rrb = not(r1 and (r2 or e7) and (r3 or m1b)): the counter's reset, held high until the pipe's
* last flop this mode waits for holds 1; static after the release, off the clocked path
XMNq1 rrb r1 nq1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ 2x minimum: three-high pull-down, rrb falls within a clk period after r1 rises (7: the only wait)
XMNq2 nq1 r2 nq2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ 2x minimum, parallel with XMNq3
XMNq3 nq1 e7 nq2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ 2x minimum: 7 skips r2
XMNq4 nq2 r3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ 2x minimum, parallel with XMNq5
XMNq5 nq2 m1b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ 2x minimum: 7 and 8 skip r3
XMPq1 rrb r1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ minimum: rrb rises only when rst_n falls, with a clk period to spare
XMPq2 pq2 r2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ minimum: not reached (r2 falls one edge after r1)
XMPq3 rrb e7 pq2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ minimum
XMPq4 pq4 r3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ minimum: not reached (r3 falls two edges after r1)
XMPq5 rrb m1b pq4 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ minimum
* mode decode: static CMOS
XMPe1 pe m1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ minimum: e7 = nor(m1, m0) is static
XMPe0 e7 m0 pe vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ minimum
XMNe1 e7 m1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ minimum
XMNe0 e7 m0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ minimum
XMPm m1b m1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ minimum: m1b = not m1 is static
XMNm m1b m1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ minimum
XMPi s2b s2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ minimum: s2b = not s2, needed a full clk period later
XMNi s2b s2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ minimum
* feedback gate g = not(rrb or s4 or (e7 and s3) or (s2b and ((m1 and s5) or (m1b and s3)))): next s1.
* It has a whole clk period (1.1 ns at 0.9 GHz) from the clk edge that moves s2..s5 to the next one.
* pull-down: four parallel branches
XMNg1 g rrb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ minimum: reset holds g low
XMNg2 g s4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ minimum: single device, the fastest fall of g
XMNg3 g e7 na vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ minimum: (e7 and s3) branch
XMNg4 na s3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ minimum
XMNg5 g s2b nb vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ 2x minimum: top of a three-high branch
XMNg6 nb m1 nc vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ 2x minimum: m1 selects s5 (9)
XMNg7 nc s5 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ 2x minimum
XMNg8 nb m1b nd vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ 2x minimum: m1b selects s3 (7, 8)
XMNg9 nd s3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ 2x minimum
* pull-up: rrb, then (e7 | s3), then (s2b | ((m1 | s5) then (m1b | s3))), then s4 next to the output
XMPg1 p1 rrb vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* ^ 3x minimum: up to five PMOS in series, g must rise within about 0.4 ns at ss
XMPg2 p2 e7 p1 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* ^ 3x minimum, parallel with XMPg3
XMPg3 p2 s3 p1 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* ^ 3x minimum
XMPg4 p3 s2b p2 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* ^ 3x minimum, parallel with the XMPg5..XMPg8 pair of pairs
XMPg5 p4 m1 p2 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* ^ 3x minimum, parallel with XMPg6
XMPg6 p4 s5 p2 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* ^ 3x minimum
XMPg7 p3 m1b p4 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* ^ 3x minimum, parallel with XMPg8
XMPg8 p3 s3 p4 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* ^ 3x minimum
XMPg9 g s4 p3 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* ^ 3x minimum: the input that moves most often sits next to the output
* the Johnson ring and the re-timing flop (on s5: the latency is M, see the top)
Xf1 vdd vss clk g s1 divn_dff
Xf2 vdd vss clk s1 s2 divn_dff
Xf3 vdd vss clk s2 s3 divn_dff
Xf4 vdd vss clk s3 s4 divn_dff
Xf5 vdd vss clk s4 s5 divn_dff
Xfo vdd vss clk s5 dq divn_dff
* output inverters: div = dq through two stages sized for the detector's input (a few fF plus wire)
XMPo1 dqb dq vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ 2x minimum: drives the second stage
XMNo1 dqb dq vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ minimum
XMPo2 div dqb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* ^ 4x minimum: sharp rising edge (about 40 ps) into the detector's input and its route
XMNo2 div dqb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ 2x minimum: edges equal to XMPo2's
* estimated wire loads, 0.5 fF + 0.15 fF/um (met1/met2)
Cw_clk clk vss 5.0f
* ^ 30 um: spine along nine flops
Cw_r1 r1 vss 1.1f
* ^ 4 um: to flop r2 and the reset gate
Cw_r2 r2 vss 1.1f
* ^ 4 um: to flop r3 and the reset gate
Cw_r3 r3 vss 0.8f
* ^ 2 um: to the reset gate
Cw_rrb rrb vss 1.1f
* ^ 4 um: to the feedback gate
Cw_nq1 nq1 vss 0.5f
* ^ diffusion-shared node
Cw_nq2 nq2 vss 0.5f
* ^ diffusion-shared node
Cw_pq2 pq2 vss 0.5f
* ^ diffusion-shared node
Cw_pq4 pq4 vss 0.5f
* ^ diffusion-shared node
Cw_pe pe vss 0.5f
* ^ diffusion-shared node
Cw_e7 e7 vss 1.1f
* ^ 4 um
Cw_m1b m1b vss 1.1f
* ^ 4 um
Cw_s2b s2b vss 1.1f
* ^ 4 um: to the feedback gate
Cw_g g vss 0.8f
* ^ 2 um
Cw_na na vss 0.5f
* ^ diffusion-shared node
Cw_nb nb vss 0.5f
* ^ diffusion-shared node
Cw_nc nc vss 0.5f
* ^ diffusion-shared node
Cw_nd nd vss 0.5f
* ^ diffusion-shared node
Cw_p1 p1 vss 0.5f
* ^ diffusion-shared node
Cw_p2 p2 vss 0.6f
* ^ diffusion-shared node, three drains
Cw_p3 p3 vss 0.6f
* ^ diffusion-shared node, three drains
Cw_p4 p4 vss 0.6f
* ^ diffusion-shared node, four drains
Cw_s1 s1 vss 0.8f
* ^ 2 um
Cw_s2 s2 vss 1.1f
* ^ 4 um: flop 3 and the s2b inverter
Cw_s3 s3 vss 1.4f
* ^ 6 um: on to flop 4 and back to the feedback gate
Cw_s4 s4 vss 1.4f
* ^ 6 um: flop 5 and the feedback gate
Cw_s5 s5 vss 1.7f
* ^ 8 um: the re-timing flop and back to the feedback gate
Cw_dq dq vss 0.8f
* ^ 2 um
Cw_dqb dqb vss 0.8f
* ^ 2 um
Cw_div div vss 0.8f
* ^ 2 um inside the block (the route to the detector is the level above's)
.ends divn
