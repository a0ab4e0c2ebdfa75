yosys -import
read_slang rtl/pll_ctrl.sv
hierarchy -check -top pll_ctrl
synth -top pll_ctrl -flatten
write_json $::env(OUT)/pll_ctrl_generic.json
