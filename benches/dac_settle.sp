* dunmerge DAC settling in the 011 case and its mirror
.param offset=10m

.model dunmerge_logic_model d_cosim(simulation="$ROOT/build/dunmerge_logic_cosim.so" delay=440p)
.include $ROOT/blocks/dunmerge.spice

* supplies, references, clock and reset
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vreference reference 0 {vref}
vcommon common 0 {vcm}
vclock clock 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
vreset reset 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 1n 0 1.1n {vdd})

* 011 case: 10 mV below the middle threshold, so c1 is high and c2, c3 low
vlow_p low_p 0 {vcm-offset/2}
vlow_n low_n 0 {vcm+offset/2}
rlow_p low_p low_inp 50
rlow_n low_n low_inn 50
rref_low reference low_vref 50
rcm_low common low_vcm 50
rclk_low clock low_clk 50
rrst_low reset low_rst 50
xlow low_inp low_inn low_clk low_rst low_vref low_vcm
+ low_d5 low_d4 low_d3 low_d2 low_d1 low_d0 low_dv vdd 0 dunmerge

* mirror: 10 mV above the middle threshold, so c1 and c2 are high
vhigh_p high_p 0 {vcm+offset/2}
vhigh_n high_n 0 {vcm-offset/2}
rhigh_p high_p high_inp 50
rhigh_n high_n high_inn 50
rref_high reference high_vref 50
rcm_high common high_vcm 50
rclk_high clock high_clk 50
rrst_high reset high_rst 50
xhigh high_inp high_inn high_clk high_rst high_vref high_vcm
+ high_d5 high_d4 high_d3 high_d2 high_d1 high_d0 high_dv vdd 0 dunmerge

* output pin loads
cl5 low_d5 0 50f
cl4 low_d4 0 50f
cl3 low_d3 0 50f
cl2 low_d2 0 50f
cl1 low_d1 0 50f
cl0 low_d0 0 50f
clv low_dv 0 50f
ch5 high_d5 0 50f
ch4 high_d4 0 50f
ch3 high_d3 0 50f
ch2 high_d2 0 50f
ch1 high_d1 0 50f
ch0 high_d0 0 50f
chv high_dv 0 50f

.control
set num_threads=1
save vdd xlow.cmpclk xhigh.cmpclk
+ xlow.top1p xlow.top1n xlow.top2p xlow.top2n xhigh.top1p xhigh.top1n xhigh.top2p xhigh.top2n
+ xlow.dp0 xlow.dn0 xlow.dp1 xlow.dn1 xlow.dp2 xlow.dn2
+ xhigh.dp0 xhigh.dn0 xhigh.dp1 xhigh.dn1 xhigh.dp2 xhigh.dn2
tran 5p 15.2n

meas tran supply find v(vdd) at=1n
let half = supply/2
let worst = -1
let failures = 0
let mirror = 0
foreach case low high
  * check the decisions: c1 high in both, c2 high only in the mirror, c3 low
  meas tran c1 max v(x{$case}.dp0) from=10n to=12.4n
  meas tran c2_hi max v(x{$case}.dp1) from=10n to=12.4n
  meas tran c2_lo max v(x{$case}.dn1) from=10n to=12.4n
  meas tran c3 max v(x{$case}.dn2) from=10n to=12.4n
  let c2_wanted = c2_lo
  if mirror = 1
    let c2_wanted = c2_hi
  end
  let mirror = mirror + 1
  if c1 < half | c3 < half | c2_wanted < half
    echo "case $case decided wrongly"
    let failures = failures + 1
  end

  * take the last rail of cycle 1 and the next evaluation edge
  let last_rail = 0
  foreach rail dp0 dn0 dp1 dn1 dp2 dn2
    let crossing = -1
    meas tran crossing when v(x{$case}.$rail)=$&half rise=1 from=10n to=12.4n
    if crossing > last_rail
      let last_rail = crossing
    end
  end
  meas tran next_edge when v(x{$case}.cmpclk)=$&half rise=1 from=12.5n
  let settled_at = next_edge - 50p

  * measure the LSB from the pre-shift of DAC1
  meas tran before find v(x{$case}.top1p,x{$case}.top1n) at=7.2n
  meas tran after find v(x{$case}.top1p,x{$case}.top1n) at=9.9n
  let lsb = (after - before)/16
  let quarter = abs(lsb)/4
  let lsb_case_mv = lsb*1e3
  echo "lsb_{$case}_mv = $&lsb_case_mv"

  * time each DAC into a quarter LSB of its value before the next edge
  foreach dac 1 2
    meas tran final find v(x{$case}.top{$dac}p,x{$case}.top{$dac}n) at=$&settled_at
    let error = abs(v(x{$case}.top{$dac}p) - v(x{$case}.top{$dac}n) - final)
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
end

if failures = 0
  echo "settle_ns = $&worst"
end
rusage time
quit
.endc
.end
