.subckt code_reg clk cd0 cd1 cd2 cd3 cd4 cd5 fd0 fd1 fd2 fd3 fd4 fd5 fd6 fd7 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 rd c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 p0 p1 p2 p3 p4 p5 p6 p7 div_rst_n vdd vss

* one clock branch for every bank line and the divider reset
xreg_c0 clk cd0 vss vss vdd vdd q_c0 sky130_fd_sc_hd__dfxtp_1
xreg_c1 clk cd1 vss vss vdd vdd q_c1 sky130_fd_sc_hd__dfxtp_1
xreg_c2 clk cd2 vss vss vdd vdd q_c2 sky130_fd_sc_hd__dfxtp_1
xreg_c3 clk cd3 vss vss vdd vdd q_c3 sky130_fd_sc_hd__dfxtp_1
xreg_c4 clk cd4 vss vss vdd vdd q_c4 sky130_fd_sc_hd__dfxtp_1
xreg_c5 clk cd5 vss vss vdd vdd q_c5 sky130_fd_sc_hd__dfxtp_1
xreg_f0 clk fd0 vss vss vdd vdd q_f0 sky130_fd_sc_hd__dfxtp_1
xreg_f1 clk fd1 vss vss vdd vdd q_f1 sky130_fd_sc_hd__dfxtp_1
xreg_f2 clk fd2 vss vss vdd vdd q_f2 sky130_fd_sc_hd__dfxtp_1
xreg_f3 clk fd3 vss vss vdd vdd q_f3 sky130_fd_sc_hd__dfxtp_1
xreg_f4 clk fd4 vss vss vdd vdd q_f4 sky130_fd_sc_hd__dfxtp_1
xreg_f5 clk fd5 vss vss vdd vdd q_f5 sky130_fd_sc_hd__dfxtp_1
xreg_f6 clk fd6 vss vss vdd vdd q_f6 sky130_fd_sc_hd__dfxtp_1
xreg_f7 clk fd7 vss vss vdd vdd q_f7 sky130_fd_sc_hd__dfxtp_1
xreg_p0 clk pd0 vss vss vdd vdd q_p0 sky130_fd_sc_hd__dfxtp_1
xreg_p1 clk pd1 vss vss vdd vdd q_p1 sky130_fd_sc_hd__dfxtp_1
xreg_p2 clk pd2 vss vss vdd vdd q_p2 sky130_fd_sc_hd__dfxtp_1
xreg_p3 clk pd3 vss vss vdd vdd q_p3 sky130_fd_sc_hd__dfxtp_1
xreg_p4 clk pd4 vss vss vdd vdd q_p4 sky130_fd_sc_hd__dfxtp_1
xreg_p5 clk pd5 vss vss vdd vdd q_p5 sky130_fd_sc_hd__dfxtp_1
xreg_p6 clk pd6 vss vss vdd vdd q_p6 sky130_fd_sc_hd__dfxtp_1
xreg_p7 clk pd7 vss vss vdd vdd q_p7 sky130_fd_sc_hd__dfxtp_1
xreg_rd clk rd vss vss vdd vdd q_rd sky130_fd_sc_hd__dfxtp_1

* line drivers
* a kit buf_2 drives each bank line and its wire, and the blocks bench measured the fine lines
* switching within 49.2 ps of each other at tt (57.1 ps at ss_hot), bit 7 last
xdrv_c0 q_c0 vss vss vdd vdd c0 sky130_fd_sc_hd__buf_2
xdrv_c1 q_c1 vss vss vdd vdd c1 sky130_fd_sc_hd__buf_2
xdrv_c2 q_c2 vss vss vdd vdd c2 sky130_fd_sc_hd__buf_2
xdrv_c3 q_c3 vss vss vdd vdd c3 sky130_fd_sc_hd__buf_2
xdrv_c4 q_c4 vss vss vdd vdd c4 sky130_fd_sc_hd__buf_2
xdrv_c5 q_c5 vss vss vdd vdd c5 sky130_fd_sc_hd__buf_2
xdrv_f0 q_f0 vss vss vdd vdd f0 sky130_fd_sc_hd__buf_2
xdrv_f1 q_f1 vss vss vdd vdd f1 sky130_fd_sc_hd__buf_2
xdrv_f2 q_f2 vss vss vdd vdd f2 sky130_fd_sc_hd__buf_2
xdrv_f3 q_f3 vss vss vdd vdd f3 sky130_fd_sc_hd__buf_2
xdrv_f4 q_f4 vss vss vdd vdd f4 sky130_fd_sc_hd__buf_2
xdrv_f5 q_f5 vss vss vdd vdd f5 sky130_fd_sc_hd__buf_2
xdrv_f6 q_f6 vss vss vdd vdd f6 sky130_fd_sc_hd__buf_2
xdrv_f7 q_f7 vss vss vdd vdd f7 sky130_fd_sc_hd__buf_2
xdrv_p0 q_p0 vss vss vdd vdd p0 sky130_fd_sc_hd__buf_2
xdrv_p1 q_p1 vss vss vdd vdd p1 sky130_fd_sc_hd__buf_2
xdrv_p2 q_p2 vss vss vdd vdd p2 sky130_fd_sc_hd__buf_2
xdrv_p3 q_p3 vss vss vdd vdd p3 sky130_fd_sc_hd__buf_2
xdrv_p4 q_p4 vss vss vdd vdd p4 sky130_fd_sc_hd__buf_2
xdrv_p5 q_p5 vss vss vdd vdd p5 sky130_fd_sc_hd__buf_2
xdrv_p6 q_p6 vss vss vdd vdd p6 sky130_fd_sc_hd__buf_2
xdrv_p7 q_p7 vss vss vdd vdd p7 sky130_fd_sc_hd__buf_2
xdrv_rd q_rd vss vss vdd vdd div_rst_n sky130_fd_sc_hd__buf_2

.ends code_reg
