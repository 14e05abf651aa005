.subckt penflash_latch INP INN CLK Q QB VDD VSS SUB

* CLOCKED TAIL
* gm/ID 6, 60 uA/um at L 0.15 (nfet tt), 800 uA peak at W 8
* A softer tail (W 6 L 0.3) cut the kickback by only 10% and cost 60 ps at ss_cold.
* Four 2 um fingers keep the tail row low; the drawn strips are 0.45 um.
XMT tail CLK VSS SUB sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.8 as=2.7 pd=1.8 ps=6.7

* INPUT PAIR
* Offset sets the area: W 13 L 0.6 gives 1.85 mV pair sigma from the kit's nfet Vth mismatch term.
* The long pair gives about 10% less kickback than W 21 L 0.4 of the same sigma, for 40 ps at ss_cold.
* gm/ID 6, 20 uA/um at L 0.6 (nfet tt), 260 uA a side during integration
* The input capacitance is 15 fF in reset and 65 fF once the latch has decided.
XM1 dn INP tail SUB sky130_fd_pr__nfet_01v8 W=13 L=0.6 nf=4 ad=2.925 as=3.66 pd=1.8 ps=5.5
XM2 dp INN tail SUB sky130_fd_pr__nfet_01v8 W=13 L=0.6 nf=4 ad=2.925 as=3.66 pd=1.8 ps=5.5

* CROSS-COUPLED PAIRS
* L 0.18 rather than 0.3 takes 40% of the gate area off each regeneration node, which the
* drawn row loads with about 10 fF of wire. W 6 L 0.18 gives 5.7 mV pair sigma.
* gm/ID 11, 15 uA/um at L 0.18 (nfet tt), 90 uA a side in regeneration
XM3 outn outp dn SUB sky130_fd_pr__nfet_01v8 W=6 L=0.18 nf=4 ad=1.35 as=2.03 pd=1.8 ps=5.4
XM4 outp outn dp SUB sky130_fd_pr__nfet_01v8 W=6 L=0.18 nf=4 ad=1.35 as=2.03 pd=1.8 ps=5.4
* At ss_cold the nfet Vt and a standard pfet |Vt| add up to about VDDD, and regeneration stalled at mid-rail.
* The lvt pfets at the kit's least L of 0.35 remove the stall. Their mismatch refers to the input at under 0.01,
* and they hold no voltage in reset, so they add no power-down leakage.
* gm/ID 3.5, 25 uA/um at L 0.35 (pfet lvt tt), 50 uA a side in regeneration
* Two 1 um fingers keep the pfet row of the drawn latch at 1 um.
XM5 outn outp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=2 ad=0.45 as=0.9 pd=0.9 ps=4.8
XM6 outp outn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=2 ad=0.45 as=0.9 pd=0.9 ps=4.8

* RESET
* gm/ID 4, 31.6 uA/um at L 0.15 (pfet tt), precharge well inside the low phase
XM7 outn CLK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 outp CLK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 dn CLK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 dp CLK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT INVERTERS
* Every pfet that is off while the latch is held in reset is an hvt device, because standard
* pfets here leaked about 0.25 uA a latch at ff_hot and spent the power-down budget.
* Wide pfets raise the switching point for an early set and reset. The nfets only clear them in the low phase.
XM11 set outn VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM12 set outn VSS SUB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM13 reset outp VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM14 reset outp VSS SUB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT LATCH
* Q and QB are driven directly and held by a minimum-size keeper. A NOR latch made Q wait for QB
* and rise through two series hvt pfets, which took 145 ps more at ss_cold. The pull-ups take
* set_bar and reset_bar rather than outn and outp, because a gate on outn loads it by the state
* of Q and gave 0.2 mV of hysteresis.
XM15 Q set_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM16 Q QB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ keeper
XM17 Q reset VSS SUB sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM18 Q QB VSS SUB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ keeper
XM19 QB reset_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM20 QB Q VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ keeper
XM21 QB set VSS SUB sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM22 QB Q VSS SUB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ keeper

* PULL-UP DRIVE
* Standard pfets, since they are on in reset
XM23 set_bar set VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM24 set_bar set VSS SUB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM25 reset_bar reset VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM26 reset_bar reset VSS SUB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends
