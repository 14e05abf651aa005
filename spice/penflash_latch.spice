.subckt penflash_latch INP INN CLK Q QB VDD VSS

* CLOCKED TAIL
* gm/ID 6, 60 uA/um at L 0.15 (nfet tt), 480 uA peak at W 8
XMT tail CLK VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* INPUT PAIR
* Offset sets the area: W 12 L 0.25 gives 3.4 mV pair sigma from the kit's nfet Vth mismatch term.
* gm/ID 8, 24.7 uA/um at L 0.25 (nfet tt), 300 uA a side during integration
XM1 dn INP tail VSS sky130_fd_pr__nfet_01v8 W=12 L=0.25 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM2 dp INN tail VSS sky130_fd_pr__nfet_01v8 W=12 L=0.25 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* CROSS-COUPLED PAIRS
* Both pairs are at L 0.25 to cut their share of the offset, which adds about 100 ps to the decision.
* gm/ID 8, 24.7 uA/um at L 0.25 (nfet tt)
XM3 outn outp dn VSS sky130_fd_pr__nfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 outp outn dp VSS sky130_fd_pr__nfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 6, 11.7 uA/um at L 0.25 (pfet tt)
XM5 outn outp VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM6 outp outn VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RESET
* gm/ID 4, 31.6 uA/um at L 0.15 (pfet tt), precharge well inside the low phase
XM7 outn CLK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 outp CLK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 dn CLK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 dp CLK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT INVERTERS
* Every pfet that is off while the latch is held in reset is an hvt device, because standard
* pfets here leaked about 0.25 uA a latch at ff_hot and spent the power-down budget.
* gm/ID 6 at L 0.15, 60 uA/um (nfet tt) and 15.2 uA/um (pfet tt)
XM11 set outn VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XM12 set outn VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XM13 reset outp VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XM14 reset outp VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* SR LATCH
* NOR pair, gm/ID 6 at L 0.15 (nfet 60 uA/um, pfet 15.2 uA/um), series pfets widened
XM15 q_mid reset VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM16 Q QB q_mid VDD sky130_fd_pr__pfet_01v8_hvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM17 Q reset VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XM18 Q QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XM19 qb_mid set VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM20 QB Q qb_mid VDD sky130_fd_pr__pfet_01v8_hvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM21 QB set VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XM22 QB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* WIRE LOADS
Cdn dn VSS 1f    $ pair drain route
Cdp dp VSS 1f    $ pair drain route
Con outn VSS 1.5f    $ regeneration node route
Cop outp VSS 1.5f    $ regeneration node route
Cq Q VSS 0.5f    $ latch internal route
Cqb QB VSS 0.5f    $ latch internal route
.ends
