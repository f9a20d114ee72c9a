* Top-plate sampler
.subckt dunmerge_sampler in top trk trkb vdd vss

* transmission gate, top plate on the shared diffusion
xn top trk in vss sky130_fd_pr__nfet_01v8 w=14 l=0.25 nf=2 as=4.06 ad=2.03 ps=29.16 pd=14.58 $ 90 ohm at 0.16 V, l=0.25 cuts hold leakage at -0.21 V (ff_hot) from 110 nA at l=0.15 to 26 nA
xp top trkb in vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.45 nf=2 as=6.96 ad=3.48 ps=49.16 pd=24.58 $ low Vt: 1.4 kohm peak near 0.85 V at ss_cold (tau 0.6 ns on 390 fF) where a standard PMOS leaves 8 kohm; l=0.45 holds leakage to 30 nA with the plate 40 mV above vdd

* wire loads
cwtop top vss 1f
cwin in vss 1f
.ends dunmerge_sampler
