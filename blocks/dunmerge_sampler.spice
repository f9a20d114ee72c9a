* Top-plate sampler
.subckt dunmerge_sampler in top trk trkb vdd vss

* transmission gate, top plate on the shared diffusion
xn top trk in vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 as=1.45 ad=0.725 ps=11.16 pd=5.58 $ 160 ohm at 0.16 V (switch table: 785 ohm um at 0 V), short because hold leakage stays near 15 nA at ff_hot
xp top trkb in vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58 $ low Vt: the standard PMOS leaves an 11 kohm peak near 0.95 V at ss_cold, this keeps it at 1.2 kohm (tau 0.5 ns on 390 fF)

* wire loads
cwtop top vss 1f
cwin in vss 1f
.ends dunmerge_sampler
