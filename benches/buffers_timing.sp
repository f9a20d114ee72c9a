* Buffer timing with sampler and comparator loads
.param period=5n edge=100p frame=25n slow=1.7n fast=0.3n

* eight DAC units
.subckt units8 top bottom
xu1 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xu2 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xu3 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xu4 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xu5 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xu6 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xu7 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xu8 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends units8

* pre-shift gate on hold: NAND with its up line high
.subckt shift_gate hold shift_bar vdd vss
xna shift_bar hold stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnb stack vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpa shift_bar hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb shift_bar vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends shift_gate

* buffers with the samplers, one pre-shift group and the comparators that they serve
* The buffers read the decisions on dp0 to dn2, which a deck ties to the comparator rails
* or holds low to leave a comparator undecided.
.subckt front_end clkin trkin dp0 dn0 dp1 dn1 dp2 dn2 low_dp low_dn middle_dp middle_dn
+ high_dp high_dn lclk cmpclk trk trkb hold bottom vdd_buffers vdd vref vcm vss
xbuffers clkin trkin dp0 dn0 dp1 dn1 dp2 dn2 data vss data vss data vss data
+ lclk cmpclk trk trkb trk trkb hold do5 do4 do3 do2 do1 do0 dvo vdd_buffers vss dunmerge_buffers

* output pattern, dout and dvalid toggling each frame
vdata data_source vss pulse(0 {vdd} {4.5*period} {edge} {edge} {frame-edge} {2*frame})
rdata data_source data 50

* four samplers on 714 fF top plates (plate_capacitance, converting), one with a pre-shift group
vin_p in_p_source vss {vcm+0.1}
rin_p in_p_source in_p 50
vin_n in_n_source vss {vcm-0.1}
rin_n in_n_source in_n 50
xsampler1p in_p top1p trk trkb vdd vss dunmerge_sampler
xsampler1n in_n top1n trk trkb vdd vss dunmerge_sampler
xsampler2p in_p top2p trk trkb vdd vss dunmerge_sampler
xsampler2n in_n top2n trk trkb vdd vss dunmerge_sampler
xshift_units top1p bottom units8
cplate1p top1p vss 555f
cplate1n top1n vss 714f
cplate2p top2p vss 714f
cplate2n top2n vss 714f

* pre-shift gates on hold, the first driving a group to vref
xshift1 hold shift_bar vdd vss shift_gate
xshift2 hold shift_bar2 vdd vss shift_gate
xshift3 hold shift_bar3 vdd vss shift_gate
xshift4 hold shift_bar4 vdd vss shift_gate
xdrive_up bottom shift_bar vref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as a DAC driver
xkeep_n bottom shift_bar vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xkeep_p bottom hold vcm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* three comparators on the top plates
xouter_low top1p top1n cmpclk low_dp low_dn vdd vss dunmerge_comparator
xmiddle top1p top2n top2p top1n cmpclk middle_dp middle_dn vdd vss dunmerge_comparator_mid
xouter_high top2p top2n cmpclk high_dp high_dn vdd vss dunmerge_comparator

* logic's pins and wire on every rail
* Routed loads of the logic's pins and wire (stock flow) and 10 fF between the blocks
clow_dp low_dp vss 42f
clow_dn low_dn vss 59f
cmiddle_dp middle_dp vss 66f
cmiddle_dn middle_dn vss 55f
chigh_dp high_dp vss 68f
chigh_dn high_dn vss 31f

* wire loads of the converter netlist and the logic's clock pin
clclk lclk vss 5f
ctrk trk vss 40f
ctrkb trkb vss 40f
ccmpclk cmpclk vss 30f
chold hold vss 40f

* output pin loads
cdo5 do5 vss 50f
cdo4 do4 vss 50f
cdo3 do3 vss 50f
cdo2 do2 vss 50f
cdo1 do1 vss 50f
cdo0 do0 vss 50f
cdvo dvo vss 50f
.ends front_end

* supplies: the buffers have their own so that their power can be read
vbuffers vdd_buffers 0 {vdd}
vcore vdd 0 {vdd}
vbuffers_fast vdd_buffers_fast 0 {vdd}
vcore_fast vdd_fast 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 50
vcm_source vcm_source 0 {vcm}
rcm vcm_source vcm 50
rref_fast vref_source vref_fast 50
rcm_fast vcm_source vcm_fast 50

