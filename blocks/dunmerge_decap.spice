* Reference decoupling
.subckt dunmerge_decap vref vcm vss

* vref, 4 x 5.0 pF
* The pre-shift of both DACs draws about 0.23 pC. 20 pF holds the dip to 12 mV,
* and the 50 ohm source brings it back to about 2 mV, under LSB/8, by the first
* comparison 2.5 ns later (tau 1 ns, cdac_step bench).
* Gate on vref in strong inversion, 7.9 fF/um2 at 1.5 V (AC sweep, every corner).
* Channel length 4 um keeps the distributed channel resistance near 50 ps.
xref1 vss vref vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=16 as=26.1 ad=23.2 ps=185.2 pd=164.6
xref2 vss vref vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=16 as=26.1 ad=23.2 ps=185.2 pd=164.6
xref3 vss vref vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=16 as=26.1 ad=23.2 ps=185.2 pd=164.6
xref4 vss vref vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=16 as=26.1 ad=23.2 ps=185.2 pd=164.6

* vcm, 2 x 5.2 pF
* Gate on vcm still inverts at 0.75 V, 7.2 fF/um2 even at ss_cold.
xcm1 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=180 l=4 nf=18 as=29 ad=26.1 ps=205.8 pd=185.2
xcm2 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=180 l=4 nf=18 as=29 ad=26.1 ps=205.8 pd=185.2

* wire loads
cwref vref vss 5f
cwcm vcm vss 5f
.ends dunmerge_decap
