current_design penflash_logic

# CLOCK
# The logic's clk is the internal clock, which also strobes the latches. Port delays therefore
# count from the clock at this pin, and the logic's own tree latency is timed against them.
create_clock -name clk -period 5.0 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkinv_16 -pin Y [get_ports clk]   ;# last stage of the channel's clock driver

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# THERMOMETER
# The latches decide after the rising edge and hold their word until the next decision. The word
# is captured on the falling edge, so the latest decision sets up to the falling edge that follows,
# and the earliest must hold past the falling edge before it.
# The latest decision is the latch row's limit on its decision time, which flow/run_flow.py reads
# from the latch row's configuration into PENFLASH_LATCH_DELAY_NS. This one SDC times both Liberty
# corners, so the delay is the larger of the every-corner and slow-corner limits at both, which is
# stricter at the slow corner than its own limit.
set latch_delay $::env(PENFLASH_LATCH_DELAY_NS)
set thermometer [get_ports {thermometer[*]}]
set_input_delay -clock clk -max $latch_delay $thermometer
set_input_delay -clock clk -min 0.0 $thermometer     ;# a latch output cannot change before the edge that starts its decision

# CODE, OVR AND VALID
set outputs [get_ports {code[*] ovr valid}]
set_load 0.010 $outputs                              ;# 10 fF, the load on CODE, OVR and VALID in the channel benches
set_output_delay -clock clk 2.5 $outputs             ;# the channel benches read CODE and OVR 2.5 ns after the edge that registers them

# POWER-DOWN
# PD clears every register asynchronously and holds the internal clock low. Its release is
# synchronised by two flops before the count starts, so recovery and removal are not timed, and
# one period bounds its path to the clears.
set_input_delay -clock clk 0.0 [get_ports pd]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
