* Clock, sampler gate and output buffers
.subckt dunmerge_buffers clkin trkin di5 di4 di3 di2 di1 di0 dvi lclk cmpclk trk trkb trks trkbs hold
+ do5 do4 do3 do2 do1 do0 dvo vdd vss

* clock receiver
xreceive_n clock_bar clkin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ smallest, the 50 ohm source drives it
xreceive_p clock_bar clkin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xlocal_n lclk clock_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 90 ps into 10 fF and the NAND (delay table, 0.84 um)
xlocal_p lclk clock_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* comparator clock, gated by hold
xgate_na cmpclk_bar lclk gate_stack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ series pair at 3 um falls like a 1.5 um inverter, 90 ps into the 25 fF last stage
xgate_nb gate_stack hold vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xgate_pa cmpclk_bar lclk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xgate_pb cmpclk_bar hold vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xcmpclk_n cmpclk cmpclk_bar vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58 $ PMOS 14 um: 100 ps rise (10-90%) at ss_cold into 85 fF of three comparator clocks (tail w=8) and wire
xcmpclk_p cmpclk cmpclk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 as=4.06 ad=2.03 ps=29.16 pd=14.58

* sampler gate drivers
xtrack_n track_bar trkin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ shared first stage, 25 fF of gates
xtrack_p track_bar trkin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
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
xhold_n hold hold_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 120 ps into four gate loads and 20 fF of wire (delay table, 0.84 um)
xhold_p hold hold_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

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
cwlclk lclk vss 5f
cwcmpclk cmpclk vss 20f
cwtrk trk vss 20f
cwtrkb trkb vss 20f
cwhold hold vss 20f
.ends dunmerge_buffers
