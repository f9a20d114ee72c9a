* StrongARM comparator
.subckt dunmerge_comparator inp inn clk dp dn vdd vss

* tail and input pair
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 as=1.74 ad=1.16 ps=13.74 pd=9.16 $ 100 ohm (switch table), tail under 20 mV at the pair's peak current
xinp pp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ lvt: 8 uA/um at 0.75 V, ss_cold (gm/ID table, standard L=0.5 gives 3), 8 um2 for 3.4 mV offset sigma
xinn pn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58

* cross-coupled latch
xlnp xp xn pp vss sky130_fd_pr__nfet_01v8 w=3 l=0.2 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ twice the minimum area for the latch offset (3.34 to 3.1 mV sigma), 1.11 ns at ss_cold (comparator_delay)
xlnn xn xp pn vss sky130_fd_pr__nfet_01v8 w=3 l=0.2 as=0.87 ad=0.87 ps=6.58 pd=6.58
xlpp xp xn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ matched to the NMOS, pulls the winning node up past the output threshold
xlpn xn xp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 as=0.87 ad=0.87 ps=6.58 pd=6.58

* reset switches
* The tail is precharged too, so the input pair is cut off in reset and gives its channel
* charge back to the plates at once rather than through a slow subthreshold tail.
xrtail tail clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2.4 kohm (switch table), tail to vdd in about 150 ps
xrxp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 4.7 kohm at 1.5 V (switch table), tau 50 ps on 10 fF, short against any reset
xrxn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrpp pp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrpn pn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* output stages
* The first inverter is the one that the latch was sized with, so its nodes keep their load,
* offset and kickback. Two more stages drive the rail, skewed for the deciding edge: the
* middle one falls and the last one rises.
xonp xp_bar xp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ latch's own load, unchanged
xopp xp_bar xp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmnp dp_bar xp_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ NMOS 2 um pulls down the last stage's 10 um of gate, PMOS 1 um only resets it
xmpp dp_bar xp_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdnp dp dp_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ reset only, the rail has until the next evaluation to fall
xdpp dp dp_bar vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ PMOS 8 um: the rail rises in 106 ps (10-90%, ss_cold) into 50 fF of logic pins and wire and the buffers' NOR
xonn xn_bar xn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xopn xn_bar xn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmnn dn_bar xn_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmpn dn_bar xn_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdnn dn dn_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdpn dn dn_bar vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58

* wire loads
cwxp xp vss 2f
cwxp_bar xp_bar vss 1f
cwdp_bar dp_bar vss 1f
cwxn xn vss 2f
cwxn_bar xn_bar vss 1f
cwdn_bar dn_bar vss 1f
cwpp pp vss 1f
cwpn pn vss 1f
cwtail tail vss 1f
cwclk clk vss 3f
.ends dunmerge_comparator
