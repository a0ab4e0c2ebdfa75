yosys -import
read_slang --keep-hierarchy rtl/pll_ctrl.sv
hierarchy -check -top pll_ctrl
synth -top pll_ctrl -flatten
setattr -mod -unset keep_hierarchy A:keep_hierarchy
flatten
opt_clean
write_json $::env(OUT)/pll_ctrl_generic.json
