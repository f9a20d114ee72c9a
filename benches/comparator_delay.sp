* Comparator delay at 10 mV overdrive
.param overdrive=10m shift=0.58 period=5n edge=100p

* DAC top plate held by the off sampler, 714 fF converting (plate_capacitance, ff_hot) less both comparator gates
* The plate charges to its level at the operating point and then floats, so the kickback of
* both comparators on it stays there as it does in the converter.
.subckt plate node vss level=0
vlevel source vss {level}
rsource source feed 50
rsampler feed node 1g
cplate node vss 680f
.ends plate

* three comparators on two DACs
* d1 and d2 are the differential top-plate voltages of DAC1 and DAC2. The outer comparators
* decide on d1 and d2, the middle one on d1 + d2, with pair A on (VOP1, VON2) and pair B on
* (VOP2, VON1). Every rail carries the logic's pins and wire.
.subckt trio clock_in clk lowp lown midp midn highp highn vdd vss d1=0 d2=0
xop1 vop1 vss plate level={vcm+d1/2}
xon1 von1 vss plate level={vcm-d1/2}
xop2 vop2 vss plate level={vcm+d2/2}
xon2 von2 vss plate level={vcm-d2/2}

* the converter's clock path, one a trio
* trkin is held low, as it is while the converter compares, so hold stays high. The stop
* latch sees this trio's rails and resets the comparators once all three have decided.
xbuffers clock_in vss lowp lown midp midn highp highn vss vss vss vss vss vss vss lclk clk
+ trk trkb trk trkb hold do5 do4 do3 do2 do1 do0 dvo vdd vss dunmerge_buffers

* buffer loads from the converter netlist and the adc deck's pins
* trk, trkb and hold hold still here, so their gate loads are left out.
clclk lclk vss 5f
cclk clk vss 20f
ctrk trk vss 40f
ctrkb trkb vss 40f
chold hold vss 20f
cdo5 do5 vss 50f
cdo4 do4 vss 50f
cdo3 do3 vss 50f
cdo2 do2 vss 50f
cdo1 do1 vss 50f
cdo0 do0 vss 50f
cdvo dvo vss 50f

* comparators on the buffered clock
xlow vop1 von1 clk lowp lown vdd vss dunmerge_comparator
xmid vop1 von2 vop2 von1 clk midp midn vdd vss dunmerge_comparator_mid
xhigh vop2 von2 clk highp highn vdd vss dunmerge_comparator

* logic's pins and wire on every rail
* Routed loads of the logic's pins and wire (stock flow) and 10 fF between the blocks
clowp lowp vss 42f
clown lown vss 59f
cmidp midp vss 66f
cmidn midn vss 55f
chighp highp vss 68f
chighn highn vss 31f
.ends trio

* supply and clock
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rclock clock_source clock_in 50

* outer comparator at 10 mV in cycle 1
xedge_above clock_in clk_edge_above win_edge_above_low lose_edge_above_low
+ lose_edge_above_mid win_edge_above_mid lose_edge_above_high win_edge_above_high vdd 0
+ trio d1={overdrive} d2={overdrive-2*shift}
xedge_below clock_in clk_edge_below lose_edge_below_low win_edge_below_low
+ lose_edge_below_mid win_edge_below_mid lose_edge_below_high win_edge_below_high vdd 0
+ trio d1={-overdrive} d2={-overdrive-2*shift}

* middle comparator at 10 mV on cycle 1's common modes
xcycle1_above clock_in clk_cycle1_above win_cycle1_above_low lose_cycle1_above_low
+ win_cycle1_above_mid lose_cycle1_above_mid lose_cycle1_above_high win_cycle1_above_high vdd 0
+ trio d1={shift+overdrive} d2={overdrive-shift}
xcycle1_below clock_in clk_cycle1_below win_cycle1_below_low lose_cycle1_below_low
+ lose_cycle1_below_mid win_cycle1_below_mid lose_cycle1_below_high win_cycle1_below_high vdd 0
+ trio d1={shift-overdrive} d2={-overdrive-shift}

