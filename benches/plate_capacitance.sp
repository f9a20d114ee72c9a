* dunmerge top-plate capacitance while tracking and while converting

* plate share of every block, tracking
* The sampler is on and its input follows the plate, the comparators are in reset and the
* bottom plates sit at vcm.
vtrack track 0 dc {vcm} ac 1
vtrack_dac track track_dac 0
vtrack_sampler track track_sampler 0
vtrack_input track track_input 0
vtrack_outer track track_outer 0
vtrack_middle track track_middle 0
xtrack_dac track_dac fixed_top
+ low low low low low low low low low low low low low low low low low vref vcm vdd 0 dunmerge_cdac
xtrack_sampler track_input track_sampler vdd 0 vdd 0 dunmerge_sampler
xtrack_outer track_outer fixed_top low track_outer_dp track_outer_dn vdd 0 dunmerge_comparator
xtrack_middle track_middle fixed_top fixed_top fixed_top low track_mid_dp track_mid_dn vdd 0
+ dunmerge_comparator_mid

* plate share of every block, converting
* The sampler is off with its input at vcm, the comparators are in reset.
vconvert convert 0 dc {vcm} ac 1
vconvert_dac convert convert_dac 0
vconvert_sampler convert convert_sampler 0
vconvert_outer convert convert_outer 0
vconvert_middle convert convert_middle 0
xconvert_dac convert_dac fixed_top
+ low low low low low low low low low low low low low low low low low vref vcm vdd 0 dunmerge_cdac
xconvert_sampler vcm convert_sampler 0 vdd vdd 0 dunmerge_sampler
xconvert_outer convert_outer fixed_top low convert_outer_dp convert_outer_dn vdd 0
+ dunmerge_comparator
xconvert_middle convert_middle fixed_top fixed_top fixed_top low convert_mid_dp convert_mid_dn
+ vdd 0 dunmerge_comparator_mid

* supplies and references
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vcommon vcm 0 {vcm}
vfixed fixed_top 0 {vcm}
vlow low 0 0

* comparator rails carry the logic input and routing
ctrack_outer_dp track_outer_dp 0 10f
ctrack_outer_dn track_outer_dn 0 10f
ctrack_mid_dp track_mid_dp 0 10f
ctrack_mid_dn track_mid_dn 0 10f
cconvert_outer_dp convert_outer_dp 0 10f
cconvert_outer_dn convert_outer_dn 0 10f
cconvert_mid_dp convert_mid_dp 0 10f
cconvert_mid_dn convert_mid_dn 0 10f

.control
set num_threads=1
let omega = 2*pi*1e6

* sweep the plate over the held range and print each block's share in fF
foreach plate_mv 450 750 1050
  let level = $plate_mv/1000
  alter vtrack dc = $&level
  alter vconvert dc = $&level
  ac lin 1 1meg 1meg
  foreach state track convert
    let total = 0
    foreach block dac sampler outer middle
      let share = imag(i(v{$state}_{$block}))/omega*1e15
      let share_value = share
      echo "c_{$state}_{$block}_{$plate_mv}_ff = $&share_value"
      let total = total + share_value
    end
    echo "c_{$state}_total_{$plate_mv}_ff = $&total"
  end
  destroy all
end
quit
.endc
.end
