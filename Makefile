PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: test pytest layout signoff loop-tt loop-corners dco-tt bench timing crossings clean

# the project's test command: unit tests, the drawn layout, then the sign-off of every configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn DCO core from its klayout.db script, Magic's extraction of it, and that netlist with
# its parallel fingers merged, which the benches simulate (all in build/, never committed)
layout:
	$(PYTHON) layout/dco_core.py build/layout/dco_core.gds
	signoff extract layout/magic_extract.toml dco_core
	$(PYTHON) layout/merge_fingers.py build/extracted/dco_core.spice build/layout/dco_core.merged.spice

# signoff exits 1 on FAIL and 2 on ERROR; OPEN (all failures pending) exits 0
signoff: layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# one bench at one corner while designing, e.g. make bench BENCH=dco CORNER=ss_hot
bench:
	signoff sim signoff/pll.toml $(BENCH) --corner $(CORNER)

# the whole transistor loop from the divider's release, some hours of CPU a corner; the record
# goes to build/records/loop_full_CORNER.txt line by line
loop-tt:
	signoff sim benches/loop.toml loop_full --corner tt --out build/signoff/loop_tt

loop-corners:
	for corner in ss_hot ff_cold; do \
	    signoff sim benches/loop.toml loop_full --corner $$corner --out build/signoff/loop_$$corner & \
	done; wait

dco-tt:
	signoff sim signoff/pll.toml dco --corner tt

# pll_ctrl mapped onto sky130_fd_sc_hd by yosys and timed by OpenSTA at ss_100C_1v60 and
# ff_n40C_1v95, with the logic levels from early on the generic netlist (build/timing)
timing:
	$(PYTHON) flow/timing/timing.py

clean:
	rm -rf build

# each block's testbenches at every crossing of the supply and temperature ranges with tt, ss and
# ff transistors and high and low passives (benches/crossings.py); the record is kept in doc/records
JOBS ?= $(shell nproc)
crossings:
	$(PYTHON) benches/crossings.py --jobs $(JOBS) --record doc/records/crossings_clk_buf.txt \
	    benches/clk_buf_tb.sp benches/clk_buf_start_tb.sp
	$(PYTHON) benches/crossings.py --jobs $(JOBS) --record doc/records/crossings_dco_bias.txt \
	    benches/dco_bias_cold_tb.sp
