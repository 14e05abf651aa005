.subckt penflash_clock CLK PD CLKI VDDD VSSD VSSA

* POWER-DOWN GATE
* The cells' p-wells are the substrate, so VNB is VSSA while their sources stay on VSSD.
X1 PD VSSD VSSA VDDD VDDD pd_bar sky130_fd_sc_hd__inv_1
X2 CLK pd_bar VSSD VSSA VDDD VDDD clk_bar sky130_fd_sc_hd__nand2_2

* DRIVER CHAIN
X3 clk_bar VSSD VSSA VDDD VDDD clk_1 sky130_fd_sc_hd__clkinv_2
X4 clk_1 VSSD VSSA VDDD VDDD clk_2 sky130_fd_sc_hd__clkinv_4
X5 clk_2 VSSD VSSA VDDD VDDD CLKI sky130_fd_sc_hd__clkinv_16
.ends
