# Routed logic timing
set results $::env(RESULTS)
set liberty_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set platform $::env(FLOW_HOME)/platforms/sky130hd

# Window edges from the buffers, in ns
# cmpclk falls 0.40 ns after the last decision at the earliest, and the rails reset
# 0.37 ns after cmpclk at the earliest. cmpclk falls 0.43 ns after clk at the latest.
# These are the extremes of buffers_timing over tt, ss_cold, ss_hot and ff_hot
# (rail_to_cmpclk_ps, rail_high_ps less rail_to_cmpclk_ps, clock_to_cmpclk_fall_ps),
# taken at both Liberty corners.
set cmpclk_stop 0.40
set rail_reset 0.37
set cmpclk_late 0.43

# Late derate, which the delay calculator's arc figures do not carry
set late_derate 1.05

proc load_routed {corners} {
    global results liberty_dir platform
    read_lef $platform/lef/sky130_fd_sc_hd.tlef
    read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
    define_corners {*}[dict keys $corners]
    dict for {corner file} $corners {
        read_liberty -corner $corner $liberty_dir/$file
    }
    read_db $results/6_final.odb
    read_sdc $results/6_final.sdc
    foreach corner [dict keys $corners] {
        read_spef -corner $corner $results/6_final.spef
    }
    set_propagated_clock [all_clocks]
}

proc worst_slack_of {kind} {
    set ends [find_timing_paths -path_delay $kind -sort_by_slack -group_path_count 1]
    if {[llength $ends] == 0} {
        error "no $kind path found"
    }
    return [tcl::mathfunc::min {*}[lmap end $ends {$end slack}]]
}

# Cells and pins by the name of their instances
proc cells_named {pattern} {
    set found [lsearch -all -inline -regexp [lmap cell [get_cells *] {get_full_name $cell}] $pattern]
    if {[llength $found] == 0} {
        error "no cell matches $pattern"
    }
    return [get_cells $found]
}

proc pins_named {pattern pin} {
    return [get_pins -of_objects [cells_named $pattern] -filter "name == $pin"]
}

# Take the latest or earliest arrival of one edge at each pin, in ns, from paths that the options select
proc arrival_at {pins edge kind options} {
    set result {}
    foreach pin $pins {
        set ends [find_timing_paths {*}$options -${edge}_to $pin -path_delay $kind -unconstrained]
        if {[llength $ends] == 0} {
            error "no path to [get_full_name $pin]"
        }
        lappend result [expr {[[lindex $ends 0] data_arrival_time] * 1e9}]
    }
    return $result
}

# Take one arc's delay in ns from the delay calculator
proc arc_delay {from to edges corner} {
    sta::redirect_string_begin
    report_dcalc -from $from -to $to -corner $corner -max -digits 4
    set text [sta::redirect_string_end]
    set start [string first "\n$edges\n" $text]
    if {$start < 0 || ![regexp -start $start {\nDelay = ([0-9]+\.[0-9]+)\n} $text -> delay]} {
        error "no $edges arc from [get_full_name $from] to [get_full_name $to]"
    }
    return $delay
}

# Check slack at both corners with the derate
if {$::env(STEP) == "slack"} {
    load_routed {slow sky130_fd_sc_hd__ss_100C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib}
    report_checks -path_delay max -group_path_count 3
    report_checks -path_delay min -group_path_count 3
    puts [format "flow_setup_slack_ns = %.3f" [expr {[worst_slack_of max] * 1e9}]]
    puts [format "flow_hold_slack_ns = %.3f" [expr {[worst_slack_of min] * 1e9}]]

    check_antennas
    exit
}

