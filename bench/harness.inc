.include bench/supplies.inc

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
+ tm8 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tp8
+ vdda vssa vddd vssd penflash_channel
