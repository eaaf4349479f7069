# OpenSTA on the synthesised netlist at one Liberty corner, with ideal clocks and no wires. The caller
# sets netlist, corner (slow or fast), fb_period and fb_high in ps.
set kit_corner [dict get {slow SS fast FF} $corner]
foreach lib [lsort [glob $::env(FLOW_HOME)/platforms/asap7/lib/NLDM/asap7sc7p5t_*_LVT_${kit_corner}_nldm_2*.lib*]] {
  read_liberty $lib
}
read_verilog $netlist
link_design cel_logic
source [file join [file dirname [info script]] constraint.sdc]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "corner $corner fb_period $fb_period fb_high $fb_high"
puts "setup slack by group"
report_checks -path_delay max -format slack_only
puts "hold slack by group"
report_checks -path_delay min -format slack_only
report_checks -path_delay max -path_group fb -format full -digits 1