# Time each latch's set against the end of its set at one corner
# A latch holds itself once the gate that takes its output back has turned. That must
# come before its set gate lets go, when cmpclk's fall closes the window or the rail
# resets, whichever reaches the set gate first.
if {$::env(STEP) == "window"} {
    set corner $::env(CORNER)
    load_routed [dict create $corner [dict get {slow sky130_fd_sc_hd__ss_100C_1v60.lib
                                                fast sky130_fd_sc_hd__ff_n40C_1v95.lib} $corner]]
    set rails [get_ports {dp[*] dn[*]}]

    # Take each latch's set, from the rail to its keep gate turned
    # The loop's arcs are cut at the keep gate's input, which therefore ends the timed path.
    set latches [lmap cell [cells_named {/u_set$}] {string map {/u_set ""} [get_full_name $cell]}]
    set done {}
    set held_arrivals {}
    foreach latch $latches {
        set input [get_pins $latch/u_keep/B]
        set arrival [lindex [arrival_at $input rise max [list -rise_from $rails]] 0]
        set turn [arc_delay $input [get_pins $latch/u_keep/Y] {B ^ -> Y v} $corner]
        dict set done $latch [expr {$arrival + $turn * $late_derate}]
        dict set held_arrivals $latch $arrival
    }

    # Take the slot's change at the window latches after clk falls, and the windows' opening
    # A window must be open before the next cycle's earliest rail, 0.2 ns after clk rises
    # for cmpclk and 0.15 ns more for the rail. The slot is the latches' only data.
    report_worst_slack -max
    set half_period [expr {[get_property [get_clocks clk] period] / 2.0}]
    set earliest_rail [expr {2 * $half_period + 0.2 + 0.15}]
    set slot_change 1e9
    set window_ready 0
    foreach cell [cells_named {^u_open[1-3]b?/u_gate$}] {
        set data [get_pins -of_objects $cell -filter "name == D"]
        set output [get_pins -of_objects $cell -filter "name == Q"]
        foreach edge {rise fall} {
            set slot_change [expr {min($slot_change, [get_property $data arrival_min_$edge])}]
            set turn [arc_delay $data $output [dict get {rise {D ^ -> Q ^} fall {D v -> Q v}} $edge] $corner]
            set window_ready [expr {max($window_ready,
                [get_property $data arrival_max_$edge] + $turn * $late_derate)}]
        }
    }
    set slot_change [expr {$slot_change - $half_period}]

    # Take the end of each set, as the set gate's output rises
    # cmpclk falls and the rails reset at their earliest after the last decision. The
    # other rail's input is cut, since that rail stays low.
    set_disable_timing -from A -to Y [cells_named {^u_hi[1-3]_[0-2]/u_set$}]
    set_disable_timing -from B -to X [cells_named {/u_enable$}]
    set_input_delay $cmpclk_stop -clock clk [get_ports cmpclk]
    set_input_delay 0 -rise -clock clk $rails
    set_input_delay [expr {$cmpclk_stop + $rail_reset}] -fall -clock clk $rails
    report_worst_slack -max
    set set_time 0
    set set_end 1e9
    set held_slack 1e9
    dict for {latch time} $done {
        set end [get_property [get_pins $latch/u_set/Y] arrival_min_rise]
        set set_time [expr {max($set_time, $time)}]
        set set_end [expr {min($set_end, $end)}]
        set held_slack [expr {min($held_slack, $end - $time)}]
    }

    # Take each pre-shift line's hold against its driver's own rail input
    # The driver's latch input, on the keep gate's net, must be high before the rail, or
    # the window, lets go of the driver.
    foreach latch [lsearch -all -inline -regexp $latches {^u_(up1_[67]|dn2_[67])$}] {
        set time [dict get $held_arrivals $latch]
        set end [tcl::mathfunc::min {*}[lmap pin {A1 A2} {
            get_property [get_pins $latch/u_drive/$pin] arrival_min_fall}]]
        set held_slack [expr {min($held_slack, $end - $time)}]
    }

    puts [format "decision_set_%s_ns = %.3f" $corner $set_time]
    puts [format "set_end_%s_ns = %.3f" $corner $set_end]
    puts [format "held_slack_%s_ns = %.3f" $corner $held_slack]
    puts [format "slot_change_%s_ns = %.3f" $corner $slot_change]
    puts [format "window_ready_slack_%s_ns = %.3f" $corner [expr {$earliest_rail - $window_ready}]]
    puts [format "slot_after_cmpclk_%s_ns = %.3f" $corner [expr {$slot_change - $cmpclk_late}]]
    exit
}

