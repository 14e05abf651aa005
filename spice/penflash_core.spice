.subckt penflash_core VREFP VREFN PD INP INN NBIAS REF_0 CLK CLKI Q_M8 Q_M7 Q_M6 Q_M5 Q_M4 Q_M3 Q_M2 Q_M1 Q_0 Q_P1 Q_P2 Q_P3 Q_P4 Q_P5 Q_P6 Q_P7 Q_P8 VDDA VSSA VDDD VSSD

* LADDER
xladder VREFP VREFN PD REF_M10 REF_M9 REF_M8 REF_M7 REF_M6 REF_M5 REF_M4 REF_M3 REF_M2 REF_M1 REF_0 REF_P1 REF_P2 REF_P3 REF_P4 REF_P5 REF_P6 REF_P7 REF_P8 REF_P9 REF_P10 VDDA VSSA penflash_ladder

* PREAMPLIFIER ARRAY
xarray INP INN REF_M10 REF_M9 REF_M8 REF_M7 REF_M6 REF_M5 REF_M4 REF_M3 REF_M2 REF_M1 REF_0 REF_P1 REF_P2 REF_P3 REF_P4 REF_P5 REF_P6 REF_P7 REF_P8 REF_P9 REF_P10
+ OP_M10 OP_M9 OP_M8 OP_M7 OP_M6 OP_M5 OP_M4 OP_M3 OP_M2 OP_M1 OP_0 OP_P1 OP_P2 OP_P3 OP_P4 OP_P5 OP_P6 OP_P7 OP_P8 OP_P9 OP_P10
+ ON_M10 ON_M9 ON_M8 ON_M7 ON_M6 ON_M5 ON_M4 ON_M3 ON_M2 ON_M1 ON_0 ON_P1 ON_P2 ON_P3 ON_P4 ON_P5 ON_P6 ON_P7 ON_P8 ON_P9 ON_P10
+ NBIAS VDDA VSSA penflash_array

* LATCH ROW
xlatches OP_M10 OP_M9 OP_M8 OP_M7 OP_M6 OP_M5 OP_M4 OP_M3 OP_M2 OP_M1 OP_0 OP_P1 OP_P2 OP_P3 OP_P4 OP_P5 OP_P6 OP_P7 OP_P8 OP_P9 OP_P10
+ ON_M10 ON_M9 ON_M8 ON_M7 ON_M6 ON_M5 ON_M4 ON_M3 ON_M2 ON_M1 ON_0 ON_P1 ON_P2 ON_P3 ON_P4 ON_P5 ON_P6 ON_P7 ON_P8 ON_P9 ON_P10
+ CLK PD CLKI Q_M8 Q_M7 Q_M6 Q_M5 Q_M4 Q_M3 Q_M2 Q_M1 Q_0 Q_P1 Q_P2 Q_P3 Q_P4 Q_P5 Q_P6 Q_P7 Q_P8 VDDD VSSD VSSA penflash_latch_row
.ends penflash_core
