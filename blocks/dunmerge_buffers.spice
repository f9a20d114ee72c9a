* Clock, sampler gate and output buffers
.subckt dunmerge_buffers clkin trkin dp0 dn0 dp1 dn1 dp2 dn2 di5 di4 di3 di2 di1 di0 dvi lclk
+ cmpclk trk trkb trks trkbs hold do5 do4 do3 do2 do1 do0 dvo vdd vss

* clock receiver
xreceive_n clock_bar clkin vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives lclk's stage and the retiming flop, 10 fF (delay table, 0.84 um)
xreceive_p clock_bar clkin vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xlocal_n lclk clock_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 90 ps into 10 fF and the NAND (delay table, 0.84 um)
xlocal_p lclk clock_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* comparator decisions
* Each NOR is high while its comparator has not decided. Minimum devices load the rails by
* under 3 fF each.
xwait0_na waiting0 dp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xwait0_nb waiting0 dn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xwait0_pa wait0_m dp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xwait0_pb waiting0 dn0 wait0_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xwait1_na waiting1 dp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xwait1_nb waiting1 dn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xwait1_pa wait1_m dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xwait1_pb waiting1 dn1 wait1_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xwait2_na waiting2 dp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xwait2_nb waiting2 dn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xwait2_pa wait2_m dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xwait2_pb waiting2 dn2 wait2_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* all three decided
xdone_na done waiting0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdone_nb done waiting1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdone_nc done waiting2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdone_pa done_m1 waiting0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ three in series, like a 0.42 um PMOS
xdone_pb done_m2 waiting1 done_m1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xdone_pc done waiting2 done_m2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1

* stop latch, set by done and cleared while the clock is low
* Once every comparator has decided, the comparators reset at once instead of at the clock's
* falling edge. A latched comparator holds its input pair's channel charge, and releasing it
* 2 ns after the decision moved the top plates after the DAC had settled. The latch keeps the
* comparators in reset until the clock falls, because their rails, and so done, drop again.
xlclkb_n lclk_bar lclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlclkb_p lclk_bar lclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xstop_na stop lclk_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xstop_nb stop stop_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xstop_pa stop_m lclk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xstop_pb stop stop_bar stop_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xstopb_na stop_bar done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xstopb_nb stop_bar stop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xstopb_pa stopb_m done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xstopb_pb stop_bar stop stopb_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* comparator clock, gated by hold and the stop latch
xgate_na cmpclk_bar lclk gate_s1 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 as=1.305 ad=1.305 ps=9.58 pd=9.58 $ series three at 4.5 um fall like a 1.5 um inverter, 90 ps into the 25 fF last stage
xgate_nb gate_s1 hold gate_s2 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 as=1.305 ad=1.305 ps=9.58 pd=9.58
xgate_nc gate_s2 stop_bar vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 as=1.305 ad=1.305 ps=9.58 pd=9.58
xgate_pa cmpclk_bar lclk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xgate_pb cmpclk_bar hold vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xgate_pc cmpclk_bar stop_bar vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xcmpclk_n cmpclk cmpclk_bar vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58 $ PMOS 14 um: 100 ps rise (10-90%) at ss_cold into 85 fF of three comparator clocks (tail w=8) and wire
xcmpclk_p cmpclk cmpclk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 as=4.06 ad=2.03 ps=29.16 pd=14.58

