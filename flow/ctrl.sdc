# The macro has no clock. Its paths from EN, END and TRIM4..TRIM0 to the outputs are timed against
# a virtual clock of 10 ns, the shortest low pulse on EN that must still give a full precharge: an
# edge on EN must reach the analog blocks well within it. The precharge itself lasts about 300 ns
# (the wake timer) and the trim code is static, so neither sets a tighter bound.
# Input delay 2 ns stands for the pin drivers and the wake timer's output edge, output delay 2 ns
# for the wires across the macro to the switches. Minimum delays are 0, so hold is the path's own
# shortest delay from pin to pin.
current_design ctrl

set clk_period 10.0
set input_delay 2.0
set output_delay 2.0

create_clock -name vclk -period $clk_period

set_input_delay -max $input_delay -clock vclk [all_inputs]
set_input_delay -min 0.0 -clock vclk [all_inputs]
set_output_delay -max $output_delay -clock vclk [all_outputs]
set_output_delay -min 0.0 -clock vclk [all_outputs]

# DRIVERS
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0}]
set_driving_cell -lib_cell sg13g2_nor2_1 -pin Y [get_ports END]

# LOADS, pF
# Enable and precharge buses carry the schematic's wire estimates. Each trim line carries the gates
# of its DAC select switches (0.15/0.13 um, about 0.3 fF each): 14, 12, 8 and 2 for bits 3 to 0.
set_load 0.050 [get_ports {ENA ENA_N}]
set_load 0.020 [get_ports PRE]
set_load 0.0042 [get_ports {TP3 TN3}]
set_load 0.0036 [get_ports {TP2 TN2}]
set_load 0.0024 [get_ports {TP1 TN1}]
set_load 0.0006 [get_ports {TP0 TN0}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
