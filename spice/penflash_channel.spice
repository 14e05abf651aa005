.subckt penflash_channel VINP VINN VREFP VREFN CLK PD CLKI TM8 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 TP8 VDDA VSSA VDDD VSSD

* SUPPLY DECOUPLING
xdecap VDDA VSSA VDDD VSSD penflash_decap

* BIAS AND REFERENCES
xbias PD NBIAS PBIAS VDDA VSSA penflash_bias
xladder VREFP VREFN PD REF_M10 REF_M9 REF_M8 REF_M7 REF_M6 REF_M5 REF_M4 REF_M3 REF_M2 REF_M1 REF_0 REF_P1 REF_P2 REF_P3 REF_P4 REF_P5 REF_P6 REF_P7 REF_P8 REF_P9 REF_P10 VDDA VSSA penflash_ladder

* BUFFER
* Its output wires are the array's input bus, which the array's extraction holds.
xbuffer VINP VINN BUFP BUFN REF_0 NBIAS PBIAS PD VDDA VSSA penflash_buffer

* PREAMPLIFIER ARRAY
xarray BUFP BUFN REF_M10 REF_M9 REF_M8 REF_M7 REF_M6 REF_M5 REF_M4 REF_M3 REF_M2 REF_M1 REF_0 REF_P1 REF_P2 REF_P3 REF_P4 REF_P5 REF_P6 REF_P7 REF_P8 REF_P9 REF_P10
+ OP_M10 OP_M9 OP_M8 OP_M7 OP_M6 OP_M5 OP_M4 OP_M3 OP_M2 OP_M1 OP_0 OP_P1 OP_P2 OP_P3 OP_P4 OP_P5 OP_P6 OP_P7 OP_P8 OP_P9 OP_P10
+ ON_M10 ON_M9 ON_M8 ON_M7 ON_M6 ON_M5 ON_M4 ON_M3 ON_M2 ON_M1 ON_0 ON_P1 ON_P2 ON_P3 ON_P4 ON_P5 ON_P6 ON_P7 ON_P8 ON_P9 ON_P10
+ NBIAS VDDA VSSA penflash_array

* LATCH ROW
* Levels -7 to +7 give the thermometer word, and the +/-8 latches the overrange flag.
xlatches OP_M10 OP_M9 OP_M8 OP_M7 OP_M6 OP_M5 OP_M4 OP_M3 OP_M2 OP_M1 OP_0 OP_P1 OP_P2 OP_P3 OP_P4 OP_P5 OP_P6 OP_P7 OP_P8 OP_P9 OP_P10
+ ON_M10 ON_M9 ON_M8 ON_M7 ON_M6 ON_M5 ON_M4 ON_M3 ON_M2 ON_M1 ON_0 ON_P1 ON_P2 ON_P3 ON_P4 ON_P5 ON_P6 ON_P7 ON_P8 ON_P9 ON_P10
+ CLK PD CLKI TM8 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 TP8 VDDD VSSD VSSA penflash_latch_row

* LOGIC LOADS
* capture flop input and route, per bit, and the internal clock's route to the logic
cwire_t0 T0 VSSD 7f
cwire_t1 T1 VSSD 7f
cwire_t2 T2 VSSD 7f
cwire_t3 T3 VSSD 7f
cwire_t4 T4 VSSD 7f
cwire_t5 T5 VSSD 7f
cwire_t6 T6 VSSD 7f
cwire_t7 T7 VSSD 7f
cwire_t8 T8 VSSD 7f
cwire_t9 T9 VSSD 7f
cwire_t10 T10 VSSD 7f
cwire_t11 T11 VSSD 7f
cwire_t12 T12 VSSD 7f
cwire_t13 T13 VSSD 7f
cwire_t14 T14 VSSD 7f
cwire_tm8 TM8 VSSD 7f
cwire_tp8 TP8 VSSD 7f
cwire_clki CLKI VSSD 60f
.ends penflash_channel
