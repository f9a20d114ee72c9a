* Comparator input-referred offset
.param mc_mm_switch=1
.param shift=0.58 shift2=0.148 shift3=0.036 period=5n edge=100p
.param outer_input=0 mid_input=0 high_input=0 mid2_input=0 mid3_input=0

* DAC top plate held by the off sampler, 714 fF converting (plate_capacitance, ff_hot) less both comparator gates
.subckt plate node vss level=0
vlevel source vss {level}
rsource source feed 50
rsampler feed node 1g
cplate node vss 680f
.ends plate

* supply and clock
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0.5n {edge} {edge} {period/2-edge} {period})
rclock clock_source clk 50

* outer comparator at vcm
xouter_p outer_p 0 plate level={vcm+outer_input/2}
xouter_n outer_n 0 plate level={vcm-outer_input/2}
xouter outer_p outer_n clk outer_dp outer_dn vdd 0 dunmerge_comparator

* middle comparator on cycle 1's common modes, the same input on both pairs
xmid_ap mid_ap 0 plate level={vcm+shift/2+mid_input/2}
xmid_an mid_an 0 plate level={vcm+shift/2-mid_input/2}
xmid_bp mid_bp 0 plate level={vcm-shift/2+mid_input/2}
xmid_bn mid_bn 0 plate level={vcm-shift/2-mid_input/2}
xmid mid_ap mid_an mid_bp mid_bn clk mid_dp mid_dn vdd 0 dunmerge_comparator_mid

* logic's pins and wire on every rail
couter_dp outer_dp 0 50f
couter_dn outer_dn 0 50f
cmid_dp mid_dp 0 50f
cmid_dn mid_dn 0 50f

* second outer comparator at vcm
* The added comparators come after the first two and have their own clock feeds, so the
* first two keep their mismatch draws and their clock edge.
rclock_high clock_source clk_high 50
xhigh_p high_p 0 plate level={vcm+high_input/2}
xhigh_n high_n 0 plate level={vcm-high_input/2}
xhigh high_p high_n clk_high high_dp high_dn vdd 0 dunmerge_comparator
chigh_dp high_dp 0 50f
chigh_dn high_dn 0 50f

* middle comparator on cycle 2's common modes
rclock_mid2 clock_source clk_mid2 50
xmid2_ap mid2_ap 0 plate level={vcm+shift2/2+mid2_input/2}
xmid2_an mid2_an 0 plate level={vcm+shift2/2-mid2_input/2}
xmid2_bp mid2_bp 0 plate level={vcm-shift2/2+mid2_input/2}
xmid2_bn mid2_bn 0 plate level={vcm-shift2/2-mid2_input/2}
xmid2 mid2_ap mid2_an mid2_bp mid2_bn clk_mid2 mid2_dp mid2_dn vdd 0 dunmerge_comparator_mid
cmid2_dp mid2_dp 0 50f
cmid2_dn mid2_dn 0 50f

* middle comparator on cycle 3's common modes
rclock_mid3 clock_source clk_mid3 50
xmid3_ap mid3_ap 0 plate level={vcm+shift3/2+mid3_input/2}
xmid3_an mid3_an 0 plate level={vcm+shift3/2-mid3_input/2}
xmid3_bp mid3_bp 0 plate level={vcm-shift3/2+mid3_input/2}
xmid3_bn mid3_bn 0 plate level={vcm-shift3/2-mid3_input/2}
xmid3 mid3_ap mid3_an mid3_bp mid3_bn clk_mid3 mid3_dp mid3_dn vdd 0 dunmerge_comparator_mid
cmid3_dp mid3_dp 0 50f
cmid3_dn mid3_dn 0 50f

.control
set num_threads=1
save outer_dp outer_dn high_dp high_dn mid_dp mid_dn mid2_dp mid2_dn mid3_dp mid3_dn

* bisect every trip point, one evaluation a step
* Each step is a fresh run from the operating point, so no decision is carried into the next.
* The sample's mismatch stays fixed across alterparam and reset. The vectors hold one entry
* a comparator, in the order of the names below.
let limit = 50e-3
let count = 5
let lower = vector(count)*0 - limit
let upper = vector(count)*0 + limit
let trial = vector(count)*0
let failures = 0
let step = 0
while step < 12
  let trial = (lower + upper)/2
  let index = 0
  foreach name outer high mid mid2 mid3
    let value = trial[index]
    alterparam {$name}_input = $&value
    let index = index + 1
  end
  reset
  tran 5p 2.9n
  rusage time
  let index = 0
  foreach name outer high mid mid2 mid3
    let rail = v({$name}_dp) - v({$name}_dn)
    let last = length(rail) - 1
    if rail[last] > 0
      let upper[index] = trial[index]
    else
      let lower[index] = trial[index]
    end
    let index = index + 1
  end
  destroy all
  let step = step + 1
end

* check the trip points against the search range
let offset = (lower + upper)/2*1e3
let margin = limit*1e3 - 0.1
let index = 0
foreach name outer high mid mid2 mid3
  let value = offset[index]
  if abs(value) > margin
    echo "comparator $name trip point outside the search range"
    let failures = failures + 1
  end
  let index = index + 1
end

* report the trip points, signed, dp rises above them
if failures = 0
  let index = 0
  foreach figure offset offset_high offset_mid offset_mid2 offset_mid3
    let value = offset[index]
    echo "{$figure}_mv = $&value"
    let index = index + 1
  end
end
quit
.endc
.end
