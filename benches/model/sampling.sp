* dunmerge sampled input of one DAC's top plates over the adc record
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param fs=40e6 fin={17/64*fs} amplitude=0.84 frame=25n open=7.5n close=22.5n edge=100p

* supply and common mode
vsupply vdd 0 {vdd}
vcm_source vcm_in 0 {vcm}
rcm vcm_in vcm 50

* differential input around vcm, as the adc deck drives it
vinput_p input_p 0 sin({vcm} {amplitude/2} {fin} 0 0 0)
rinput_p input_p vinp 50
vinput_n input_n 0 sin({vcm} {-amplitude/2} {fin} 0 0 0)
rinput_n input_n vinn 50

* clock and the logic's track window into the converter's own buffers
* The window opens a period ahead of the samplers: it falls with the logic's delay after
* the falling edge of period 1 and rises after the falling edge of period 4, and the
* buffers retime it on the next falling edge. No comparator decides, so the rails stay low.
.param period=5n logic=0.81n
vclock clock 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclock clock clk 50
vtrack track_in 0 pulse({vdd} 0 {open-period+logic} {edge} {edge} {close-open-edge} {frame})
rtrack track_in track 50
vlow low 0 0
xbuffers clk track low low low low low low low low low low low low low lclk cmpclk
+ trk trkb trk trkb hold out5 out4 out3 out2 out1 out0 outv vdd 0 dunmerge_buffers

* samplers, the other DAC's pair on a plate of the same size
xsample_p vinp topp trk trkb vdd 0 dunmerge_sampler
xsample_n vinn topn trk trkb vdd 0 dunmerge_sampler
xsample_other_p vinp other_p trk trkb vdd 0 dunmerge_sampler
xsample_other_n vinn other_n trk trkb vdd 0 dunmerge_sampler
cother_p other_p vcm {c_dac + c_fixed}
cother_n other_n vcm {c_dac + c_fixed}

* wire loads of the converter netlist
cwire_trk trk 0 40f
cwire_trkb trkb 0 40f
cwire_cmpclk cmpclk 0 30f
cwire_hold hold 0 40f
cwire_lclk lclk 0 5f
cpin_out out0 0 50f
cpin_valid outv 0 50f

* DAC plates from the extraction, every bottom plate at vcm
* The characterisation sets c_dac, c_fixed and c_pair from the extracted DAC.
cdac_p topp vcm {c_dac}
cdac_n topn vcm {c_dac}
cfixed_p topp 0 {c_fixed}
cfixed_n topn 0 {c_fixed}
cpair topp topn {c_pair}

* comparator gates on the plates, clocks held low
vother other_in 0 {vcm}
rother other_in other 50
xouter topp topn 0 outer_p outer_n vdd 0 dunmerge_comparator
xmiddle other topn topp other 0 middle_p middle_n vdd 0 dunmerge_comparator_mid
* rails' logic pins and wire
cload_outer_p outer_p 0 50f
cload_outer_n outer_n 0 50f
cload_middle_p middle_p 0 50f
cload_middle_n middle_n 0 50f

.control
set num_threads=1
save topp topn trk
tran 50p 1650n

* held differential plate at cycle 1's comparison, recorded frames
let frame = 2
while frame < 66
  let at = frame*25n + 10.3n
  let held_p = -100
  let held_n = 100
  meas tran held_p find v(topp) at=$&at
  meas tran held_n find v(topn) at=$&at
  let held = held_p - held_n
  echo "held $&frame $&held"
  let frame = frame + 1
end
quit
.endc
.end
