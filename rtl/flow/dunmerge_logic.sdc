# dunmerge logic constraints
current_design dunmerge_logic

# Clock, with the registers on its falling edge
create_clock -name clk -period 5.0 [get_ports clk]

# Ports
set rails [get_ports {dp[*] dn[*]}]
set lines [get_ports {up1[*] dn1[*] up2[*] dn2[*]}]
source [file join $::env(DUNMERGE_ROOT) rtl flow dunmerge_loads.tcl]
set_input_delay 0.5 -clock clk [get_ports rst_n]

# Settle trk, the code and the lines, which leave on the falling edge, by the next rising edge
set_output_delay 0 -clock clk [get_ports {trk dout[*] dvalid up1[*] dn1[*] up2[*] dn2[*]}]

# Time the slot's way to the lines against the rails alone
# A slot moves a line only together with a rail, and the comparators keep the rails
# low until cmpclk has risen.
set slot_registers [lmap cell [get_cells *] {
    if {![regexp {^slot\[} [get_full_name $cell]]} continue
    set cell
}]
if {[llength $slot_registers] != 5} {
    error "found [llength $slot_registers] slot registers of 5"
}
set_false_path -from $slot_registers -to $lines

# Give the clear two periods to reach the lines
# The clear leaves on the falling edge that starts tracking, and the lines need only be
# in place when the samplers open two periods later, since hold keeps every plate at
# vcm until then.
set clear_register [lmap cell [get_cells *] {
    if {![regexp {^clear(\$|\[|$)} [get_full_name $cell]]} continue
    set cell
}]
if {[llength $clear_register] != 1} {
    error "found [llength $clear_register] clear registers of 1"
}
set_multicycle_path 2 -setup -from $clear_register -to $lines
set_multicycle_path 1 -hold -from $clear_register -to $lines

# Derate both corners by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Take the converter benches' rail-to-line chain
# It is d_cosim's delay with the input bridge's delay and half the output bridge's edge.
set include_file [file join $::env(DUNMERGE_ROOT) benches logic_delay.inc]
set handle [open $include_file]
set text [read $handle]
close $handle
if {![regexp -line {^\.param logic_chain=([0-9.]+)p\s*$} $text -> logic_chain_ps]} {
    error "no logic_chain parameter in $include_file"
}
set logic_delay_ns [expr {$logic_chain_ps / 1000.0}]

# Rail to line, through the live rail or the decision latch
# The rails carry no clock, so only their rising edge, the decision, is timed. The
# limit is the architecture's 0.5 ns, or the converter benches' chain if that is shorter.
set rail_to_line_ns [expr {min(0.5, $logic_delay_ns)}]
set_max_delay $rail_to_line_ns -rise_from $rails -to $lines

# Latch gates, by the name of their instances
# The encoder keeps the high decisions (u_hi1_0 is cycle 1's low threshold), and every
# line is a latch of its own with a driver, the pre-shift lines among them.
proc gates_named {pattern count} {
    set found [lmap cell [get_cells *] {
        if {![regexp $pattern [get_full_name $cell]]} continue
        set cell
    }]
    if {[llength $found] != $count} {
        error "found [llength $found] gates matching $pattern of $count"
    }
    return $found
}
set plain_latches {^u_(up1_[2-5]|dn1_[0-7]|up2_[0-7]|dn2_[2-5])}
set release_latches {^u_(up1_[67]|dn2_[67])}

# Break each latch's loop at its keep gate
# OpenSTA would otherwise cut the loop at an arc of its own choosing, which can be the
# set arc. A set then reaches its line through timed gates alone.
set_disable_timing -from B -to Y [gates_named {/u_keep$} 35]

# Drop a rising rail's paths through a clearing latch output
# A latch's held output falls, and a plain line falls or a pre-shift line rises, only
# on a clear.
set_false_path -rise_from $rails -fall_through \
    [get_pins -of_objects [concat [gates_named {/u_hold$} 35] \
        [gates_named "$plain_latches/u_drive\$" 22]] -filter "name == Y"]
set_false_path -rise_from $rails -rise_through \
    [get_pins -of_objects [gates_named "$release_latches/u_drive\$" 4] -filter "name == Y"]

# Keep every latch, line driver and the gates that feed them as written
# The resizer would otherwise size the set gates up onto the rails and buffer the
# loops, which are untimed once cut, and a latch would then no longer turn within the
# rail's shortest high time. The line drivers, the window latches, the clear's
# inverter and the rails' inverters and quiet gates share the latches' nets or the
# rails, which the resizer cannot keep while it buffers them or moves their pins.
set latch_gates [concat [gates_named {/u_set$} 35] [gates_named {/u_hold$} 35] \
    [gates_named {/u_keep$} 35] [gates_named {/u_drive$} 26] [gates_named {/u_enable$} 26] \
    [gates_named {^u_active$} 1] \
    [gates_named {^u_(dp|dn)[0-2]_n$} 6] [gates_named {^u_open[1-3]b?/u_gate$} 5] \
    [gates_named {^u_quiet/u_(high|low|busy)$} 3]]
set_dont_touch $latch_gates
set_dont_touch [get_nets -of_objects [get_pins -of_objects $latch_gates -filter "direction == output"]]

# Drop a rising rail's paths through the other rail's inverse
# A comparator raises one rail at most, so a latch's own rail is low whenever the
# other rail rises, and the latch does not set.
set_false_path -rise_from $rails -through [concat \
    [get_pins -of_objects [gates_named {^u_hi[1-3]_[0-2]/u_set$} 9] -filter "name == A"] \
    [get_pins -of_objects [gates_named {/u_enable$} 26] -filter "name == B"]]
