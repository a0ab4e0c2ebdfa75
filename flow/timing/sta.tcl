read_liberty $::env(LIB)
read_verilog $::env(OUT)/pll_ctrl_timing.v
link_design pll_ctrl_timing
read_sdc flow/timing/pll_ctrl.sdc

set rising [all_registers -rise_clock clk]
set falling [all_registers -fall_clock clk]
set d8 [all_registers -clock d8]
set divided [all_registers -clock div_out]

puts "group reference"
report_checks -path_delay max -from $rising -to $rising -path_group clk -format full -digits 3
puts "group half_cycle"
report_checks -path_delay max -from $falling -to $rising -format full -digits 3
puts "group d8"
report_checks -path_delay max -from $d8 -to $d8 -format full -digits 3
puts "group divided"
report_checks -path_delay max -from $divided -to $divided -format full -digits 3
puts "group endpoints"
report_checks -path_delay max -group_path_count 100000 -endpoint_path_count 1 -format end -digits 3
puts "group recovery"
report_checks -path_delay max -path_group asynchronous -format full -digits 3
puts "group end"
