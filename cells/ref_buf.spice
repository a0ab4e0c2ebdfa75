.subckt ref_buf in out vdd vss

* input stage
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the pad
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mid threshold near vdd/2

* taper
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ 4.7 times the input stage, which stays small for the pad
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 4.7 times the input stage, which stays small for the pad
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 3.4 times stage two, drives the driver at 3.2
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 $ 3.4 times stage two, drives the driver at 3.2

* output driver
xn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=19.0 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ 150 fF clock net in under 50 ps
xp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=54.0 l=0.15 ad=15.66 as=15.66 pd=108.58 ps=108.58 $ rise matched to fall

.ends