* clock, and the logic's track window one period early
* The window is high while the logic's slots CYCLE3 and TRACK1 are current, so it rises after
* the falling edge at 17.5 ns and falls after the one at 2.5 ns of the next frame, each edge
* late by the logic's delay. Both 50% points are counted from the clock's own.
vclock clock_source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclock clock_source clkin 50
rclock_fast clock_source clkin_fast 50
vtrack track_source 0 pulse({vdd} 0 {period/2+slow} {edge} {edge} {3*period-edge} {frame})
rtrack track_source trkin 50
vtrack_fast track_fast_source 0 pulse({vdd} 0 {period/2+fast} {edge} {edge} {3*period-edge} {frame})
rtrack_fast track_fast_source trkin_fast 50

* the logic's slowest window, every comparator read
xslow clkin trkin low_dp low_dn middle_dp middle_dn high_dp high_dn
+ low_dp low_dn middle_dp middle_dn high_dp high_dn
+ lclk cmpclk trk trkb hold bottom vdd_buffers vdd vref vcm 0 front_end

* the logic's fastest window, the middle comparator never read as decided
xfast clkin_fast trkin_fast low_dp_fast low_dn_fast 0 0 high_dp_fast high_dn_fast
+ low_dp_fast low_dn_fast middle_dp_fast middle_dn_fast high_dp_fast high_dn_fast
+ lclk_fast cmpclk_fast trk_fast trkb_fast hold_fast bottom_fast vdd_buffers_fast vdd_fast
+ vref_fast vcm_fast 0 front_end

.control
set num_threads=1
save clkin trkin trk trkb hold cmpclk bottom vdd vcm i(vbuffers) i(vcore)
save low_dp low_dn middle_dp middle_dn high_dp high_dn
save clkin_fast trk_fast cmpclk_fast
tran 5p 50n

meas tran supply find v(vdd) at=1n
meas tran common find v(vcm) at=1n
let low_mark = 0.2
let high_mark = supply - 0.2
let half = supply/2
let shift_mark = common + 0.01
let failures = 0
let period = 5e-9

* clock's falling edges at clkin in the second frame
* The 22.5 ns edge closes the samplers, the 7.5 ns edge opens them, and the 2.5 ns and
* 17.5 ns edges must leave them alone although the window moves just after them.
let close_edge = -1
let keep_edge = -1
let open_edge = -1
let idle_edge = -1
let undecided_edge = -1
meas tran close_edge when v(clkin)=$&half fall=1 from=22n to=23n
meas tran keep_edge when v(clkin)=$&half fall=1 from=27n to=28n
meas tran open_edge when v(clkin)=$&half fall=1 from=32n to=33n
meas tran idle_edge when v(clkin)=$&half fall=1 from=47n to=48n
meas tran undecided_edge when v(clkin_fast)=$&half fall=1 from=37n to=38n
if close_edge < 0 | keep_edge < 0 | open_edge < 0 | idle_edge < 0 | undecided_edge < 0
  echo "error: clock edges not found"
  let failures = failures + 1
end

* samplers move on the clock's edges alone, with either window
* With the fast window the flop sees the window move 0.3 ns after its edge, which is its
* hold check. Each sampler gate must stand at its level at the clock's edge, a flop delay
* before the gate moves.
let window_checks = 0
foreach gate trk trk_fast
  let tracking = 0
  let holding = 1
  let before_open = 0
  let before_close = 1
  meas tran tracking find v($gate) at=$&keep_edge
  meas tran before_open find v($gate) at=$&open_edge
  meas tran holding find v($gate) at=$&idle_edge
  meas tran before_close find v($gate) at=$&close_edge
  if tracking < high_mark | before_open < high_mark | holding > low_mark | before_close > low_mark
    echo "error: $gate does not follow the clock-timed track window"
    let failures = failures + 1
  end
end

* sampling edge: clock's fall to the far end of the sampler NMOS gates
let trk_off = -1
let trk_fast_off = -1
let trkb_off = -1
let hold_rise = -1
let shift_start = -1
meas tran trk_off when v(trk)=$&low_mark fall=1 from=$&open_edge to=36n
meas tran trk_fast_off when v(trk_fast)=$&low_mark fall=1 from=$&open_edge to=36n
meas tran trkb_off when v(trkb)=$&high_mark rise=1 from=$&open_edge to=36n
meas tran hold_rise when v(hold)=$&half rise=1 from=$&open_edge to=37n

* first bottom plate of the pre-shift
* Take the last upward crossing of the bottom plate: the sampler's turn-off kick reaches it
* through the MIM units and can cross the 10 mV mark before the pre-shift starts.
meas tran shift_start when v(bottom)=$&shift_mark rise=last from=$&open_edge to=37n
if trk_off < 0 | trk_fast_off < 0 | trkb_off < 0 | hold_rise < 0 | shift_start < 0
  echo "error: sampler gates, hold or pre-shift not found in the second frame"
  let failures = failures + 1
