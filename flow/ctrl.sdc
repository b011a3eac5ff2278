# The macro has no clock, so its paths from EN, END and TRIM4..TRIM0 to the outputs are timed against a
# virtual clock of 10 ns. That is the shortest low pulse on EN that must still give a full precharge, so an
# edge on EN must reach the analog blocks well within it. The precharge from the wake timer lasts about
# 300 ns, and the trim code may change at any time because the DAC holds no state, so neither sets a
# tighter bound.
# The input delay of 2 ns stands for the pin drivers and the wake timer's output edge, the output delay
# of 2 ns for the wires across the macro. Minimum delays are 0, so hold is timed as the shortest delay
# from pin to pin.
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
# Each enable line carries its 50 fF wire estimate and the gates it drives in the schematics (ENA 8 devices,
# 1.1 um2; ENA_N 16 devices, 1.7 um2; PRE 10 devices, 0.8 um2), at about 12 fF/um2 from the kit inverter's
# input capacitance. Each trim line carries its DAC select gates (0.15/0.13 um, about 0.25 fF each):
# 14, 12, 8 and 2 for bits 3 to 0.
set_load 0.064 [get_ports ENA]
set_load 0.071 [get_ports ENA_N]
set_load 0.030 [get_ports PRE]
set_load 0.0035 [get_ports {TP3 TN3}]
set_load 0.0030 [get_ports {TP2 TN2}]
set_load 0.0020 [get_ports {TP1 TN1}]
set_load 0.0005 [get_ports {TP0 TN0}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
