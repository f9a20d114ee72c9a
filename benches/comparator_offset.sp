* Comparator input-referred offset
.param mc_mm_switch=1
.param shift=0.58 period=5n edge=100p
.param outer_input=0 mid_input=0

* DAC top plate held by the off sampler
.subckt plate node vss level=0
vlevel source vss {level}
rsource source feed 50
rsampler feed node 1g
cplate node vss 390f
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

* logic input and routing on every rail
couter_dp outer_dp 0 10f
couter_dn outer_dn 0 10f
cmid_dp mid_dp 0 10f
cmid_dn mid_dn 0 10f

.control
set num_threads=1
save outer_dp outer_dn mid_dp mid_dn

* bisect both trip points, one evaluation a step
* Each step is a fresh run from the operating point, so no decision is carried into the next.
* The sample's mismatch stays fixed across alterparam and reset.
let limit = 50e-3
let outer_low = -limit
let outer_high = limit
let mid_low = -limit
let mid_high = limit
let failures = 0
let step = 0
while step < 12
  let outer_try = (outer_low + outer_high)/2
  let mid_try = (mid_low + mid_high)/2
  alterparam outer_input = $&outer_try
  alterparam mid_input = $&mid_try
  reset
  tran 5p 2.9n
  rusage time
  let outer_rail = v(outer_dp) - v(outer_dn)
  let mid_rail = v(mid_dp) - v(mid_dn)
  let last = length(outer_rail) - 1
  if outer_rail[last] > 0
    let outer_high = outer_try
  else
    let outer_low = outer_try
  end
  if mid_rail[last] > 0
    let mid_high = mid_try
  else
    let mid_low = mid_try
  end
  destroy all
  let step = step + 1
end

* report the trip points, signed, dp rises above them
let offset = (outer_low + outer_high)/2*1e3
let offset_mid = (mid_low + mid_high)/2*1e3
let margin = limit*1e3 - 0.1
if abs(offset) > margin
  echo "outer comparator trip point outside the search range"
  let failures = failures + 1
end
if abs(offset_mid) > margin
  echo "middle comparator trip point outside the search range"
  let failures = failures + 1
end
if failures = 0
  echo "offset_mv = $&offset"
  echo "offset_mid_mv = $&offset_mid"
end
quit
.endc
.end
