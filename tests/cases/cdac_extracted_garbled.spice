* dunmerge_cdac with an unreadable capacitor value, written by hand for the extraction tests
.subckt dunmerge_cdac topp topn vss
X0 topp bot_p_ma sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X1 topn bot_n_ma sky130_fd_pr__cap_mim_m3_1 l=3 w=3
Cw0 topp vss 1.5e-15
Cw1 topn vss 1.5e-1#5
.ends dunmerge_cdac
