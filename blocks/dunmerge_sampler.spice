* Top-plate sampler
.subckt dunmerge_sampler in top trk trkb vdd vss

* transmission gate, top plate on the shared diffusion
xn top trk in vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58 $ 80 ohm at 0.16 V (switch table, 785 ohm um), 0.6 kohm at 0.85 V at ss_cold, hold leakage 30 nA at -0.21 V, ff_hot
xp top trkb in vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.45 nf=2 as=6.96 ad=3.48 ps=49.16 pd=24.58 $ low Vt closes the 11 kohm hole of the standard PMOS near 0.95 V at ss_cold, long for 40 nA leakage with the plate 40 mV above vdd at ss_hot

* wire loads
cwtop top vss 1f
cwin in vss 1f
.ends dunmerge_sampler
