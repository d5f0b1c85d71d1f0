# weicds sequencer at the 6 MHz pixel clock
set period 166.667
set half_slot [expr {$period / 2.0}]

create_clock -name clk -period $period -waveform [list 0 $half_slot] [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set controls [get_ports {rst r1 s1 r2 s2 pre sel_a sel_b pd_a unit_b units_cd ready valid range[*]}]
set static_words [get_ports {frame_len[*] read_slot[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# kit buffer and the level shifter's two 4 um thick-oxide gates, with their wiring
set_load 0.03 $controls

# rst_n comes from the sensor's controller on this clock, so its release is timed as recovery
set_input_delay -max [expr {0.25 * $period}] -clock clk [get_ports rst_n]
set_input_delay -min 0 -clock clk [get_ports rst_n]

# The words stay put while the channel runs, so they get a loose quarter-slot budget
# and no hold check.
set_input_delay -max [expr {0.25 * $period}] -clock clk $static_words
set_input_delay -min 0 -clock clk $static_words
set_false_path -hold -from $static_words

# The gain code may change while frames run, and only the falling edge in slot 0 takes it. It
# gets the same quarter slot after a rising edge, which leaves it a quarter slot of setup there.
set gain_code [get_ports {gain[*]}]
set_input_delay -max [expr {0.25 * $period}] -clock clk $gain_code
set_input_delay -min 0 -clock clk $gain_code

# Every control must settle within 20 ns of the edge that launched it, rising or falling,
# so that pre keeps its distance from the rX, sX and sel edges after the level shifters.
set settle 20.0
set outside [expr {$half_slot - $settle}]
set_output_delay -max $outside -clock clk $controls
set_output_delay -max $outside -clock clk -clock_fall -add_delay $controls
set_output_delay -min 0 -clock clk -add_delay $controls
set_output_delay -min 0 -clock clk -clock_fall -add_delay $controls

# pd is asynchronous and forces the controls safe through gates. Its input delay only
# anchors the path, and the bound of half a slot less the output budget leaves 20 ns.
set_input_delay 0 -clock clk [get_ports pd]
set_max_delay $half_slot -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
