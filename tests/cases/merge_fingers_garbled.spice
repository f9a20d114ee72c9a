* dunmerge_cdac, extracted by Magic
.subckt cell out in bot top vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.25 ps=2 w=2 l=0.15
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.5 as=0.25 ps=2 w=2 l=0.15
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.25 ps=2 w=2 l=0.3
X3 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.25 ps=2 w=1 l=0.15
X4 out bot vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as 0.25 ps=2 w=2 l=0.15
X5 out in vss vdd sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.25 ps=2 w=2 l=0.15
X6 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=4 as=0.25 ps=2 w=2 l=0.15
X7 top bot sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X8 top bot sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X9 vss vss sky130_fd_pr__cap_mim_m3_1 l=3 w=3
C0 out vss 1.5e-15
C1 top bot 2.25e-16
.ends cell
