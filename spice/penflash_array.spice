.subckt penflash_array INP INN REF_M10 REF_M9 REF_M8 REF_M7 REF_M6 REF_M5 REF_M4 REF_M3 REF_M2 REF_M1 REF_0 REF_P1 REF_P2 REF_P3 REF_P4 REF_P5 REF_P6 REF_P7 REF_P8 REF_P9 REF_P10
+ OP_M10 OP_M9 OP_M8 OP_M7 OP_M6 OP_M5 OP_M4 OP_M3 OP_M2 OP_M1 OP_0 OP_P1 OP_P2 OP_P3 OP_P4 OP_P5 OP_P6 OP_P7 OP_P8 OP_P9 OP_P10
+ ON_M10 ON_M9 ON_M8 ON_M7 ON_M6 ON_M5 ON_M4 ON_M3 ON_M2 ON_M1 ON_0 ON_P1 ON_P2 ON_P3 ON_P4 ON_P5 ON_P6 ON_P7 ON_P8 ON_P9 ON_P10
+ NBIAS VDDA VSSA

* PREAMPLIFIERS
* Every level's outputs are ports, since the latch row loads all 21. Levels 8 to 10 at
* each end are dummies whose latches are input stages only.
xpre_m10 INP INN REF_M10 REF_P10 OP_M10 ON_M10 NBIAS VDDA VSSA penflash_preamp
xpre_m9 INP INN REF_M9 REF_P9 OP_M9 ON_M9 NBIAS VDDA VSSA penflash_preamp
xpre_m8 INP INN REF_M8 REF_P8 OP_M8 ON_M8 NBIAS VDDA VSSA penflash_preamp
xpre_m7 INP INN REF_M7 REF_P7 OP_M7 ON_M7 NBIAS VDDA VSSA penflash_preamp
xpre_m6 INP INN REF_M6 REF_P6 OP_M6 ON_M6 NBIAS VDDA VSSA penflash_preamp
xpre_m5 INP INN REF_M5 REF_P5 OP_M5 ON_M5 NBIAS VDDA VSSA penflash_preamp
xpre_m4 INP INN REF_M4 REF_P4 OP_M4 ON_M4 NBIAS VDDA VSSA penflash_preamp
xpre_m3 INP INN REF_M3 REF_P3 OP_M3 ON_M3 NBIAS VDDA VSSA penflash_preamp
xpre_m2 INP INN REF_M2 REF_P2 OP_M2 ON_M2 NBIAS VDDA VSSA penflash_preamp
xpre_m1 INP INN REF_M1 REF_P1 OP_M1 ON_M1 NBIAS VDDA VSSA penflash_preamp
xpre_0 INP INN REF_0 REF_0 OP_0 ON_0 NBIAS VDDA VSSA penflash_preamp
xpre_p1 INP INN REF_P1 REF_M1 OP_P1 ON_P1 NBIAS VDDA VSSA penflash_preamp
xpre_p2 INP INN REF_P2 REF_M2 OP_P2 ON_P2 NBIAS VDDA VSSA penflash_preamp
xpre_p3 INP INN REF_P3 REF_M3 OP_P3 ON_P3 NBIAS VDDA VSSA penflash_preamp
xpre_p4 INP INN REF_P4 REF_M4 OP_P4 ON_P4 NBIAS VDDA VSSA penflash_preamp
xpre_p5 INP INN REF_P5 REF_M5 OP_P5 ON_P5 NBIAS VDDA VSSA penflash_preamp
xpre_p6 INP INN REF_P6 REF_M6 OP_P6 ON_P6 NBIAS VDDA VSSA penflash_preamp
xpre_p7 INP INN REF_P7 REF_M7 OP_P7 ON_P7 NBIAS VDDA VSSA penflash_preamp
xpre_p8 INP INN REF_P8 REF_M8 OP_P8 ON_P8 NBIAS VDDA VSSA penflash_preamp
xpre_p9 INP INN REF_P9 REF_M9 OP_P9 ON_P9 NBIAS VDDA VSSA penflash_preamp
xpre_p10 INP INN REF_P10 REF_M10 OP_P10 ON_P10 NBIAS VDDA VSSA penflash_preamp

* AVERAGING
* about 3.6 kohm, 0.42 of the load resistor
xravp_m10 OP_M10 OP_M9 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravn_m10 ON_M10 ON_M9 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravp_m9 OP_M9 OP_M8 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravn_m9 ON_M9 ON_M8 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravp_m8 OP_M8 OP_M7 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravn_m8 ON_M8 ON_M7 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravp_m7 OP_M7 OP_M6 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravn_m7 ON_M7 ON_M6 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravp_m6 OP_M6 OP_M5 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravn_m6 ON_M6 ON_M5 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravp_m5 OP_M5 OP_M4 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravn_m5 ON_M5 ON_M4 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravp_m4 OP_M4 OP_M3 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravn_m4 ON_M4 ON_M3 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravp_m3 OP_M3 OP_M2 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravn_m3 ON_M3 ON_M2 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravp_m2 OP_M2 OP_M1 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravn_m2 ON_M2 ON_M1 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravp_m1 OP_M1 OP_0 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravn_m1 ON_M1 ON_0 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravp_0 OP_0 OP_P1 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravn_0 ON_0 ON_P1 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravp_p1 OP_P1 OP_P2 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravn_p1 ON_P1 ON_P2 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravp_p2 OP_P2 OP_P3 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravn_p2 ON_P2 ON_P3 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravp_p3 OP_P3 OP_P4 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravn_p3 ON_P3 ON_P4 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravp_p4 OP_P4 OP_P5 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravn_p4 ON_P4 ON_P5 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravp_p5 OP_P5 OP_P6 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravn_p5 ON_P5 ON_P6 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravp_p6 OP_P6 OP_P7 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravn_p6 ON_P6 ON_P7 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravp_p7 OP_P7 OP_P8 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravn_p7 ON_P7 ON_P8 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravp_p8 OP_P8 OP_P9 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravn_p8 ON_P8 ON_P9 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravp_p9 OP_P9 OP_P10 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravn_p9 ON_P9 ON_P10 VSSA sky130_fd_pr__res_high_po w=1 l=10

* RING CLOSURE
* The ends cross over, OUTP to OUTN, so the two end levels see the same load as the rest.
xravp_end OP_P10 ON_M10 VSSA sky130_fd_pr__res_high_po w=1 l=10
xravn_end ON_P10 OP_M10 VSSA sky130_fd_pr__res_high_po w=1 l=10

.ends penflash_array
