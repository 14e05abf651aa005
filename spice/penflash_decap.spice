.subckt penflash_decap VDDA VSSA VDDD VSSD

* ANALOG SUPPLY
* The bulk is damped against the 2 nH loop of a supply pin and its return. Its resistor is the
* optimum for a bulk four times the local capacitance (Middlebrook), about 10 ohm here.
XCLA VDDA VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4 $ 7.3 pF local, beside the buffer
XCBA VDDA DAMPA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16 $ 29 pF bulk
XRDA DAMPA VSSA sky130_fd_pr__res_generic_po w=4.8 l=1 $ 10 ohm damping

* DIGITAL SUPPLY
* The latches draw their current in 100 ps bursts, which the undamped local capacitance at the
* latch row carries, so the burst never flows through the damping resistor.
XCLD VDDD VSSD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 $ 5.4 pF local, beside the latch row, with the 9.6 pF drawn over it
XCBD VDDD DAMPD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16 $ 29 pF bulk
XRDD DAMPD VSSD sky130_fd_pr__res_generic_po w=4.8 l=1 $ 10 ohm damping, near the 11 ohm optimum for a bulk twice the local
.ends penflash_decap
