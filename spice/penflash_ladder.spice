.subckt penflash_ladder VREFP VREFN PD REF_M10 REF_M9 REF_M8 REF_M7 REF_M6 REF_M5 REF_M4 REF_M3 REF_M2 REF_M1 REF_0
+ REF_P1 REF_P2 REF_P3 REF_P4 REF_P5 REF_P6 REF_P7 REF_P8 REF_P9 REF_P10 VDDA VSSA

* TOP DISCONNECT
* Only the VREFP end is switched. A switch at the 0.95 V end has no gate drive at ss, -40 C, 1.71 V
* (2.6 kohm for a 40/80 um gate), so that end gets a fixed resistor equal to the PMOS on-resistance.
xmsw REF_P10 PD VREFP VDDA sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=15 as=20 pd=63 ps=84 $ 81 ohm on at 50 uA, tt

* BOTTOM BALANCE
xrbal0 REF_M10 VREFN VSSA sky130_fd_pr__res_high_po w=4 l=0.72 $ two in parallel give the switch's 80 ohm
xrbal1 REF_M10 VREFN VSSA sky130_fd_pr__res_high_po w=4 l=0.72

* SEGMENTS
* 497 ohm each keeps the ladder at 50 uA. The 11 um drawn length is the 12 um column pitch less
* the gap between heads, and the width follows from it: 36 um^2 of body gives 0.53 % sigma a
* segment from the body and head mismatch terms, 0.006 LSB at the middle tap.
xrseg0 REF_P10 REF_P9 VSSA sky130_fd_pr__res_high_po w=5.2 l=6.84
xrseg1 REF_P9 REF_P8 VSSA sky130_fd_pr__res_high_po w=5.2 l=6.84
xrseg2 REF_P8 REF_P7 VSSA sky130_fd_pr__res_high_po w=5.2 l=6.84
xrseg3 REF_P7 REF_P6 VSSA sky130_fd_pr__res_high_po w=5.2 l=6.84
xrseg4 REF_P6 REF_P5 VSSA sky130_fd_pr__res_high_po w=5.2 l=6.84
xrseg5 REF_P5 REF_P4 VSSA sky130_fd_pr__res_high_po w=5.2 l=6.84
xrseg6 REF_P4 REF_P3 VSSA sky130_fd_pr__res_high_po w=5.2 l=6.84
xrseg7 REF_P3 REF_P2 VSSA sky130_fd_pr__res_high_po w=5.2 l=6.84
xrseg8 REF_P2 REF_P1 VSSA sky130_fd_pr__res_high_po w=5.2 l=6.84
xrseg9 REF_P1 REF_0 VSSA sky130_fd_pr__res_high_po w=5.2 l=6.84
xrseg10 REF_0 REF_M1 VSSA sky130_fd_pr__res_high_po w=5.2 l=6.84
xrseg11 REF_M1 REF_M2 VSSA sky130_fd_pr__res_high_po w=5.2 l=6.84
xrseg12 REF_M2 REF_M3 VSSA sky130_fd_pr__res_high_po w=5.2 l=6.84
xrseg13 REF_M3 REF_M4 VSSA sky130_fd_pr__res_high_po w=5.2 l=6.84
xrseg14 REF_M4 REF_M5 VSSA sky130_fd_pr__res_high_po w=5.2 l=6.84
xrseg15 REF_M5 REF_M6 VSSA sky130_fd_pr__res_high_po w=5.2 l=6.84
xrseg16 REF_M6 REF_M7 VSSA sky130_fd_pr__res_high_po w=5.2 l=6.84
xrseg17 REF_M7 REF_M8 VSSA sky130_fd_pr__res_high_po w=5.2 l=6.84
xrseg18 REF_M8 REF_M9 VSSA sky130_fd_pr__res_high_po w=5.2 l=6.84
xrseg19 REF_M9 REF_M10 VSSA sky130_fd_pr__res_high_po w=5.2 l=6.84

* END DUMMIES
* One at each end of the row, so the end segments see the same neighbours as the rest. Both heads
* go to VSSA, so they carry no current.
xrdum0 VSSA VSSA VSSA sky130_fd_pr__res_high_po w=5.2 l=6.84
xrdum1 VSSA VSSA VSSA sky130_fd_pr__res_high_po w=5.2 l=6.84

* END DECOUPLING
* The latch kickback reaches the ladder ends through the preamplifier reference gates. MIM here
* holds the ends, and the switch and balance resistors damp it against the pin inductance, which
* took the channel benches' time points down by a sixth with the same codes. Each capm is the
* block's full height and as long as its capacitance needs.
XCEND REF_P10 REF_M10 sky130_fd_pr__cap_mim_m3_1 w=193.8 l=9.22 $ 3.6 pF across the ends
XCENP REF_P10 VSSA sky130_fd_pr__cap_mim_m3_1 w=27.7 l=9.22 $ 0.5 pF
XCENN REF_M10 VSSA sky130_fd_pr__cap_mim_m3_1 w=27.7 l=9.22 $ 0.5 pF
.ends penflash_ladder