# Time the rails at the slow corner and write its SDF
load_routed {slow sky130_fd_sc_hd__ss_100C_1v60.lib}
write_sdf -divider . $::env(SDF)
write_verilog $::env(NETLIST)
set rails [get_ports {dp[*] dn[*]}]
set lines [get_ports {up1[*] dn1[*] up2[*] dn2[*]}]

# Take the live rail-to-line path
set live 0
foreach end [find_timing_paths -rise_from $rails -to $lines -path_delay max -group_path_count 100] {
    set live [expr {max($live, [$end data_arrival_time])}]
}
if {$live == 0} {
    error "no rail-to-line path found"
}
report_checks -rise_from $rails -to $lines -fields {slew cap fanout}
puts [format "rail_to_line_ns = %.3f" [expr {$live * 1e9}]]

# Report each rail's routed load, pins and wire
proc net_load {name} {
    sta::redirect_string_begin
    report_net -digits 5 $name
    set text [sta::redirect_string_end]
    if {![regexp {Total capacitance: ([0-9.]+)-([0-9.]+)} $text -> low high]} {
        error "no capacitance of net $name"
    }
    return [expr {max($low, $high) * 1000.0}]
}
foreach name {dp[0] dp[1] dp[2] dn[0] dn[1] dn[2] cmpclk} {
    puts [format "load_%s_ff = %.1f" [string map {[ "" ] ""} $name] [net_load $name]]
}

# Report the lines' output transitions
set rise 0
set fall 0
foreach line $lines {
    set rise [expr {max($rise, [get_property $line slew_max_rise])}]
    set fall [expr {max($fall, [get_property $line slew_max_fall])}]
}
puts [format "line_rise_transition_ns = %.3f" $rise]
puts [format "line_fall_transition_ns = %.3f" $fall]

# Time the decisions from clk
# cmpclk rises at most 0.5 ns after clk, and a rail at most 1.5 ns after cmpclk (the
# comparator delay limit). Only a rail's rising edge is a decision, since a rail falls
# only while its comparator resets.
set_input_delay 2.0 -clock clk -rise $rails

# Take cycles 1 and 2 out of the single-cycle check to the code registers
# Those latches set one and two periods before the falling edge that ends cycle 3, the
# only edge at which the counts capture, so their setup spans three and two periods.
# Cycle 3's decisions meet decided3 at the fall that follows the rail.
# Latches are named by cycle and comparator bit (u_hi1_0 is cycle 1's low threshold).
proc decision_holds {pattern} {
    set found [lmap pin [get_pins -of_objects [get_cells *] -filter "direction == output"] {
        if {![regexp $pattern [get_full_name $pin]]} continue
        set pin
    }]
    if {[llength $found] == 0} {
        error "no decision latch output matches $pattern"
    }
    return $found
}
set count1 [cells_named {^count1\[}]
set count2 [cells_named {^count2\[}]
set cycle1 [decision_holds {^u_hi1_[0-2]/u_hold/Y$}]
set cycle2 [decision_holds {^u_hi2_[0-2]/u_hold/Y$}]
set cycle3 [decision_holds {^u_hi3_[0-2]/u_hold/Y$}]
set_multicycle_path 3 -setup -through $cycle1 -to $count1
set_multicycle_path 2 -hold -through $cycle1 -to $count1
set_multicycle_path 2 -setup -through $cycle2 -to $count2
set_multicycle_path 1 -hold -through $cycle2 -to $count2

set decided3 [cells_named {^decided3\[}]
set code_inputs [get_pins -of_objects [concat $count1 $count2 $decided3] -filter "name == D"]
set ends [find_timing_paths -rise_from $rails -through [concat $cycle1 $cycle2 $cycle3] -to $code_inputs -path_delay max -group_path_count 100]
if {[llength $ends] == 0} {
    error "no decision-to-register path found"
}
set code_slack [tcl::mathfunc::min {*}[lmap end $ends {$end slack}]]
report_checks -rise_from $rails -through [concat $cycle1 $cycle2 $cycle3] -to $code_inputs -group_path_count 4
puts [format "decision_to_code_slack_ns = %.3f" [expr {$code_slack * 1e9}]]
