* DAC step settling, 011 case and its mirror

* loads that are not drawn cells under the DAC layout configuration
.include $ROOT/blocks/dunmerge_comparator.spice
.include $ROOT/blocks/dunmerge_comparator_mid.spice
.include $ROOT/blocks/dunmerge_decap.spice

* logic output stage between source and DAC pin
* It copies the kit's a21o_2 cell on its B1 input with A1 and A2 low, and so keeps the
* source's polarity. The line's edge comes from the cell's own output stage.
.subckt line_driver source_in out vdd vss
rsource source_in in 50
xb1_n inner in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xa1_n inner vss a_stack vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xa2_n a_stack vss vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xb1_p inner in b_stack vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xa1_p b_stack vss vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xa2_p b_stack vss vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn out inner vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 as=0.377 ad=0.1885 ps=3.76 pd=1.88
xp out inner vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2 as=0.58 ad=0.29 ps=5.16 pd=2.58
cwire out vss 5f
.ends line_driver

* sampler stand-in
* It only precharges the top plates to vcm and adds an off switch to their load.
.subckt sampler_switch in top trk trkb vdd vss
xn top trk in vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58
xp top trkb in vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58
.ends sampler_switch

* supplies, the DAC's own vdd kept apart to read driver charge
vsupply vdd 0 {vdd}
vdac_supply vdd_dac 0 {vdd}
vref_source vref_in 0 {vref}
rref vref_in vref 50
vcm_source vcm_in 0 {vcm}
rcm vcm_in vcm 50
xdecap vref vcm 0 dunmerge_decap

* sampled input and the other DAC's plates, both at vcm
vinput input_in 0 {vcm}
rinput input_in input 50
vother other_in 0 {vcm}
rother other_in other 50

* sampler gates, open at 0.3 ns and again at 11.3 ns
vtrk trk_in 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0 9.5n 0 9.6n {vdd} 11.3n {vdd} 11.4n 0)
rtrk trk_in trk 50
vtrkb trkb_in 0 pwl(0 0 0.3n 0 0.4n {vdd} 9.5n {vdd} 9.6n 0 11.3n 0 11.4n {vdd})
rtrkb trkb_in trkb 50
xsample_p input topp trk trkb vdd 0 sampler_switch
xsample_n input topn trk trkb vdd 0 sampler_switch

* driver inputs, the lines as the logic drives them
* First pass (DAC2 of the 011 case): pre-shift down at 0.5 ns, Ma down to up
* with X up at 3 ns, Q1 up at 7 ns. Second pass (its mirror in DAC1):
* reset at 9.5 ns, pre-shift up at 11.5 ns, Ma up to down with X down at 14 ns.
* Last, up4 rises at 17.5 ns while dn4 is still high, which must leave X where it is.
* The LSB is read 2.2 ns after Q1's line, because the 1-unit driver takes about
* 1.3 ns at ss_hot to bring its plates within a percent.
vhold hold_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 9.5n {vdd} 9.6n 0 11.5n 0 11.6n {vdd})
vup7 up7_src 0 pwl(0 0 3n 0 3.1n {vdd} 9.5n {vdd} 9.6n {vdd} 14n {vdd} 14.1n 0)
vdn7 dn7_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 9.5n 0 9.6n 0 14n 0 14.1n {vdd})
vup6 up6_src 0 pwl(0 0 9.5n 0 9.6n {vdd})
vdn6 dn6_src 0 pwl(0 {vdd} 9.5n {vdd} 9.6n 0)
vup4 up4_src 0 pwl(0 0 3n 0 3.1n {vdd} 9.5n {vdd} 9.6n 0 17.5n 0 17.6n {vdd})
vdn4 dn4_src 0 pwl(0 0 14n 0 14.1n {vdd})
vup2 up2_src 0 pwl(0 0 7n 0 7.1n {vdd} 9.5n {vdd} 9.6n 0)
vlow low_src 0 0

* line drivers, one shared by the lines held low
xhold hold_src hold vdd 0 line_driver
xup7 up7_src up7 vdd 0 line_driver
xdn7 dn7_src dn7 vdd 0 line_driver
xup6 up6_src up6 vdd 0 line_driver
xdn6 dn6_src dn6 vdd 0 line_driver
xup4 up4_src up4 vdd 0 line_driver
xdn4 dn4_src dn4 vdd 0 line_driver
xup2 up2_src up2 vdd 0 line_driver
xlow low_src low vdd 0 line_driver

* DAC under test
xdac topp topn up7 up6 low up4 low up2 low low dn7 dn6 low dn4 low low low low hold vref vcm vdd_dac 0
+ dunmerge_cdac