* track window retimed on the clock's falling edge
* The logic's trk opens a period early and moves 0.3 ns to 1.7 ns after a falling edge, so this
* flop takes it one falling edge later and the samplers close and open on the clock itself. The
* master is transparent while the clock is high and the slave while it is low.
xretime_clock_n retime_clock clock_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ second phase, four gates of the flop
xretime_clock_p retime_clock clock_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* master
xwindow_n window_bar trkin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ input stage, keeps the flop's clock kick off the logic's pin
xwindow_p window_bar trkin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmaster_pass_n window_bar retime_clock master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ smallest, a few fF on each node
xmaster_pass_p window_bar clock_bar master vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmaster_out_n master_bar master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmaster_out_p master_bar master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmaster_keep_n master_keep master_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmaster_keep_p master_keep master_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmaster_hold_n master_keep clock_bar master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmaster_hold_p master_keep retime_clock master vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* slave and the shared first stage of the gate drivers
* The slave passes the opening edge through its NMOS, which the first clock phase turns on.
xslave_pass_n master_bar clock_bar slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xslave_pass_p master_bar retime_clock slave vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtrack_n track_bar slave vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 25 fF of driver gates
xtrack_p track_bar slave vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xslave_keep_n slave_keep track_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xslave_keep_p slave_keep track_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xslave_hold_n slave_keep retime_clock slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xslave_hold_p slave_keep clock_bar slave vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* sampler gate drivers
xtrk_n trk track_bar vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.74 ad=0.87 ps=13.16 pd=6.58 $ NMOS 6 um: trk falls in 80 ps (10-90%, tt) on four sampler NMOS gates and wire
xtrk_p trk track_bar vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 as=1.74 ad=0.87 ps=13.16 pd=6.58
xtrkb_pre_n trkb_pre track_bar vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ taper 1:4 towards the trkb stage
xtrkb_pre_p trkb_pre track_bar vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xtrkb_n trkb trkb_pre vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58 $ PMOS 12 um: trkb rises in 110 ps (10-90%, tt) on four sampler PMOS gates and wire
xtrkb_p trkb trkb_pre vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58

* hold detector
* Each sense inverter is skewed towards its rail, so hold waits until the far end of trk is
* below about 0.7 V and the far end of trkb above about 1.0 V. The gates after them must cover
* the rest of the way to the 0.2 V marks, and buffers_timing checks that as hold_margin_ps.
xsense_trk_n trk_off trks vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ strong pull-down against the l=0.5 pull-up, trip point near 0.7 V
xsense_trk_p trk_off trks vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak pull-up
xsense_trkb_n trkb_on trkbs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak pull-down
xsense_trkb_p trkb_on trkbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ low Vt lifts the trip point from 0.85 V to 1.0 V at ss_cold
xtrkb_off_n trkb_off trkb_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtrkb_off_p trkb_off trkb_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xhold_gate_na hold_bar trk_off hold_gate_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xhold_gate_nb hold_gate_stack trkb_off vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xhold_gate_pa hold_bar trk_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xhold_gate_pb hold_bar trkb_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* hold driver, tapered by three
* hold gates the four pre-shift drivers of both DACs, about 150 um of gate with the 3 um
* unit, and the comparator clock. A single 1 um stage left hold at 1.1 V when the first
* comparison came at ss_hot.
xhold_mid_n hold_mid hold_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhold_mid_p hold_mid hold_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xhold_pre_n hold_pre hold_mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 as=0.87 ad=0.435 ps=7.16 pd=3.58
xhold_pre_p hold_pre hold_mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 as=1.74 ad=0.87 ps=13.16 pd=6.58
xhold_n hold hold_pre vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ about 100 ps into 220 fF of gates and wire (delay table, 8 um row)
xhold_p hold hold_pre vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58

* output pin buffers
xout5_pre_n out5_mid di5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xout5_pre_p out5_mid di5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xout5_n do5 out5_mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ 120 ps into the 50 fF pin load (delay table)
xout5_p do5 out5_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xout4_pre_n out4_mid di4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xout4_pre_p out4_mid di4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xout4_n do4 out4_mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xout4_p do4 out4_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xout3_pre_n out3_mid di3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xout3_pre_p out3_mid di3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xout3_n do3 out3_mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xout3_p do3 out3_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xout2_pre_n out2_mid di2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xout2_pre_p out2_mid di2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xout2_n do2 out2_mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xout2_p do2 out2_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xout1_pre_n out1_mid di1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xout1_pre_p out1_mid di1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xout1_n do1 out1_mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xout1_p do1 out1_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xout0_pre_n out0_mid di0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xout0_pre_p out0_mid di0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xout0_n do0 out0_mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xout0_p do0 out0_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xoutv_pre_n outv_mid dvi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xoutv_pre_p outv_mid dvi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xoutv_n dvo outv_mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xoutv_p dvo outv_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3

* wire loads
cwclock_bar clock_bar vss 2f
cwretime_clock retime_clock vss 2f
cwlclk lclk vss 5f
cwcmpclk cmpclk vss 20f
cwtrk trk vss 20f
cwtrkb trkb vss 20f
cwhold hold vss 20f
.ends dunmerge_buffers