* all three at 10 mV, middle pairs at vcm
xflat_above clock_in clk_flat_above win_flat_above_low lose_flat_above_low
+ win_flat_above_mid lose_flat_above_mid win_flat_above_high lose_flat_above_high vdd 0
+ trio d1={overdrive} d2={overdrive}
xflat_below clock_in clk_flat_below lose_flat_below_low win_flat_below_low
+ lose_flat_below_mid win_flat_below_mid lose_flat_below_high win_flat_below_high vdd 0
+ trio d1={-overdrive} d2={-overdrive}

.control
set num_threads=1
save vdd vsupply#branch
+ clk_edge_above clk_edge_below clk_cycle1_above clk_cycle1_below clk_flat_above clk_flat_below
+ win_edge_above_low lose_edge_above_low win_edge_above_mid lose_edge_above_mid
+ win_edge_above_high lose_edge_above_high
+ win_edge_below_low lose_edge_below_low win_edge_below_mid lose_edge_below_mid
+ win_edge_below_high lose_edge_below_high
+ win_cycle1_above_low lose_cycle1_above_low win_cycle1_above_mid lose_cycle1_above_mid
+ win_cycle1_above_high lose_cycle1_above_high
+ win_cycle1_below_low lose_cycle1_below_low win_cycle1_below_mid lose_cycle1_below_mid
+ win_cycle1_below_high lose_cycle1_below_high
+ win_flat_above_low lose_flat_above_low win_flat_above_mid lose_flat_above_mid
+ win_flat_above_high lose_flat_above_high
+ win_flat_below_low lose_flat_below_low win_flat_below_mid lose_flat_below_mid
+ win_flat_below_high lose_flat_below_high
tran 2p 10.5n

* check the supply
let supply = -1
meas tran supply find v(vdd) at=1n
let half = supply/2
let rise_low = 0.1*supply
let rise_high = 0.9*supply
let worst = 0
let slowest_rise = 0
let failures = 0
if supply < 0
  echo "supply not found"
  let failures = 1
end

* time the second evaluation, after a full reset
* Each trio's own comparator clock times it, and its rails are read while that clock is high.
* The clock falls early once all three have decided, and at the local clock's fall otherwise.
foreach case edge_above edge_below cycle1_above cycle1_below flat_above flat_below
  let clock_edge = -1
  let clock_fall = -1
  meas tran clock_edge when v(clk_$case)=$&half rise=2
  meas tran clock_fall when v(clk_$case)=$&half fall=2
  if clock_edge < 0 | clock_fall < clock_edge
    echo "clock of $case not found"
    let failures = failures + 1
  end
  foreach name low mid high
    let rail_edge = -1
    let lose_peak = 0
    meas tran rail_edge when v(win_{$case}_$name)=$&half rise=1 from=$&clock_edge to=$&clock_fall
    meas tran lose_peak max v(lose_{$case}_$name) from=$&clock_edge to=$&clock_fall
    if rail_edge < 0 | lose_peak > half
      echo "comparator $name of $case did not decide correctly"
      let failures = failures + 1
    else
      let delay = (rail_edge - clock_edge)*1e9
      echo "delay_{$case}_{$name}_ns = $&delay"
      if delay > worst
        let worst = delay
      end
    end

    * rail's own edge into the logic's load, which the logic's flow takes as its input transition
    let rail_rise = -1
    meas tran rail_rise trig v(win_{$case}_$name) val=$&rise_low rise=1 from=$&clock_edge targ v(win_{$case}_$name) val=$&rise_high rise=1 from=$&clock_edge
    if rail_rise < 0
      echo "rise of comparator $name of $case not found"
      let failures = failures + 1
    else
      if rail_rise > slowest_rise
        let slowest_rise = rail_rise
      end
    end
  end
end

* estimate power of three comparators and their clock path
* The converter clocks its comparators in 3 of the 5 periods of a frame (120 MHz of evaluations).
let charge = 0
meas tran charge integ vsupply#branch from=5.5n to=10.5n
let power = -supply*charge/6*120e6*1e6

if failures = 0
  echo "power_uw = $&power"
  echo "delay_ns = $&worst"
  let rise_ps = slowest_rise*1e12
  echo "rail_rise_ps = $&rise_ps"
end
rusage time
quit
.endc
.end
