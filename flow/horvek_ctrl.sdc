# horvek_ctrl on clk_logic; times in ps and loads in fF, as the asap7 libraries give them
current_design horvek_ctrl

# 600 MHz, clk_logic's rate with the reference at the top of its range (2.4 GHz)
set period 1667
create_clock -name clk_logic -period $period [get_ports clk_logic]

# Setup keeps 40 ps for the divider's jitter and the skew between the macro's clock and ours.
set_clock_uncertainty -setup 40 [get_clocks clk_logic]
set_clock_uncertainty -hold 10 [get_clocks clk_logic]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port groups
set sense_inputs [get_ports {s2 s3 s5 s8 early late}]
set range_inputs [get_ports {range_lo range_hi}]
set bus_inputs   [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set macro_outputs [get_ports {band[*] preset level[*] arm locked search_fail}]
set bus_outputs  [get_ports {prdata[*] pready}]

# drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [concat $sense_inputs $range_inputs $bus_inputs [get_ports rst_n]]
set_load 4 [concat $macro_outputs $bus_outputs]

# sense bits
# The retiming flops sit beside the divider, so they launch on the clock at our clock pin. Their
# clock-to-q and the route across the macro edge take at most 300 ps, and never less than 20 ps.
set_input_delay -clock clk_logic -max 300 $sense_inputs
set_input_delay -clock clk_logic -min 20 $sense_inputs

# range flags
# The range comparators evaluate while clk_logic is low and their output latches change 30 to
# 65 ps after it falls, so these two are launched on the falling edge. We keep the sense bits'
# 300 ps and 20 ps for the latch, its driver and the route.
set_input_delay -clock clk_logic -clock_fall -max 300 $range_inputs
set_input_delay -clock clk_logic -clock_fall -min 20 $range_inputs

# APB inputs
# The bus master decodes the address before psel rises, so we leave it 600 ps of the period.
set_input_delay -clock clk_logic -max 600 $bus_inputs
set_input_delay -clock clk_logic -min 20 $bus_inputs

# macro controls
# band, level and preset switch loads and ladder taps in the macro, which must settle before the
# next sample, and arm meets the detector's arming flop. We keep 400 ps for the wire and settling.
set_output_delay -clock clk_logic -max 400 $macro_outputs
set_output_delay -clock clk_logic -min 0 $macro_outputs

# APB outputs
# prdata and pready cross back to the master and its read mux before its own flops.
set_output_delay -clock clk_logic -max 600 $bus_outputs
set_output_delay -clock clk_logic -min 20 $bus_outputs

# The reset synchroniser takes rst_n on its asynchronous pins only and retimes the release itself,
# so the port has no timed path.
set_false_path -from [get_ports rst_n]
