* dunmerge logic delay for the converter benches
* The stock flow gave 0.394 ns at ss_100C_1v60 with a 5% derate from a rising
* comparator rail to a driver line after routing (rtl/flow.sh), with each line loaded by
* its DAC input stage and wire (24 fF), and moves by some 20 ps with each change of the
* logic. The co-simulated chain adds the input bridge's 10 ps and half of the output
* bridge's 140 ps rise to this delay, so 320 ps makes the chain 0.40 ns. A pre-shift
* line's 190 ps fall makes its chain 25 ps longer.
.param logic_delay=320p
* The logic must not be slower than the chain, which the flow holds it to.
.param logic_chain=400p
