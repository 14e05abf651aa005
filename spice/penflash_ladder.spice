.subckt penflash_ladder VREFP VREFN PD REF_M10 REF_M9 REF_M8 REF_M7 REF_M6 REF_M5 REF_M4 REF_M3 REF_M2 REF_M1 REF_0
+ REF_P1 REF_P2 REF_P3 REF_P4 REF_P5 REF_P6 REF_P7 REF_P8 REF_P9 REF_P10 VDDA VSSA

* TOP DISCONNECT
* Only the VREFP end is switched. A switch at the 0.95 V end has no gate drive at ss, -40 C, 1.71 V
* (2.6 kohm for a 40/80 um gate), so that end gets a fixed resistor equal to the PMOS on-resistance.
xmsw REF_P10 PD VREFP VDDA sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.7 ps=82.3 $ 81 ohm on at 50 uA, tt

* BOTTOM BALANCE
xrbal0 REF_M10 VREFN VSSA sky130_fd_pr__res_high_po w=4 l=0.72
xrbal1 REF_M10 VREFN VSSA sky130_fd_pr__res_high_po w=4 l=0.72

* SEGMENTS
* 500 ohm each, sigma about 0.7 % from the body and head mismatch terms
xrseg0 REF_P10 REF_P9 VSSA sky130_fd_pr__res_high_po w=4 l=4.9
xrseg1 REF_P9 REF_P8 VSSA sky130_fd_pr__res_high_po w=4 l=4.9
xrseg2 REF_P8 REF_P7 VSSA sky130_fd_pr__res_high_po w=4 l=4.9
xrseg3 REF_P7 REF_P6 VSSA sky130_fd_pr__res_high_po w=4 l=4.9
xrseg4 REF_P6 REF_P5 VSSA sky130_fd_pr__res_high_po w=4 l=4.9
xrseg5 REF_P5 REF_P4 VSSA sky130_fd_pr__res_high_po w=4 l=4.9
xrseg6 REF_P4 REF_P3 VSSA sky130_fd_pr__res_high_po w=4 l=4.9
xrseg7 REF_P3 REF_P2 VSSA sky130_fd_pr__res_high_po w=4 l=4.9
xrseg8 REF_P2 REF_P1 VSSA sky130_fd_pr__res_high_po w=4 l=4.9
xrseg9 REF_P1 REF_0 VSSA sky130_fd_pr__res_high_po w=4 l=4.9
xrseg10 REF_0 REF_M1 VSSA sky130_fd_pr__res_high_po w=4 l=4.9
xrseg11 REF_M1 REF_M2 VSSA sky130_fd_pr__res_high_po w=4 l=4.9
xrseg12 REF_M2 REF_M3 VSSA sky130_fd_pr__res_high_po w=4 l=4.9
xrseg13 REF_M3 REF_M4 VSSA sky130_fd_pr__res_high_po w=4 l=4.9
xrseg14 REF_M4 REF_M5 VSSA sky130_fd_pr__res_high_po w=4 l=4.9
xrseg15 REF_M5 REF_M6 VSSA sky130_fd_pr__res_high_po w=4 l=4.9
xrseg16 REF_M6 REF_M7 VSSA sky130_fd_pr__res_high_po w=4 l=4.9
xrseg17 REF_M7 REF_M8 VSSA sky130_fd_pr__res_high_po w=4 l=4.9
xrseg18 REF_M8 REF_M9 VSSA sky130_fd_pr__res_high_po w=4 l=4.9
xrseg19 REF_M9 REF_M10 VSSA sky130_fd_pr__res_high_po w=4 l=4.9
* END DECOUPLING
* The latch kickback reaches the ladder ends through the preamplifier reference gates. MIM here
* holds the ends, and the switch and balance resistors damp it against the pin inductance, which
* took the channel benches' time points down by a sixth with the same codes.
XCEND REF_P10 REF_M10 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 $ 3.6 pF across the ends
XCENP REF_P10 VSSA sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
XCENN REF_M10 VSSA sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
.ends penflash_ladder
