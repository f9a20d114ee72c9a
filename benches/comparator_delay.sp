* Comparator delay at 10 mV overdrive
.param overdrive=10m shift=0.29 period=5n edge=100p

* top plate: 50 ohm feed and DAC capacitance
.subckt plate source node vss
rfeed source node 50
xcap node vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends plate

* comparator clock buffer, as in the converter
.subckt clock_buffer in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
.ends clock_buffer

* supplies and clock
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rclock clock_source clock_in 50
xbuffer_above clock_in clk_above vdd 0 clock_buffer
xbuffer_below clock_in clk_below vdd 0 clock_buffer

* input levels
vcm_p cm_p 0 {vcm+overdrive/2}
vcm_n cm_n 0 {vcm-overdrive/2}
va_p a_p 0 {vcm+shift+overdrive/2}
va_n a_n 0 {vcm+shift-overdrive/2}
vb_p b_p 0 {vcm-shift+overdrive/2}
vb_n b_n 0 {vcm-shift-overdrive/2}

* inputs above threshold, dp must win
xpo1 cm_p outer_above_p 0 plate
xpo2 cm_n outer_above_n 0 plate
xouter_above outer_above_p outer_above_n clk_above win_outer_above lose_outer_above vdd 0 dunmerge_comparator
xpc1 a_p mid1_above_ap 0 plate
xpc2 a_n mid1_above_an 0 plate
xpc3 b_p mid1_above_bp 0 plate
xpc4 b_n mid1_above_bn 0 plate
xmid1_above mid1_above_ap mid1_above_an mid1_above_bp mid1_above_bn clk_above
+ win_mid1_above lose_mid1_above vdd 0 dunmerge_comparator_mid
xpm1 cm_p mid0_above_ap 0 plate
xpm2 cm_n mid0_above_an 0 plate
xpm3 cm_p mid0_above_bp 0 plate
xpm4 cm_n mid0_above_bn 0 plate
xmid0_above mid0_above_ap mid0_above_an mid0_above_bp mid0_above_bn clk_above
+ win_mid0_above lose_mid0_above vdd 0 dunmerge_comparator_mid

* inputs below threshold, dn must win
xno1 cm_n outer_below_p 0 plate
xno2 cm_p outer_below_n 0 plate
xouter_below outer_below_p outer_below_n clk_below lose_outer_below win_outer_below vdd 0 dunmerge_comparator
xnc1 a_n mid1_below_ap 0 plate
xnc2 a_p mid1_below_an 0 plate
xnc3 b_n mid1_below_bp 0 plate
xnc4 b_p mid1_below_bn 0 plate
xmid1_below mid1_below_ap mid1_below_an mid1_below_bp mid1_below_bn clk_below
+ lose_mid1_below win_mid1_below vdd 0 dunmerge_comparator_mid
xnm1 cm_n mid0_below_ap 0 plate
xnm2 cm_p mid0_below_an 0 plate
xnm3 cm_n mid0_below_bp 0 plate
xnm4 cm_p mid0_below_bn 0 plate
xmid0_below mid0_below_ap mid0_below_an mid0_below_bp mid0_below_bn clk_below
+ lose_mid0_below win_mid0_below vdd 0 dunmerge_comparator_mid

* logic input and routing on every rail
cwin_outer_above win_outer_above 0 10f
close_outer_above lose_outer_above 0 10f
cwin_mid1_above win_mid1_above 0 10f
close_mid1_above lose_mid1_above 0 10f
cwin_mid0_above win_mid0_above 0 10f
close_mid0_above lose_mid0_above 0 10f
cwin_outer_below win_outer_below 0 10f
close_outer_below lose_outer_below 0 10f
cwin_mid1_below win_mid1_below 0 10f
close_mid1_below lose_mid1_below 0 10f
cwin_mid0_below win_mid0_below 0 10f
close_mid0_below lose_mid0_below 0 10f

.control
set num_threads=1
save clk_above clk_below vdd
+ win_outer_above lose_outer_above win_mid1_above lose_mid1_above win_mid0_above lose_mid0_above
+ win_outer_below lose_outer_below win_mid1_below lose_mid1_below win_mid0_below lose_mid0_below
tran 2p 9n

* time the second evaluation, after a full reset
meas tran supply find v(vdd) at=1n
let half = supply/2
let worst = 0
let undecided = 0
foreach group above below
  meas tran clock_edge when v(clk_$group)=$&half rise=2
  foreach name outer mid1 mid0
    let rail_edge = -1
    let lose_peak = 0
    meas tran rail_edge when v(win_{$name}_$group)=$&half rise=1 from=5.5n to=8.4n
    meas tran lose_peak max v(lose_{$name}_$group) from=5.5n to=8.4n
    if rail_edge < 0 | lose_peak > half
      echo "comparator $name $group did not decide correctly"
      let undecided = undecided + 1
    else
      let delay = (rail_edge - clock_edge)*1e9
      echo "delay_{$name}_{$group}_ns = $&delay"
      if delay > worst
        let worst = delay
      end
    end
  end
end

if undecided = 0
  echo "delay_ns = $&worst"
end
quit
.endc
.end
