# pocket_tick_trim constraints

current_design pocket_tick_trim

# Clocks
# osc_clk is set to 10 MHz because code 0 at the fast corner reaches about 8 MHz.
# clk_ref is set to 10 MHz, the fastest tester clock that REF_KHZ accepts.
create_clock -name osc_clk -period 100 [get_ports osc_clk]
create_clock -name clk_ref -period 100 [get_ports clk_ref]
set_clock_uncertainty 0.2 [all_clocks]

# Tester-side inputs and outputs
set_input_delay 20 -clock clk_ref [get_ports {start load code_in[*]}]
set_output_delay 20 -clock clk_ref [get_ports {en_osc code[*] busy done error}]
set_load 0.02 [all_outputs]

# Reset
# rst_n asserts every flop asynchronously and is released through a synchroniser
# in each domain, so only the synchronised resets are timed (recovery and removal).
# en_osc also clears the oscillator domain's synchroniser, and that path is held
# by the crossing constraints below.
set_false_path -from [get_ports rst_n]

# Crossings
# Every path between the clocks ends at a synchroniser's first flop or carries
# the count, which is still for at least two clk_ref cycles before it is taken.
# Each is held to one osc_clk period so that no count bit lags the others, and
# none has a hold check.
set_max_delay 100 -from [get_clocks osc_clk] -to [get_clocks clk_ref]
set_max_delay 100 -from [get_clocks clk_ref] -to [get_clocks osc_clk]
set_false_path -hold -from [get_clocks osc_clk] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks osc_clk]
