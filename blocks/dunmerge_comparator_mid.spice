* StrongARM comparator, two input pairs
.subckt dunmerge_comparator_mid inap inan inbp inbn clk dp dn vdd vss

* tail and input pairs
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 as=1.74 ad=1.16 ps=13.74 pd=9.16 $ 100 ohm (switch table), tail under 20 mV at the pairs' peak current
xinap pp inap tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58 $ pair A decides alone in cycle 1 (B at 0.46 V carries under 0.1 uA/um at ss_cold, lvt table), 12 um2 for 4.5 mV offset sigma
xinan pn inan tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58
xinbp pp inbp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58
xinbn pn inbn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58

* kickback neutralisation
* Each top plate carries one gate of this comparator, on pp or on pn alone. When the other pair
* has a large input, pp and pn fall at different rates and the plate pair of an outer comparator
* is kicked apart by about 9 mV. A device of 0.3 of the width with drain and source on the
* opposite node evens each plate's coupling to pp and pn, which leaves about 1 mV.
xkap pn inap pn vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 as=1.044 ad=1.044 ps=7.78 pd=7.78
xkan pp inan pp vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 as=1.044 ad=1.044 ps=7.78 pd=7.78
xkbp pn inbp pn vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 as=1.044 ad=1.044 ps=7.78 pd=7.78
xkbn pp inbn pp vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 as=1.044 ad=1.044 ps=7.78 pd=7.78

* cross-coupled latch
* Pair A sits near 1.04 V in cycle 1, in strong inversion with little integration gain, so
* the latch's own mismatch reached the input almost whole. Eight times the first latch area
* took the offset sigma from 5.09 mV to 2.95 mV at typical and leaves the plate load alone.
xlnp xp xn pp vss sky130_fd_pr__nfet_01v8 w=6 l=0.4 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 2.4 um2 for the latch offset, 1.12 ns worst at ss_cold (comparator_delay)
xlnn xn xp pn vss sky130_fd_pr__nfet_01v8 w=6 l=0.4 as=1.74 ad=1.74 ps=12.58 pd=12.58
xlpp xp xn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.4 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ matched to the NMOS area, pulls the winning node up past the output threshold
xlpn xn xp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.4 as=1.74 ad=1.74 ps=12.58 pd=12.58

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
.ends dunmerge_comparator_mid
