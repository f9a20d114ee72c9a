* dunmerge converter record at 17/64 of the sample rate
.param fs=40e6 fin={17/64*fs} amplitude=0.84 phase=0
.param frames=66

.include $ROOT/benches/logic_delay.inc
.model dunmerge_logic_model d_cosim(simulation="$ROOT/build/dunmerge_logic_cosim.so" delay={logic_delay})
.include $ROOT/blocks/dunmerge.spice
.options klu

* supplies and references through their source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vreference reference 0 {vref}
rreference reference vref 50
vcommon common 0 {vcm}
rcommon common vcm 50

* clock and a reset pulse, 100 ps edges
vclock clock 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
rclock clock clk 50
vreset reset 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 1n 0 1.1n {vdd})
rreset reset rst_n 50

* differential input around vcm
vinput_p input_p 0 sin({vcm} {amplitude/2} {fin} 0 0 {phase})
rinput_p input_p vinp 50
vinput_n input_n 0 sin({vcm} {-amplitude/2} {fin} 0 0 {phase})
rinput_n input_n vinn 50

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
* The XSPICE bridges make ngspice lower trtol to 1 for the whole deck. 2 is the loosest
* setting whose figures the convergence study holds (Corners and crossings, Simulator settings).
set xtrtol=2
save dout5 dout4 dout3 dout2 dout1 dout0 dvalid vdd vcm vref reference xadc.trk xadc.trkb
+ xadc.cmpclk xadc.top1p xadc.top1n xadc.top2p xadc.top2n
+ xadc.xdac1.bot_p_ma xadc.xdac1.bot_n_ma xadc.xdac1.bot_p_mb xadc.xdac1.bot_n_mb
+ xadc.xdac2.bot_p_ma xadc.xdac2.bot_n_ma xadc.xdac2.bot_p_mb xadc.xdac2.bot_n_mb
+ vsupply#branch vreference#branch vcommon#branch
tran 500p 1650n

* write the pin levels of every frame's code
meas tran supply find v(vdd) at=1n
shell rm -f adc_codes.txt adc_charge.txt adc_gap.txt adc_timing.txt adc_plates.txt
let frame = 0
while frame < 66
  let at = frame*25n + 24n
  let dv = -1
  meas tran dv find v(dvalid) at=$&at
  meas tran b5 find v(dout5) at=$&at
  meas tran b4 find v(dout4) at=$&at
  meas tran b3 find v(dout3) at=$&at
  meas tran b2 find v(dout2) at=$&at
  meas tran b1 find v(dout1) at=$&at
  meas tran b0 find v(dout0) at=$&at
  echo "$&frame $&at $&b5 $&b4 $&b3 $&b2 $&b1 $&b0 $&dv" >> adc_codes.txt
  let frame = frame + 1
end

* write the charge drawn from each source over the recorded frames
let q_supply = integ(-vsupply#branch)
let q_reference = integ(-vreference#branch)
let q_common = integ(abs(vcommon#branch))
meas tran qs_start find q_supply at=50n
meas tran qs_end find q_supply at=1650n
meas tran qr_start find q_reference at=50n
meas tran qr_end find q_reference at=1650n
meas tran qc_start find q_common at=50n
meas tran qc_end find q_common at=1650n
echo "supply $&supply 50e-9 1650e-9 $&qs_start $&qs_end" >> adc_charge.txt
echo "reference 1.5 50e-9 1650e-9 $&qr_start $&qr_end" >> adc_charge.txt
echo "common 0.75 50e-9 1650e-9 $&qc_start $&qc_end" >> adc_charge.txt

* time the sampler opening, the pre-shift and the comparisons of every frame
* A plate's move is its last departure by 10 mV before the first comparison, because
* the sampler's turn-off kick can push a plate 10 mV off vcm for a moment.
let off_level = supply - 0.2
let move_1p7 = abs(v(xadc.xdac1.bot_p_ma) - v(vcm))
let move_1n7 = abs(v(xadc.xdac1.bot_n_ma) - v(vcm))
let move_1p6 = abs(v(xadc.xdac1.bot_p_mb) - v(vcm))
let move_1n6 = abs(v(xadc.xdac1.bot_n_mb) - v(vcm))
let move_2p7 = abs(v(xadc.xdac2.bot_p_ma) - v(vcm))
let move_2n7 = abs(v(xadc.xdac2.bot_n_ma) - v(vcm))
let move_2p6 = abs(v(xadc.xdac2.bot_p_mb) - v(vcm))
let move_2n6 = abs(v(xadc.xdac2.bot_n_mb) - v(vcm))
let top1 = v(xadc.top1p) - v(xadc.top1n)
let top2 = v(xadc.top2p) - v(xadc.top2n)
let droop = v(reference) - v(vref)
let half = supply/2
let frame = 2
while frame < 66
  let start = frame*25n + 5n
  let stop = frame*25n + 10n
  let t_gate_n = -1
  let t_gate_p = -1
  meas tran t_gate_n when v(xadc.trk)=0.2 fall=1 from=$&start
  meas tran t_gate_p when v(xadc.trkb)=$&off_level rise=1 from=$&start
  let first = 1
  foreach plate 1p7 1n7 1p6 1n6 2p7 2n7 2p6 2n6
    let t_move = -1
    meas tran t_move when move_$plate=0.01 rise=last from=$&start to=$&stop
    if t_move > 0 & t_move < first
      let first = t_move
    end
  end
  echo "$&frame $&t_gate_n $&t_gate_p $&first" >> adc_gap.txt

  * time the three comparisons, and read the vref droop at each and both plates 50 ps before
  let origin = frame*25n
  foreach cycle 1 2 3
    let search = origin + 3n + $cycle*5n
    let t_found = -1
    let v_found = -1
    let plate1_found = 9
    let plate2_found = 9
    meas tran t_found when v(xadc.cmpclk)=$&half rise=1 from=$&search
    if t_found > 0
      meas tran v_found find droop at=$&t_found
      let before = t_found - 50p
      meas tran plate1_found find top1 at=$&before
      meas tran plate2_found find top2 at=$&before
    end
    let t_cmp$cycle = t_found
    let droop$cycle = v_found
    let plate1_$cycle = plate1_found
    let plate2_$cycle = plate2_found
  end
  echo "$&frame $&plate1_1 $&plate2_1 $&plate1_2 $&plate2_2 $&plate1_3 $&plate2_3" >> adc_plates.txt

  * time each DAC's pre-shift into a quarter LSB of its value at cycle 1's comparison
  * The quarter LSB is a 64th of the pre-shift's own 16 LSB step in that frame.
  foreach dac 1 2
    let final = 0
    let held = 0
    let settle{$dac} = -1
    meas tran final find top{$dac} at=$&t_cmp1
    meas tran held find top{$dac} at=$&first
    let quarter = abs(final - held)/64
    let error = abs(top{$dac} - final)
    meas tran settle{$dac} when error=$&quarter fall=last from=$&first to=$&t_cmp1
  end
  echo "$&frame $&t_cmp1 $&t_cmp2 $&t_cmp3 $&droop1 $&droop2 $&droop3 $&settle1 $&settle2" >> adc_timing.txt
  let frame = frame + 1
end
rusage time
quit
.endc
.end
