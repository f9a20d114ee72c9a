# dunmerge logic port loads and input edges

# Take each rail's edge from the comparator's output stage at its routed load
# comparator_delay gives a 106 ps rise (10-90%) at ss_cold into 50 fF, and the largest
# routed rail carries 68 fF with the wire between the blocks.
set rail_transition 0.15
set_input_transition 0.1 [all_inputs]
set_input_transition $rail_transition [get_ports {dp[*] dn[*]}]

# Load each line with its DAC input stage (12.4 fF of gate and 6.7 fF of the DAC's own
# wiring, from its extraction) and 5 fF of wire between the blocks
set_load 0.024 [get_ports {up1[*] dn1[*] up2[*] dn2[*]}]

# Load trk with the buffers' retiming flop (3 fF) and its wire (20 fF)
set_load 0.023 [get_ports trk]

# Load the code with the output pin buffers' first stage (2 fF) and wire (10 fF)
set_load 0.012 [get_ports {dout[*] dvalid}]
