.subckt penflash_clock CLK PD CLKI VDDD VSSD

* POWER-DOWN GATE
X1 PD VSSD VSSD VDDD VDDD pd_bar sky130_fd_sc_hd__inv_1
X2 CLK pd_bar VSSD VSSD VDDD VDDD clk_bar sky130_fd_sc_hd__nand2_2

* DRIVER CHAIN
X3 clk_bar VSSD VSSD VDDD VDDD clk_1 sky130_fd_sc_hd__clkinv_2
X4 clk_1 VSSD VSSD VDDD VDDD clk_2 sky130_fd_sc_hd__clkinv_4
X5 clk_2 VSSD VSSD VDDD VDDD CLKI sky130_fd_sc_hd__clkinv_16

* WIRE LOADS
Cbar clk_bar VSSD 2f    $ gate to chain
C1 clk_1 VSSD 2f    $ chain
C2 clk_2 VSSD 3f    $ chain
Cclki CLKI VSSD 60f    $ CLKI route to latch row and logic
.ends
