* Sampler hold drift
.param edge=100p open=7.5n move=7.8n swing=0.572 over=1.122 reach=0.01 settle=9n finish=22.5n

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

* top plate: 16 moving units, 21 units on vcm, parasitic and both comparator gates
.subckt plate top bottom vcm vdd vss
xmove1 top bottom units8
xmove2 top bottom units8
xstill1 top vcm units8
xstill2 top vcm units8
xstill3 top vcm sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xstill4 top vcm sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xstill5 top vcm sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xstill6 top vcm sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xstill7 top vcm sky130_fd_pr__cap_mim_m3_1 w=3 l=3
cparasitic top vss 47f
xouter top vcm vss outer_dp outer_dn vdd vss dunmerge_comparator
xmiddle top vcm vcm vcm vss middle_dp middle_dn vdd vss dunmerge_comparator_mid
.ends plate

* supplies and references
vsupply vdd 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 50
vcm_source vcm_source 0 {vcm}
rcm vcm_source vcm 50

* sampler gates open at 7.5 ns
vtrk trk_source 0 pwl(0 {vdd} {open} {vdd} {open+edge} 0)
rtrk trk_source trk 50
vtrkb trkb_source 0 pwl(0 0 {open} 0 {open+edge} {vdd})
rtrkb trkb_source trkb 50

* bottom-plate drivers: low plates step from vcm to ground, high plates from vcm to vref
.subckt drive_down shift bottom vcm vdd vss
xn bottom shift vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58 $ 0.15 ns on 150 fF (delay table, 3.36 um)
xp bottom shift vcm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
.ends drive_down
.subckt drive_up shift bottom vcm vref vdd vss
xn bottom shift vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58
xp bottom shift vref vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ 0.3 ns on 150 fF with its source at vref
.ends drive_up
vshift_low shift_low_source 0 pwl(0 0 {move} 0 {move+edge} {vdd})
rshift_low shift_low_source shift_low 50
vshift_high shift_high_source 0 pwl(0 {vdd} {move} {vdd} {move+edge} 0)
rshift_high shift_high_source shift_high 50

* inputs: each sampled plate sees the opposite extreme while it is held
* Sample the low plates 10 mV beyond their extremes so that, with the 3 um unit (19.8 fF) and the
* comparators' gate load, the held plates reach -0.14 V and -0.21 V.
vin_low_fs in_low_fs_source 0 pwl(0 {vcm-swing-reach} {move} {vcm-swing-reach} {move+1n} {vcm+swing})
rin_low_fs in_low_fs_source in_low_fs 50
vin_low_over in_low_over_source 0 pwl(0 {vcm-swing*over-reach} {move} {vcm-swing*over-reach} {move+1n} {vcm+swing*over})
rin_low_over in_low_over_source in_low_over 50
vin_high_fs in_high_fs_source 0 pwl(0 {vcm+swing} {move} {vcm+swing} {move+1n} {vcm-swing})
rin_high_fs in_high_fs_source in_high_fs 50
vin_high_over in_high_over_source 0 pwl(0 {vcm+swing*over} {move} {vcm+swing*over} {move+1n} {vcm-swing*over})
rin_high_over in_high_over_source in_high_over 50

* samplers and held plates
xsampler_low_fs in_low_fs top_low_fs trk trkb vdd 0 dunmerge_sampler
xdrive_low_fs shift_low bottom_low_fs vcm vdd 0 drive_down
xplate_low_fs top_low_fs bottom_low_fs vcm vdd 0 plate
xsampler_low_over in_low_over top_low_over trk trkb vdd 0 dunmerge_sampler
xdrive_low_over shift_low bottom_low_over vcm vdd 0 drive_down
xplate_low_over top_low_over bottom_low_over vcm vdd 0 plate
xsampler_high_fs in_high_fs top_high_fs trk trkb vdd 0 dunmerge_sampler
xdrive_high_fs shift_high bottom_high_fs vcm vref vdd 0 drive_up
xplate_high_fs top_high_fs bottom_high_fs vcm vdd 0 plate
xsampler_high_over in_high_over top_high_over trk trkb vdd 0 dunmerge_sampler
xdrive_high_over shift_high bottom_high_over vcm vref vdd 0 drive_up
xplate_high_over top_high_over bottom_high_over vcm vdd 0 plate

.control
set num_threads=1
save top_low_fs top_low_over top_high_fs top_high_over
tran 10p 22.6n

* drift of each plate from its settled level after the move
let worst = 0
let missing = 0
foreach name low_fs low_over high_fs high_over
  let level = 99
  let highest = 99
  let lowest = 99
  meas tran level find v(top_$name) at=9n
  meas tran highest max v(top_$name) from=9n to=22.5n
  meas tran lowest min v(top_$name) from=9n to=22.5n
  if level = 99 | highest = 99 | lowest = 99
    echo "plate $name was not measured"
    let missing = missing + 1
  else
    let drift = 1000*(highest - level)
    if lowest < level
      if 1000*(level - lowest) > drift
        let drift = 1000*(level - lowest)
      end
    end
    echo "level_{$name}_v = $&level"
    echo "drift_{$name}_mv = $&drift"
    if drift > worst
      let worst = drift
    end
  end
end

if missing = 0
  echo "drift_mv = $&worst"
end
rusage time
quit
.endc
.end
