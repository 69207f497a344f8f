current_design sar_ctrl

# CLOCK
set period 1041.667 ;# ns, 960 kHz: twelve cycles a conversion at 80 kS/s
create_clock -name clk -period $period [get_ports clk]

# INPUTS
# q settles during the low phase of clk (the comparator fires on the falling edge), so 0.6 of
# the period covers it with room for the slow corner. The minimum of zero lets any input move
# right after the rising edge, which keeps every input path under a hold check.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max [expr {0.6 * $period}] $inputs
set_input_delay -clock clk -min 0 $inputs
set_input_transition 1.0 $inputs ;# ns, under the slow library's 1.5 ns limit

# OUTPUTS
# up and dn must be valid by 0.4 of the period, which leaves the drivers and the array a tenth
# of the period before the comparator fires. eoc and dout are held alike.
set registered [get_ports {up[*] dn[*] eoc dout[*]}]
set_output_delay -clock clk -max [expr {0.6 * $period}] $registered
set_output_delay -clock clk -min 0 $registered

# smp falls and cclk rises on the falling edge of clk, so both are timed against the next
# rising edge with 0.2 of the period left for the sampler and comparator clock drivers.
set falling [get_ports {smp cclk}]
set_output_delay -clock clk -max [expr {0.2 * $period}] $falling
set_output_delay -clock clk -min 0 $falling

set_load 0.010 [all_outputs] ;# pF, the analog drivers and the macro pins

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
