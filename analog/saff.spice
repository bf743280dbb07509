* saff: sense-amplifier flip-flop, the bang-bang phase detector of Plurell.
* Ports: vdd vss clk d q qb. clk = ref (refbuf's output), d = div (divn's output, rail to rail).
* q = pd = 1 when div rose before ref (d high at clk's rising edge: DCO fast); qb = not q.
* q changes within about 0.2-0.3 ns of clk's rise (longer only within a few ps of the flip) and
* holds until the next rising edge of clk; the logic samples it on clk's falling edge, 8 ns later.
*
* StrongARM latch with full precharge (outputs o1, o2 and integrating nodes di1, di2) and a
* cross-coupled NAND set-reset latch. The pair compares d with its own complement db (one inverter):
* both inputs swing rail to rail, so a late input is no stronger than an early one and the decision
* is symmetric in time. (Against a fixed VDD/2 the late d, driven to VDD, overpowers the reference side
* for hundreds of ps and the flip sits 70-90 ps after clk.) The aperture offset is the lag of the
* StrongARM's sensitivity behind clk's crossing less the lag of the d/db crossing behind d's: a strong
* tail and light latch nodes keep the first short, and the db inverter's delay offsets it.
* Only d's side has the inverter: d's load is one pair gate plus one small inverter.
.subckt saff vdd
+ vss clk d q qb
* ---- complement of d ----
XMin db d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ db inverter: its delay (about 15 ps) offsets the StrongARM's lag
XMip db d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P = 2 N: threshold near VDD/2, equal rise and fall
* ---- StrongARM ----
XMt tail clk vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ tail: 4x the pair, sources pulled to vss within a few ps of clk's rise
XM1 di1 d tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input d: wide for current at VDD/2 gate drive (short aperture)
XM2 di2 db tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input db, equal to XM1
XM3 o1 o2 di1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch NMOS: small, so o1/o2 are light and regenerate fast
XM4 o2 o1 di2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch NMOS, equal to XM3
XM5 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch PMOS: restores the high side, small for light nodes
XM6 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch PMOS, equal to XM5
XMp1 o1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ precharge o1: minimum, 8 ns of clk low is ample
XMp2 o2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ precharge o2
XMp3 di1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ precharge di1: no memory of the last decision
XMp4 di2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ precharge di2
* ---- NAND set-reset latch: o1 low (d high) sets q, o2 low resets it ----
XMa1 q o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NAND q = not(o1 and qb): minimum, the least load on o1
XMa2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pull-up from qb
XMa3 q o1 na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ series pull-down, o1 outer (same position as o2 on the other side)
XMa4 na qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ series pull-down from qb
XMb1 qb o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NAND qb = not(o2 and q), equal to the q side
XMb2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pull-up from q
XMb3 qb o2 nb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ series pull-down from o2
XMb4 nb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ series pull-down from q
* ---- estimated wire loads (0.5 fF + 0.15 fF/um on met1/met2) ----
Cw_db db vss 1.0f $ inverter to XM2's gate: about 3 um
Cw_tail tail vss 0.9f $ tail to the pair's sources: about 3 um
Cw_di1 di1 vss 0.8f $ pair drain to latch source and precharge: about 2 um
Cw_di2 di2 vss 0.8f $ equal to di1
Cw_o1 o1 vss 1.1f $ latch node to the cross pair, precharge and the NAND: about 4 um
Cw_o2 o2 vss 1.1f $ equal to o1
Cw_na na vss 0.5f $ inside the NAND stack
Cw_nb nb vss 0.5f $ inside the NAND stack
.ends saff
