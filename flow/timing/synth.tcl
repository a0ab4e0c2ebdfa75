yosys -import
set slow $::env(SLOW_LIB)
set out $::env(OUT)

read_liberty -lib $slow
read_slang rtl/pll_ctrl.sv
read_verilog flow/timing/timing_top.v
hierarchy -check -top pll_ctrl_timing
synth -top pll_ctrl_timing -flatten
dfflibmap -liberty $slow
abc -D 5000 -liberty $slow
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
autoname
tee -o $out/synth_stat.txt stat -liberty $slow
write_verilog -noattr -noexpr $out/pll_ctrl_timing.v
