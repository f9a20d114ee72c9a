* Two inputs through d_cosim, the second {separation_ps} ps after the first
* Sharp edges make SPICE step at each corner, and the input bridges' delay of {bridge_ps} ps
* puts both input events in one SPICE timestep when the edges are closer than that.
va a0 0 pwl(0 0 10n 0 10.001n 1.8)
vb a1 0 pwl(0 0 {second_start} 0 {second_end} 1.8)
r0 a0 0 1k
r1 a1 0 1k
abin [a1 a0] [a1d a0d] bridge_in
.model bridge_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay={bridge_ps}p fall_delay={bridge_ps}p)
apair [a1d a0d] [y1d y0d] pair
.model pair d_cosim(simulation="{library}" delay=320p)
about [y1d y0d] [y1 y0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1.8 t_rise=100p t_fall=100p)
cy1 y1 0 1f
cy0 y0 0 1f
.control
tran {step} 20n
meas tran rise0 when v(y0)=0.9 rise=1
meas tran rise1 when v(y1)=0.9 rise=1
quit
.endc
.end
