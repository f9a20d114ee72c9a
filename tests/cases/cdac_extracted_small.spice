* dunmerge_cdac, a small extracted netlist for the extraction tests
* Written by hand: two p units, one n unit of 3 um and one of 2 um, and a few wires.
.subckt dunmerge_cdac topp topn up7 dn7 hold vref vcm vdd vss
X0 topp bot_p_ma sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X1 topp bot_p_ma sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X2 topn bot_n_ma sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X3 topn bot_n_ma sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X4 vss vss sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X5 bot_p_ma up7 vref vdd sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.4 as=0.35 ps=2.7 w=2.4 l=0.15
Cw0 topp vss 1.5e-15
Cw1 topp topn 0.5f
Cw2 topn vss 3e-15
Cw3 bot_p_ma vss 10e-15
Cw4 bot_p_ma bot_n_ma 2e-15
Cw5 bot_n_ma vss 4e-15
Cw6 bot_p_ma topp 1e-15
.ends dunmerge_cdac
