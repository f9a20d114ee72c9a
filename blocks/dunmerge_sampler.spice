* Top-plate sampler
.subckt dunmerge_sampler in top trk trkb vdd vss

* transmission gate, top plate on the shared diffusion
* Both devices are 1.5 times their first widths, because the 3 um unit doubled the plate.
* At the first widths the on-resistance peak near 0.85 V gave a third harmonic of -37 dBc
* and 33.3 dB SNDR at ss_cold; at 1.5 times it gave 36.4 dB (adc, ss_cold).
xn top trk in vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58 $ 63 ohm at 0.16 V, l=0.25 cuts hold leakage at -0.21 V (ff_hot) from 110 nA at l=0.15 to 26 nA at 14 um
xp top trkb in vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.45 nf=2 as=10.44 ad=5.22 ps=73.16 pd=36.58 $ low Vt: 0.93 kohm peak near 0.85 V at ss_cold (tau 0.75 ns on 800 fF) where a standard PMOS leaves 5 kohm; l=0.45 holds leakage to 30 nA at 24 um with the plate 40 mV above vdd

* wire loads
cwtop top vss 1f
cwin in vss 1f
.ends dunmerge_sampler