end

* comparator clock in the first evaluation of the frame
let rise_low = 0.1*supply
let rise_high = 0.9*supply
let clock_rise = -1
let clock_peak = 99
meas tran clock_rise trig v(cmpclk) val=$&rise_low rise=1 from=34n targ v(cmpclk) val=$&rise_high rise=1 from=34n
meas tran clock_peak max v(cmpclk) from=25n to=32.5n
if clock_rise < 0
  echo "error: comparator clock rise not found"
  let failures = failures + 1
end

* comparator clock's fall with an undecided comparator
let undecided_high = 0
let undecided_fall = -1
meas tran undecided_high find v(cmpclk_fast) at=$&undecided_edge
meas tran undecided_fall when v(cmpclk_fast)=$&half fall=1 from=$&undecided_edge to=39n
if undecided_high < high_mark | undecided_fall < 0
  echo "error: comparator clock with an undecided comparator did not fall with the clock"
  let failures = failures + 1
end

* rails against the comparator clock in the three evaluations of the frame
* Once all three comparators have decided, cmpclk falls and the comparators reset, so the
* last rail to rise is high for the shortest time, and a decision register must close its
* loop within it. Each comparator's two rails are summed, since only the winning one rises.
let low_rails = v(low_dp) + v(low_dn)
let middle_rails = v(middle_dp) + v(middle_dn)
let high_rails = v(high_dp) + v(high_dn)
let rail_high = 99
let rail_to_clock = 99
foreach start 35 40 45
  let window_start = $start*1e-9
  let window_end = window_start + period/2
  let reset_end = window_start + period
  let clock_fall = -1
  meas tran clock_fall when v(cmpclk)=$&half fall=1 from=$&window_start to=$&window_end
  let last_rise = 0
  foreach rails low_rails middle_rails high_rails
    let rail_rise = -1
    let rail_fall = -1
    meas tran rail_rise when $rails=$&half rise=1 from=$&window_start to=$&window_end
    meas tran rail_fall when $rails=$&half fall=1 from=$&window_start to=$&reset_end
    if rail_rise > 0 & rail_fall > rail_rise
      if rail_fall - rail_rise < rail_high
        let rail_high = rail_fall - rail_rise
      end
      if rail_rise > last_rise
        let last_rise = rail_rise
      end
    else
      echo "error: rail pulse of $rails not found in the evaluation at $start ns"
      let failures = failures + 1
    end
  end
  if clock_fall > last_rise & last_rise > 0
    if clock_fall - last_rise < rail_to_clock
      let rail_to_clock = clock_fall - last_rise
    end
  else
    echo "error: comparator clock did not fall after the last rail at $start ns"
    let failures = failures + 1
  end
end

* power over one whole frame
let buffer_current = 1
let core_current = 1
meas tran buffer_current avg i(vbuffers) from=25n to=50n
meas tran core_current avg i(vcore) from=25n to=50n
if buffer_current > 0 | core_current > 0
  echo "error: supply currents not found"
  let failures = failures + 1
end

if failures = 0
  let off_time = trk_off
  if trkb_off > off_time
    let off_time = trkb_off
  end
  let margin = (hold_rise - off_time)*1e12
  let gap = (shift_start - off_time)*1e12
  let sample_delay = (trk_off - open_edge)*1e12
  let sample_spread = (trk_fast_off - trk_off)*1e12
  let rail_to_clock_ps = rail_to_clock*1e12
  let undecided_delay = (undecided_fall - undecided_edge)*1e12
  let rise_ps = clock_rise*1e12
  let rail_high_ps = rail_high*1e12
  let power = -supply*buffer_current*1e6
  let core_power = -supply*core_current*1e6
  echo "hold_margin_ps = $&margin"
  echo "preshift_margin_ps = $&gap"
  echo "sample_delay_ps = $&sample_delay"
  echo "sample_spread_ps = $&sample_spread"
  echo "rail_to_cmpclk_ps = $&rail_to_clock_ps"
  echo "clock_to_cmpclk_fall_ps = $&undecided_delay"
  echo "cmpclk_rise_ps = $&rise_ps"
  echo "cmpclk_track_peak_v = $&clock_peak"
  echo "rail_high_ps = $&rail_high_ps"
  echo "power_uw = $&power"
  echo "loads_power_uw = $&core_power"
else
  echo "error: $&failures buffer timing checks failed"
end
rusage time
quit
.endc
.end
