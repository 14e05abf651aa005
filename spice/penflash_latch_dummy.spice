.subckt penflash_latch_dummy INP INN CLK VDD VSS SUB

* CLOCKED TAIL
* The latch's own tail, so that the clock spine sees the same load at every column
XMT tail CLK VSS SUB sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.8 as=2.7 pd=1.8 ps=6.7

* INPUT PAIR
* The latch's own pair, so that levels 8 and -8 see the same gate load and integration-phase
* kickback from their outer neighbours. With no cross-coupled pair the drains fall to VSS
* once the clock is high, so the stage draws no static current.
XM1 dn INP tail SUB sky130_fd_pr__nfet_01v8 W=13 L=0.6 nf=4 ad=2.925 as=3.66 pd=1.8 ps=5.5
XM2 dp INN tail SUB sky130_fd_pr__nfet_01v8 W=13 L=0.6 nf=4 ad=2.925 as=3.66 pd=1.8 ps=5.5

* DRAIN PRECHARGE
XM9 dn CLK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 dp CLK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
