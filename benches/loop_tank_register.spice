* code register of the held-code runs: the 22 code flip-flops give way to their line drivers
* alone, which makes the deck several times cheaper; the divider's release keeps its kit flop
.subckt code_reg clk cd0 cd1 cd2 cd3 cd4 cd5 fd0 fd1 fd2 fd3 fd4 fd5 fd6 fd7 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 rd c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 p0 p1 p2 p3 p4 p5 p6 p7 div_rst_n vdd vss
xreg_rd clk rd vss vss vdd vdd q_rd sky130_fd_sc_hd__dfxtp_1
xdrv_rd q_rd vss vss vdd vdd div_rst_n sky130_fd_sc_hd__buf_2
xdrv_c0 cd0 vss vss vdd vdd c0 sky130_fd_sc_hd__buf_2
xdrv_c1 cd1 vss vss vdd vdd c1 sky130_fd_sc_hd__buf_2
xdrv_c2 cd2 vss vss vdd vdd c2 sky130_fd_sc_hd__buf_2
xdrv_c3 cd3 vss vss vdd vdd c3 sky130_fd_sc_hd__buf_2
xdrv_c4 cd4 vss vss vdd vdd c4 sky130_fd_sc_hd__buf_2
xdrv_c5 cd5 vss vss vdd vdd c5 sky130_fd_sc_hd__buf_2
xdrv_f0 fd0 vss vss vdd vdd f0 sky130_fd_sc_hd__buf_2
xdrv_f1 fd1 vss vss vdd vdd f1 sky130_fd_sc_hd__buf_2
xdrv_f2 fd2 vss vss vdd vdd f2 sky130_fd_sc_hd__buf_2
xdrv_f3 fd3 vss vss vdd vdd f3 sky130_fd_sc_hd__buf_2
xdrv_f4 fd4 vss vss vdd vdd f4 sky130_fd_sc_hd__buf_2
xdrv_f5 fd5 vss vss vdd vdd f5 sky130_fd_sc_hd__buf_2
xdrv_f6 fd6 vss vss vdd vdd f6 sky130_fd_sc_hd__buf_2
xdrv_f7 fd7 vss vss vdd vdd f7 sky130_fd_sc_hd__buf_2
xdrv_p0 pd0 vss vss vdd vdd p0 sky130_fd_sc_hd__buf_2
xdrv_p1 pd1 vss vss vdd vdd p1 sky130_fd_sc_hd__buf_2
xdrv_p2 pd2 vss vss vdd vdd p2 sky130_fd_sc_hd__buf_2
xdrv_p3 pd3 vss vss vdd vdd p3 sky130_fd_sc_hd__buf_2
xdrv_p4 pd4 vss vss vdd vdd p4 sky130_fd_sc_hd__buf_2
xdrv_p5 pd5 vss vss vdd vdd p5 sky130_fd_sc_hd__buf_2
xdrv_p6 pd6 vss vss vdd vdd p6 sky130_fd_sc_hd__buf_2
xdrv_p7 pd7 vss vss vdd vdd p7 sky130_fd_sc_hd__buf_2
.ends code_reg
