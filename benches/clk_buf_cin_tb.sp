clk_buf input capacitance at 3.2 GHz, small signal at the bias point
.include header.spice
.include cells/clk_buf.spice

vsup vdd 0 {vdd}
vgnd vss 0 0

* each side driven alone from a mid-rail source
vinp inp 0 dc {vdd/2} ac 1
vinn inn 0 dc {vdd/2} ac 0

xdut inp inn vdd out vdd vss clk_buf
xload out vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.control
ac lin 3 2.9e9 3.5e9
let cin_ff_p = -1e15 * imag(i(vinp)) / (2 * pi * frequency)
let cin_ff_n = 1e15 * imag(i(vinn)) / (2 * pi * frequency)
let rin_kohm_p = -1e-3 / real(i(vinp))
print frequency cin_ff_p cin_ff_n rin_kohm_p
let cin_ff = real(cin_ff_p[1])
print cin_ff
.endc

.end
