yosys -import
set liberty $::env(LIBERTY)

read_liberty -lib $liberty
read_verilog -sv rtl/penflash_logic.sv
synth -top penflash_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow*
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
tee -o build/rtl/penflash_logic_stat.txt stat -liberty $liberty
write_json build/rtl/penflash_logic.json
write_verilog -noattr build/rtl/penflash_logic_synth.v
