* SUPPLIES AND REFERENCES
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda_feed 1
lvdda vdda_feed vdda 1n
vvddd vddd_source 0 {vddd}
rvddd vddd_source vddd_feed 1
lvddd vddd_feed vddd 1n
vvssa vssa_source 0 0
rvssa vssa_source vssa_feed 1
lvssa vssa_feed vssa 1n
vvssd vssd_source 0 0
rvssd vssd_source vssd_feed 1
lvssd vssd_feed vssd 1n
vvrefp vrefp_source 0 1.45
rvrefp vrefp_source vrefp_feed 1
lvrefp vrefp_feed vrefp 1n
vvrefn vrefn_source 0 0.95
rvrefn vrefn_source vrefn_feed 1
lvrefn vrefn_feed vrefn 1n

* CLOCK
* 200 MHz, rising edges centred on 10 ns + k x 5 ns
vclk clk_source 0 pulse(0 {vddd} 9.975n 50p 50p 2.45n 5n)
rclk clk_source clk 50

* HELD SAMPLE
* The sampler's held node is 30 fF behind 50 ohm on each side.
rsample_p sample_p vinp 50
csample_p vinp 0 30f
rsample_n sample_n vinn 50
csample_n vinn 0 30f

* CHANNEL
xdut vinp vinn vrefp vrefn clk pd clki
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ vdda vssa vddd vssd penflash_channel
