clk_buf duty under device mismatch, ten samples at 3.2 GHz
.include header.spice
.param MC_MM_SWITCH=1
.include cells/clk_buf.spice

vsup vdd 0 {vdd}
vgnd vss 0 0

* tank stand-in
vsrcp srcp 0 sin({vdd/2} 0.65 3.2e9 0 0 0)
vsrcn srcn 0 sin({vdd/2} 0.65 3.2e9 0 0 180)

* ten instances in one deck, because each instance draws its own mismatch under the header's fixed seed
rsrcp1 srcp inp1 200
rsrcn1 srcn inn1 200
xdut1 inp1 inn1 vdd out1 vdd vss clk_buf
xload1 out1 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
rsrcp2 srcp inp2 200
rsrcn2 srcn inn2 200
xdut2 inp2 inn2 vdd out2 vdd vss clk_buf
xload2 out2 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
rsrcp3 srcp inp3 200
rsrcn3 srcn inn3 200
xdut3 inp3 inn3 vdd out3 vdd vss clk_buf
xload3 out3 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
rsrcp4 srcp inp4 200
rsrcn4 srcn inn4 200
xdut4 inp4 inn4 vdd out4 vdd vss clk_buf
xload4 out4 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
rsrcp5 srcp inp5 200
rsrcn5 srcn inn5 200
xdut5 inp5 inn5 vdd out5 vdd vss clk_buf
xload5 out5 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
rsrcp6 srcp inp6 200
rsrcn6 srcn inn6 200
xdut6 inp6 inn6 vdd out6 vdd vss clk_buf
xload6 out6 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
rsrcp7 srcp inp7 200
rsrcn7 srcn inn7 200
xdut7 inp7 inn7 vdd out7 vdd vss clk_buf
xload7 out7 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
rsrcp8 srcp inp8 200
rsrcn8 srcn inn8 200
xdut8 inp8 inn8 vdd out8 vdd vss clk_buf
xload8 out8 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
rsrcp9 srcp inp9 200
rsrcn9 srcn inn9 200
xdut9 inp9 inn9 vdd out9 vdd vss clk_buf
xload9 out9 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
rsrcp10 srcp inp10 200
rsrcn10 srcn inn10 200
xdut10 inp10 inn10 vdd out10 vdd vss clk_buf
xload10 out10 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.options method=trap
.save v(vdd) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10)

.control
tran 5p 136n 0 5p
let supply = v(vdd)[0]
foreach k 1 2 3 4 5 6 7 8 9 10
  set file = clk_buf_mc_{$k}.txt
  wrdata $file v(out{$k})
  shell python3 benches/duty.py $file --vdd $&supply --settle 120e-9 --name sample$k
end

.endc

.end
