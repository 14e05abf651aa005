.subckt penflash_channel VINP VINN VREFP VREFN CLK PD CLKI T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 VDDA VSSA VDDD VSSD

* SUPPLY DECOUPLING
xdecap VDDA VSSA VDDD VSSD penflash_decap

* BIAS AND REFERENCES
xbias PD NBIAS PBIAS VDDA VSSA penflash_bias
xladder VREFP VREFN PD REF_M10 REF_M9 REF_M8 REF_M7 REF_M6 REF_M5 REF_M4 REF_M3 REF_M2 REF_M1 REF_0 REF_P1 REF_P2 REF_P3 REF_P4 REF_P5 REF_P6 REF_P7 REF_P8 REF_P9 REF_P10 VDDA VSSA penflash_ladder

* BUFFER
xbuffer VINP VINN BUFP BUFN REF_0 NBIAS PBIAS PD VDDA VSSA penflash_buffer
cwire_bufp BUFP VSSA 50f
cwire_bufn BUFN VSSA 50f

* PREAMPLIFIER ARRAY
xarray BUFP BUFN REF_M10 REF_M9 REF_M8 REF_M7 REF_M6 REF_M5 REF_M4 REF_M3 REF_M2 REF_M1 REF_0 REF_P1 REF_P2 REF_P3 REF_P4 REF_P5 REF_P6 REF_P7 REF_P8 REF_P9 REF_P10
+ OP_M7 OP_M6 OP_M5 OP_M4 OP_M3 OP_M2 OP_M1 OP_0 OP_P1 OP_P2 OP_P3 OP_P4 OP_P5 OP_P6 OP_P7
+ ON_M7 ON_M6 ON_M5 ON_M4 ON_M3 ON_M2 ON_M1 ON_0 ON_P1 ON_P2 ON_P3 ON_P4 ON_P5 ON_P6 ON_P7
+ NBIAS VDDA VSSA penflash_array

* CLOCK DRIVER
xclock CLK PD CLKI VDDD VSSD penflash_clock
cwire_clki CLKI VSSD 60f

* LATCHES
xlatch0 OP_M7 ON_M7 CLKI T0 TB0 VDDD VSSD penflash_latch
xlatch1 OP_M6 ON_M6 CLKI T1 TB1 VDDD VSSD penflash_latch
xlatch2 OP_M5 ON_M5 CLKI T2 TB2 VDDD VSSD penflash_latch
xlatch3 OP_M4 ON_M4 CLKI T3 TB3 VDDD VSSD penflash_latch
xlatch4 OP_M3 ON_M3 CLKI T4 TB4 VDDD VSSD penflash_latch
xlatch5 OP_M2 ON_M2 CLKI T5 TB5 VDDD VSSD penflash_latch
xlatch6 OP_M1 ON_M1 CLKI T6 TB6 VDDD VSSD penflash_latch
xlatch7 OP_0 ON_0 CLKI T7 TB7 VDDD VSSD penflash_latch
xlatch8 OP_P1 ON_P1 CLKI T8 TB8 VDDD VSSD penflash_latch
xlatch9 OP_P2 ON_P2 CLKI T9 TB9 VDDD VSSD penflash_latch
xlatch10 OP_P3 ON_P3 CLKI T10 TB10 VDDD VSSD penflash_latch
xlatch11 OP_P4 ON_P4 CLKI T11 TB11 VDDD VSSD penflash_latch
xlatch12 OP_P5 ON_P5 CLKI T12 TB12 VDDD VSSD penflash_latch
xlatch13 OP_P6 ON_P6 CLKI T13 TB13 VDDD VSSD penflash_latch
xlatch14 OP_P7 ON_P7 CLKI T14 TB14 VDDD VSSD penflash_latch

* capture flop input and route, per bit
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

* ladder tap routing
cwire_ref_m10 REF_M10 VSSA 10f
cwire_ref_m9 REF_M9 VSSA 10f
cwire_ref_m8 REF_M8 VSSA 10f
cwire_ref_m7 REF_M7 VSSA 10f
cwire_ref_m6 REF_M6 VSSA 10f
cwire_ref_m5 REF_M5 VSSA 10f
cwire_ref_m4 REF_M4 VSSA 10f
cwire_ref_m3 REF_M3 VSSA 10f
cwire_ref_m2 REF_M2 VSSA 10f
cwire_ref_m1 REF_M1 VSSA 10f
cwire_ref_0 REF_0 VSSA 10f
cwire_ref_p1 REF_P1 VSSA 10f
cwire_ref_p2 REF_P2 VSSA 10f
cwire_ref_p3 REF_P3 VSSA 10f
cwire_ref_p4 REF_P4 VSSA 10f
cwire_ref_p5 REF_P5 VSSA 10f
cwire_ref_p6 REF_P6 VSSA 10f
cwire_ref_p7 REF_P7 VSSA 10f
cwire_ref_p8 REF_P8 VSSA 10f
cwire_ref_p9 REF_P9 VSSA 10f
cwire_ref_p10 REF_P10 VSSA 10f
.ends penflash_channel
