* dunmerge converter
* The deck that includes this netlist defines the d_cosim model dunmerge_logic_model,
* because only a deck can name the library's path under $ROOT.
.subckt dunmerge vinp vinn clk rst_n vref vcm dout5 dout4 dout3 dout2 dout1 dout0 dvalid
+ vdd vss

* clock, self-timed comparator reset, sampler gates, hold and output pins
* The schematic has no wire resistance, so the far ends trks and trkbs are the gate nets.
xbuffers clk trk_in dp0 dn0 dp1 dn1 dp2 dn2 di5 di4 di3 di2 di1 di0 dvi lclk cmpclk
+ trk trkb trk trkb hold
+ dout5 dout4 dout3 dout2 dout1 dout0 dvalid vdd vss dunmerge_buffers

* samplers, one a top plate
xsample1p vinp top1p trk trkb vdd vss dunmerge_sampler
xsample1n vinn top1n trk trkb vdd vss dunmerge_sampler
xsample2p vinp top2p trk trkb vdd vss dunmerge_sampler
xsample2n vinn top2n trk trkb vdd vss dunmerge_sampler

* DAC1 pre-shifted up, DAC2 pre-shifted down
xdac1 top1p top1n up1_7 up1_6 up1_5 up1_4 up1_3 up1_2 up1_1 up1_0
+ dn1_7 dn1_6 dn1_5 dn1_4 dn1_3 dn1_2 dn1_1 dn1_0 hold vref vcm vdd vss dunmerge_cdac
xdac2 top2p top2n up2_7 up2_6 up2_5 up2_4 up2_3 up2_2 up2_1 up2_0
+ dn2_7 dn2_6 dn2_5 dn2_4 dn2_3 dn2_2 dn2_1 dn2_0 hold vref vcm vdd vss dunmerge_cdac

* comparators: low threshold on DAC1, high on DAC2, middle across both
* Every top plate carries one outer and one middle input gate.
xlow top1p top1n cmpclk dp0 dn0 vdd vss dunmerge_comparator
xmiddle top1p top2n top2p top1n cmpclk dp1 dn1 vdd vss dunmerge_comparator_mid
xhigh top2p top2n cmpclk dp2 dn2 vdd vss dunmerge_comparator

* reference decoupling
xdecap vref vcm vss dunmerge_decap

* logic: input bridges, sequencer and encoder, output bridges
* Input bridges switch at mid-supply. The output bridges' edges and the
* co-simulation delay (benches/logic_delay.inc) carry the timed rail-to-line path.
* cmpclk and the rails open and close each cycle's window, so it does not wait for the clock tree.
abridge_in [lclk rst_n cmpclk dp2 dp1 dp0 dn2 dn1 dn0]
+ [clk_d rst_d cmpclk_d dp2_d dp1_d dp0_d dn2_d dn1_d dn0_d] dunmerge_bridge_in
alogic [clk_d rst_d cmpclk_d dp2_d dp1_d dp0_d dn2_d dn1_d dn0_d]
+ [trk_d up1_7d up1_6d up1_5d up1_4d up1_3d up1_2d up1_1d up1_0d
+ dn1_7d dn1_6d dn1_5d dn1_4d dn1_3d dn1_2d dn1_1d dn1_0d
+ up2_7d up2_6d up2_5d up2_4d up2_3d up2_2d up2_1d up2_0d
+ dn2_7d dn2_6d dn2_5d dn2_4d dn2_3d dn2_2d dn2_1d dn2_0d
+ do5_d do4_d do3_d do2_d do1_d do0_d dv_d] dunmerge_logic_model
abridge_out [trk_d up1_5d up1_4d up1_3d up1_2d up1_1d up1_0d
+ dn1_7d dn1_6d dn1_5d dn1_4d dn1_3d dn1_2d dn1_1d dn1_0d
+ up2_7d up2_6d up2_5d up2_4d up2_3d up2_2d up2_1d up2_0d
+ dn2_5d dn2_4d dn2_3d dn2_2d dn2_1d dn2_0d
+ do5_d do4_d do3_d do2_d do1_d do0_d dv_d]
+ [trk_in up1_5 up1_4 up1_3 up1_2 up1_1 up1_0
+ dn1_7 dn1_6 dn1_5 dn1_4 dn1_3 dn1_2 dn1_1 dn1_0
+ up2_7 up2_6 up2_5 up2_4 up2_3 up2_2 up2_1 up2_0
+ dn2_5 dn2_4 dn2_3 dn2_2 dn2_1 dn2_0
+ di5 di4 di3 di2 di1 di0 dvi] dunmerge_bridge_out
abridge_preshift [up1_7d up1_6d dn2_7d dn2_6d] [up1_7 up1_6 dn2_7 dn2_6] dunmerge_bridge_preshift
.model dunmerge_bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
* Output edges are the routed transitions at ss_100C_1v60 into each line's input stage and
* wire. A pre-shift line falls on a decision and rises slowly, but only at the frame's clear.
.model dunmerge_bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=140p t_fall=130p)
.model dunmerge_bridge_preshift dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=450p t_fall=190p)

* wire loads
* Routing between blocks, with the logic's input pins where a net enters the logic. Each
* rail carries its routed load in the logic (pins and wire, stock flow) and 10 fF to reach
* it. Driver lines have 5 fF up to each line's input stage in the DAC, sampler gate wires
* 40 fF, the comparator clock 30 fF (wire and 7.5 fF routed in the logic), hold 40 fF
* across both 3 um DACs.
cwire_dp0 dp0 vss 42f
cwire_dn0 dn0 vss 59f
cwire_dp1 dp1 vss 66f
cwire_dn1 dn1 vss 55f
cwire_dp2 dp2 vss 68f
cwire_dn2 dn2 vss 31f
cwire_trk trk vss 40f
cwire_trkb trkb vss 40f
cwire_cmpclk cmpclk vss 30f
cwire_hold hold vss 40f
cwire_lclk lclk vss 5f
cwire_up1_7 up1_7 vss 5f
cwire_up1_6 up1_6 vss 5f
cwire_up1_5 up1_5 vss 5f
cwire_up1_4 up1_4 vss 5f
cwire_up1_3 up1_3 vss 5f
cwire_up1_2 up1_2 vss 5f
cwire_up1_1 up1_1 vss 5f
cwire_up1_0 up1_0 vss 5f
cwire_dn1_7 dn1_7 vss 5f
cwire_dn1_6 dn1_6 vss 5f
cwire_dn1_5 dn1_5 vss 5f
cwire_dn1_4 dn1_4 vss 5f
cwire_dn1_3 dn1_3 vss 5f
cwire_dn1_2 dn1_2 vss 5f
cwire_dn1_1 dn1_1 vss 5f
cwire_dn1_0 dn1_0 vss 5f
cwire_up2_7 up2_7 vss 5f
cwire_up2_6 up2_6 vss 5f
cwire_up2_5 up2_5 vss 5f
cwire_up2_4 up2_4 vss 5f
cwire_up2_3 up2_3 vss 5f
cwire_up2_2 up2_2 vss 5f
cwire_up2_1 up2_1 vss 5f
cwire_up2_0 up2_0 vss 5f
cwire_dn2_7 dn2_7 vss 5f
cwire_dn2_6 dn2_6 vss 5f
cwire_dn2_5 dn2_5 vss 5f
cwire_dn2_4 dn2_4 vss 5f
cwire_dn2_3 dn2_3 vss 5f
cwire_dn2_2 dn2_2 vss 5f
cwire_dn2_1 dn2_1 vss 5f
cwire_dn2_0 dn2_0 vss 5f
.ends dunmerge
