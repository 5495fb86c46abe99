# times in ps, loads in fF (asap7 Liberty)

# clocks
create_clock -name ref_clk -period 4000 [get_ports ref_clk]
# div_clk reaches about 0.9 GHz in the fastest band at the fast corner with N = 16
create_clock -name div_clk -period 1000 [get_ports div_clk]
create_clock -name bus_clk -period 4000 [get_ports bus_clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_input_transition 20 [get_ports {word[*] psel penable pwrite paddr[*] pwdata[*] rst_n bus_rst_n}]
set_load 1.0 [all_outputs]

# the retime flops launch word on the falling edge of ref_clk, a clock-to-q after it
set_input_delay -clock ref_clk -clock_fall -max 100 [get_ports {word[*]}]
set_input_delay -clock ref_clk -clock_fall -min 20 [get_ports {word[*]}]

# the APB master launches on bus_clk and keeps 40% of the period for its own logic
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock bus_clk -max 1600 $apb_inputs
set_input_delay -clock bus_clk -min 20 $apb_inputs

# the master samples the response at the next bus_clk edge, 40% of the period after its wires and setup
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_output_delay -clock bus_clk -max 1600 $apb_outputs
set_output_delay -clock bus_clk -min 0 $apb_outputs

# the codes must settle at the dco and divider within half a reference period (bank drivers take 280 ps at ss)
set loop_outputs [get_ports {band[*] fine[*] fine_sub[*] dco_en p[*] s[*]}]
set_output_delay -clock ref_clk -max 2000 $loop_outputs
set_output_delay -clock ref_clk -min 0 $loop_outputs

# observe outputs are read by ref_clk logic next to the block, within half a period
set observe_outputs [get_ports {state[*] locked lock_lost error_code[*] code[*] early integrator[*] kp[*] ki[*] trim_g[*] band_step[*]}]
set_output_delay -clock ref_clk -max 2000 $observe_outputs
set_output_delay -clock ref_clk -min 0 $observe_outputs

# asynchronous resets, neither assertion nor release is timed against a clock of this block
set_input_delay -clock ref_clk 0 [get_ports rst_n]
set_input_delay -clock bus_clk 0 [get_ports bus_rst_n]
set_false_path -from [get_ports {rst_n bus_rst_n}]

# gray count into both ref_clk synchroniser chains: one bit changes per div_clk edge, so a
# datapath of one div_clk period keeps the sampled word within one count
set gray_sync [get_pins {core.counter.sampled*/D core.counter.rise_sampled*/D}]
set_max_delay -ignore_clock_latency 1000 -from [get_clocks div_clk] -to $gray_sync
set_false_path -hold -from [get_clocks div_clk] -to $gray_sync

# the only ref_clk path into the div_clk domain is the loop reset from the HOLD synchroniser,
# which is released while dco_en is low and div_clk is quiet
set_false_path -from [get_clocks ref_clk] -to [get_clocks div_clk]

# HOLD and the clear toggle into ref_clk, the status word into bus_clk: two-flop synchronisers
# bounded by one period of the destination clock
set bus_to_ref_sync [get_pins {regs.hold_sync[0]*/D regs.clear_sync[0]*/D}]
set ref_to_bus_sync [get_pins {regs.status_meta*/D}]
set_max_delay -ignore_clock_latency 4000 -from [get_clocks bus_clk] -to $bus_to_ref_sync
set_false_path -hold -from [get_clocks bus_clk] -to $bus_to_ref_sync
set_max_delay -ignore_clock_latency 4000 -from [get_clocks ref_clk] -to $ref_to_bus_sync
set_false_path -hold -from [get_clocks ref_clk] -to $ref_to_bus_sync

# configuration registers change only while the loop is held in reset
set configuration [get_cells {regs.ratio* regs.band_override* regs.band_value* regs.integrator_override*
    regs.integrator_value* regs.gain_override* regs.kp_value* regs.ki_value*}]
set_false_path -from $configuration -to [get_clocks ref_clk]
