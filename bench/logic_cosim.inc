* LOGIC FROM RTL
* Bridge delays are set to 1 ps because the XSPICE default of 1 ns would shift every capture.
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=50p t_fall=50p
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/penflash_logic.vvp"]
alogic_in [t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 clki pd]
+ [dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dclki dpd] logic_in
* d_cosim takes each vector most significant bit first
alogic [dpd dclki dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0]
+ [dvalid dcode3 dcode2 dcode1 dcode0] logic_rtl
alogic_out [dcode0 dcode1 dcode2 dcode3 dvalid] [code0 code1 code2 code3 valid] logic_out
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
cvalid valid 0 10f
