* dunmerge DAC settling in the 011 case and its mirror
.param offset=10m

.include $ROOT/benches/logic_delay.inc
.model dunmerge_logic_model d_cosim(simulation="$ROOT/build/dunmerge_logic_cosim.so" delay={logic_delay})
.include $ROOT/blocks/dunmerge.spice
.options klu

* supplies, references, clock and reset
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vreference reference 0 {vref}
vcommon common 0 {vcm}
vclock clock 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
vreset reset 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 1n 0 1.1n {vdd})

* input: the 011 case in frame 0, the mirror in frame 1
* The 011 case sits 10 mV below the middle threshold (c1 high, c2 and c3 low), the
* mirror 10 mV above it (c1 and c2 high). The step falls inside frame 1's tracking.
* One converter serves both cases, because d_cosim's Verilator shim keeps static state
* and crashes with two instances of one library.
vinput_p input_p 0 pwl(0 {vcm-offset/2} 24n {vcm-offset/2} 24.1n {vcm+offset/2})
vinput_n input_n 0 pwl(0 {vcm+offset/2} 24n {vcm+offset/2} 24.1n {vcm-offset/2})
rinput_p input_p vinp 50
rinput_n input_n vinn 50
rreference reference vref 50
rcommon common vcm 50
rclock clock clk 50
rreset reset rst_n 50
xadc vinp vinn clk rst_n vref vcm dout5 dout4 dout3 dout2 dout1 dout0 dvalid vdd 0 dunmerge

* output pin loads
cpin5 dout5 0 50f
cpin4 dout4 0 50f
cpin3 dout3 0 50f
cpin2 dout2 0 50f
cpin1 dout1 0 50f
cpin0 dout0 0 50f
cpinv dvalid 0 50f

.control
set num_threads=1
save vdd xadc.cmpclk xadc.top1p xadc.top1n xadc.top2p xadc.top2n
+ xadc.dp0 xadc.dn0 xadc.dp1 xadc.dn1 xadc.dp2 xadc.dn2
tran 50p 40.5n
let top1 = v(xadc.top1p) - v(xadc.top1n)
let top2 = v(xadc.top2p) - v(xadc.top2n)

meas tran supply find v(vdd) at=1n
let half = supply/2
let worst = -1
let failures = 0
let mirror = 0
foreach case low high
  let origin = mirror*25n
  let window_start = origin + 10n
  let window_stop = origin + 12.4n
  let edge_search = origin + 12.5n
  let before_at = origin + 7.2n
  let after_at = origin + 9.9n
  * check the decisions: c1 high in both, c2 high only in the mirror, c3 low
  meas tran c1 max v(xadc.dp0) from=$&window_start to=$&window_stop
  meas tran c2_hi max v(xadc.dp1) from=$&window_start to=$&window_stop
  meas tran c2_lo max v(xadc.dn1) from=$&window_start to=$&window_stop
  meas tran c3 max v(xadc.dn2) from=$&window_start to=$&window_stop
  let c2_wanted = c2_lo
  if mirror = 1
    let c2_wanted = c2_hi
  end
  if c1 < half | c3 < half | c2_wanted < half
    echo "case $case decided wrongly"
    let failures = failures + 1
  end

  * take the last rail of cycle 1 and the next evaluation edge
  let last_rail = 0
  foreach bit 0 1 2
    meas tran high_peak max v(xadc.dp{$bit}) from=$&window_start to=$&window_stop
    let crossing = -1
    if high_peak > half
      meas tran crossing when v(xadc.dp{$bit})=$&half rise=1 from=$&window_start to=$&window_stop
    else
      meas tran crossing when v(xadc.dn{$bit})=$&half rise=1 from=$&window_start to=$&window_stop
    end
    if crossing > last_rail
      let last_rail = crossing
    end
  end
  meas tran next_edge when v(xadc.cmpclk)=$&half rise=1 from=$&edge_search
  let settled_at = next_edge - 50p

  * measure the LSB from the pre-shift of DAC1
  meas tran before find top1 at=$&before_at
  meas tran after find top1 at=$&after_at
  let lsb = (after - before)/16
  let quarter = abs(lsb)/4
  let lsb_case_mv = lsb*1e3
  echo "lsb_{$case}_mv = $&lsb_case_mv"

  * time each DAC into a quarter LSB of its value before the next edge
  foreach dac 1 2
    meas tran final find top{$dac} at=$&settled_at
    let error = abs(top{$dac} - final)
    let leaving = -1
    meas tran leaving when error=$&quarter fall=last from=$&last_rail to=$&settled_at
    if leaving < last_rail
      echo "DAC$dac in case $case never came within a quarter LSB"
      let failures = failures + 1
    else
      let settle = (leaving - last_rail)*1e9
      echo "settle_{$case}_dac{$dac}_ns = $&settle"
      if settle > worst
        let worst = settle
      end
    end
  end
  let mirror = mirror + 1
end

if failures = 0
  echo "settle_ns = $&worst"
end
rusage time
quit
.endc
.end