* comparator gates on the top plates, clocks held low
xouter topp topn 0 outer_p outer_n vdd 0 dunmerge_comparator
xmiddle other topn topp other 0 middle_p middle_n vdd 0 dunmerge_comparator_mid
cload_outer_p outer_p 0 10f
cload_outer_n outer_n 0 10f
cload_middle_p middle_p 0 10f
cload_middle_n middle_n 0 10f

.control
set num_threads=1
save topp topn up7 dn7 up2 vref vdd i(vref_source) i(vdac_supply)
tran 5p 18.5n

meas tran supply find v(vdd) at=0.2n
let half = supply/2
let diff = v(topp) - v(topn)

* LSB from the Q1 step
meas tran q1_before find diff at=6.95n
meas tran q1_after find diff at=9.4n
let lsb = q1_after - q1_before
let lsb_mv = lsb*1e3
let quarter = lsb/4
echo "lsb_mv = $&lsb_mv"

* DAC2 of the 011 case, timed from up7 rising
* The line that falls with it crosses about 40 ps later at ss_hot, because the cell's
* output stage is slower to fall, so the figure also holds from the later line.
let start = -1
meas tran start when v(up7)=$&half rise=1 from=2.5n to=4n
let final_at = start + 3n
meas tran final find diff at=$&final_at
let error = abs(diff - final)
let last_out = -1
meas tran last_out when error=$&quarter cross=last from=$&start to=$&final_at
if start > 0 & last_out > start
  let settle_dac2_ns = (last_out - start)*1e9
  echo "settle_dac2_ns = $&settle_dac2_ns"
end

* pre-shift size, zero if hold failed to hold the drivers back
meas tran idle find diff at=0.45n
meas tran before find diff at=2.95n
let preshift_lsb = (before - idle)/lsb
echo "preshift_lsb = $&preshift_lsb"

* step size and Vref charge
let step_lsb = (final - before)/lsb
echo "step_dac2_lsb = $&step_lsb"
meas tran charge_ref integ i(vref_source) from=2.95n to=6.95n
let vref_charge_pc = -charge_ref*1e12
echo "vref_charge_pc = $&vref_charge_pc"
meas tran ref_idle find v(vref) at=0.45n
meas tran ref_next find v(vref) at=$&final_at
let vref_droop_mv = (ref_idle - ref_next)*1e3
echo "vref_droop_mv = $&vref_droop_mv"

* pre-shift draw and the Vref left at the first comparison
meas tran preshift_ref integ i(vref_source) from=0.45n to=2.95n
let preshift_charge_pc = -preshift_ref*1e12
echo "preshift_charge_pc = $&preshift_charge_pc"
meas tran ref_compare find v(vref) at=2.95n
let preshift_droop_mv = (ref_idle - ref_compare)*1e3
echo "preshift_droop_mv = $&preshift_droop_mv"

* mirror in DAC1, timed from dn7 rising
let mirror_start = -1
meas tran mirror_start when v(dn7)=$&half rise=1 from=13.5n to=15n
let mirror_final_at = mirror_start + 3n
meas tran mirror_final find diff at=$&mirror_final_at
let mirror_error = abs(diff - mirror_final)
let mirror_out = -1
meas tran mirror_out when mirror_error=$&quarter cross=last from=$&mirror_start to=$&mirror_final_at
if mirror_start > 0 & mirror_out > mirror_start
  let settle_dac1_ns = (mirror_out - mirror_start)*1e9
  echo "settle_dac1_ns = $&settle_dac1_ns"
end
meas tran mirror_before find diff at=13.95n
let mirror_lsb = (mirror_final - mirror_before)/lsb
echo "step_dac1_lsb = $&mirror_lsb"

* worse of the two
if start > 0 & last_out > start & mirror_start > 0 & mirror_out > mirror_start
  let settle_ns = settle_dac2_ns
  if settle_dac1_ns > settle_ns
    let settle_ns = settle_dac1_ns
  end
  echo "settle_ns = $&settle_ns"
end

* both lines high opens the X switches, so the plates hold
meas tran held_before find diff at=17.45n
meas tran held_after find diff at=18.45n
let both_high_mv = (held_after - held_before)*1e3
echo "both_high_mv = $&both_high_mv"

* driver charge over the first pass, as power for two DACs at 40 MS/s
meas tran charge_dac integ i(vdac_supply) from=0.3n to=9.45n
let driver_power_uw = -charge_dac*supply*40e6*2*1e6
echo "driver_power_uw = $&driver_power_uw"
rusage time
quit
.endc
.end
