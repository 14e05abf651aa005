.subckt penflash_latch_row OP_M10
+ OP_M9 OP_M8 OP_M7 OP_M6 OP_M5 OP_M4 OP_M3 OP_M2 OP_M1 OP_0 OP_P1 OP_P2 OP_P3 OP_P4 OP_P5 OP_P6 OP_P7
+ OP_P8 OP_P9 OP_P10 ON_M10 ON_M9 ON_M8 ON_M7 ON_M6 ON_M5 ON_M4 ON_M3 ON_M2 ON_M1 ON_0 ON_P1 ON_P2
+ ON_P3 ON_P4 ON_P5 ON_P6 ON_P7 ON_P8 ON_P9 ON_P10 CLK PD CLKI Q_M8 Q_M7 Q_M6 Q_M5 Q_M4 Q_M3 Q_M2 Q_M1
+ Q_0 Q_P1 Q_P2 Q_P3 Q_P4 Q_P5 Q_P6 Q_P7 Q_P8 VDDD VSSD VSSA

* CLOCK DRIVER
Xclock CLK PD CLKI VDDD VSSD VSSA penflash_clock

* LATCHES
XL_M8 OP_M8 ON_M8 CLKI Q_M8 QB_M8 VDDD VSSD VSSA penflash_latch
XL_M7 OP_M7 ON_M7 CLKI Q_M7 QB_M7 VDDD VSSD VSSA penflash_latch
XL_M6 OP_M6 ON_M6 CLKI Q_M6 QB_M6 VDDD VSSD VSSA penflash_latch
XL_M5 OP_M5 ON_M5 CLKI Q_M5 QB_M5 VDDD VSSD VSSA penflash_latch
XL_M4 OP_M4 ON_M4 CLKI Q_M4 QB_M4 VDDD VSSD VSSA penflash_latch
XL_M3 OP_M3 ON_M3 CLKI Q_M3 QB_M3 VDDD VSSD VSSA penflash_latch
XL_M2 OP_M2 ON_M2 CLKI Q_M2 QB_M2 VDDD VSSD VSSA penflash_latch
XL_M1 OP_M1 ON_M1 CLKI Q_M1 QB_M1 VDDD VSSD VSSA penflash_latch
XL_0 OP_0 ON_0 CLKI Q_0 QB_0 VDDD VSSD VSSA penflash_latch
XL_P1 OP_P1 ON_P1 CLKI Q_P1 QB_P1 VDDD VSSD VSSA penflash_latch
XL_P2 OP_P2 ON_P2 CLKI Q_P2 QB_P2 VDDD VSSD VSSA penflash_latch
XL_P3 OP_P3 ON_P3 CLKI Q_P3 QB_P3 VDDD VSSD VSSA penflash_latch
XL_P4 OP_P4 ON_P4 CLKI Q_P4 QB_P4 VDDD VSSD VSSA penflash_latch
XL_P5 OP_P5 ON_P5 CLKI Q_P5 QB_P5 VDDD VSSD VSSA penflash_latch
XL_P6 OP_P6 ON_P6 CLKI Q_P6 QB_P6 VDDD VSSD VSSA penflash_latch
XL_P7 OP_P7 ON_P7 CLKI Q_P7 QB_P7 VDDD VSSD VSSA penflash_latch
XL_P8 OP_P8 ON_P8 CLKI Q_P8 QB_P8 VDDD VSSD VSSA penflash_latch

* DUMMY INPUT STAGES
XD_M10 OP_M10 ON_M10 CLKI VDDD VSSD VSSA penflash_latch_dummy
XD_M9 OP_M9 ON_M9 CLKI VDDD VSSD VSSA penflash_latch_dummy
XD_P9 OP_P9 ON_P9 CLKI VDDD VSSD VSSA penflash_latch_dummy
XD_P10 OP_P10 ON_P10 CLKI VDDD VSSD VSSA penflash_latch_dummy

* LOCAL DECOUPLING
* One MIM plate over each column and each end column, as large as the plate spacing and the
* rails' clearance leave. The latches' 100 ps current bursts are carried here.
XCL VDDD VSSD sky130_fd_pr__cap_mim_m3_1 w=10.6 l=23.15 m=21
XCE VDDD VSSD sky130_fd_pr__cap_mim_m3_1 w=4.6 l=23.15 m=2
.ends
