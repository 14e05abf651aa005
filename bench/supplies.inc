* SUPPLIES AND REFERENCES
* Each pin is fed through 1 ohm and 1 nH, so a supply and its return make a 2 nH loop.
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
