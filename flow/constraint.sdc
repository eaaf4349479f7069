# CLOCKS
# In ps. The caller may set fb_period and fb_high for its corner; the defaults are the fastest fb of the
# fast corner (6.85 GHz over N = 8) and its high phase of two DCO periods.
if {![info exists fb_period]} { set fb_period 1168 }
if {![info exists fb_high]} { set fb_high 292 }
set pclk_period 10000
set ref_period 4000

create_clock -name fb -period $fb_period -waveform [list 0 $fb_high] [get_ports fb]
create_clock -name pclk -period $pclk_period [get_ports pclk]
create_clock -name ref -period $ref_period [get_ports ref_clk]

# CROSSINGS
# Every crossing goes through a two-flop synchroniser or a handshake whose data is held until acknowledged.
set_clock_groups -asynchronous -group {fb} -group {pclk} -group {ref}

# PORTS
set apb_inputs [get_ports {psel penable pwrite paddr* pwdata*}]
set_input_delay [expr {0.3 * $pclk_period}] -clock pclk $apb_inputs
set_output_delay [expr {0.3 * $pclk_period}] -clock pclk [get_ports {prdata* pready pslverr}]
set_false_path -from [get_ports {rst_n pbb slip_r_t slip_f_t}]

set_load 2 [all_outputs]
set_input_transition 20 [all_inputs]
