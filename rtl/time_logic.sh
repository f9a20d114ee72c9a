#!/usr/bin/env bash
# Logic rail-to-line timing
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/timing}
export LIBERTY=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
test -f "$LIBERTY" || { echo "missing Liberty $LIBERTY"; exit 1; }
rm -rf "$out" && mkdir -p "$out" && cd "$out"

# Write the constraints shared by sizing and timing
# Rails are low in reset, so a decision is a rising rail. Its falling edge is the
# comparator's reset, which the held decision covers. Each latch's loop is cut at its
# keep gate, and the other rail's inverse and a clearing latch output are dropped, as
# in the flow's constraints.
cat > constraints.tcl <<EOF
set rails [get_ports {dp[*] dn[*]}]
set lines [get_ports {up1[*] dn1[*] up2[*] dn2[*]}]
source $root/rtl/flow/dunmerge_loads.tcl
set_max_delay 0.5 -rise_from \$rails -to \$lines
set_disable_timing -from B -to Y [get_cells -hierarchical *u_keep]
set_false_path -rise_from \$rails -through [concat [get_pins -hierarchical u_hi*u_set/A] \\
    [get_pins -hierarchical *u_enable/B]]
set_false_path -rise_from \$rails -fall_through [get_pins -hierarchical *u_hold/Y]
EOF

# Synthesise
# The kit's cells are read as black boxes first, since the latches and line drivers
# are written as kit gates.
echo "synthesising rtl/dunmerge_logic.sv"
cat > synth.ys <<EOF
read_liberty -lib $LIBERTY
read_slang $root/rtl/dunmerge_logic.sv
synth -top dunmerge_logic
dfflibmap -dont_use *lpflow* -liberty $LIBERTY
abc -D 500 -dont_use *lpflow* -liberty $LIBERTY
opt_clean -purge
write_verilog -noattr mapped.v
EOF
yosys -q -l synth.log synth.ys > /dev/null

# Size the gates
# abc leaves single-strength gates on lines of 15 fF and more, so the resizer sizes
# and buffers them against the constraint, with no wires, as the stock flow will.
# A second pass with the rails as a clock also sizes the paths through latch enables.
echo "sizing at ss_100C_1v60"
cat > size.tcl <<EOF
read_lef $cells/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $cells/lef/sky130_fd_sc_hd.lef
read_liberty $LIBERTY
read_verilog mapped.v
link_design dunmerge_logic
source constraints.tcl
set_dont_use [get_lib_cells *lpflow*]
set_wire_rc -resistance 1e-4 -capacitance 1e-4
repair_design
repair_timing -setup
create_clock -name rails -period 10 -waveform {0 5} \$rails
set_propagated_clock [all_clocks]
set_output_delay 9.5 -clock rails \$lines
set_false_path -fall_from [get_clocks rails]
repair_timing -setup
write_verilog sized.v
EOF
openroad -no_splash -exit size.tcl > size.log 2>&1 || { tail -20 size.log; exit 1; }

# Time every line in OpenSTA
# A line that a rail reaches without a latch is set through that live rail, and
# the latch only keeps it after the rail resets. The line moves with the earlier of
# the two, so its live path bounds it and is the figure. OpenSTA follows a latch
# enable to Q only from a clock, so a line that the rails reach only through a
# latch enable is timed with the rails as a propagated clock.
echo "timing at ss_100C_1v60"
cat > time.tcl <<'EOF'
read_liberty $::env(LIBERTY)
read_verilog sized.v
link_design dunmerge_logic
source constraints.tcl

# Take lines set through live rails
set figures {}
foreach line $lines {
    set ends [find_timing_paths -rise_from $rails -to $line -path_delay max]
    if {[llength $ends] > 0} {
        dict set figures [get_full_name $line] [expr {[[lindex $ends 0] data_arrival_time] * 1e9}]
    }
}
set live [dict size $figures]
if {$live > 0} {
    report_checks -rise_from $rails -to $lines
}

# Take the remaining lines through latch enables
create_clock -name rails -period 10 -waveform {0 5} $rails
set_propagated_clock [all_clocks]
set_output_delay 0 -clock rails $lines
set_false_path -fall_from [get_clocks rails]
set latched {}
foreach line $lines {
    if {[dict exists $figures [get_full_name $line]]} {
        continue
    }
    set ends [find_timing_paths -rise_from [get_clocks rails] -to $line -path_delay max]
    if {[llength $ends] > 0} {
        dict set figures [get_full_name $line] [expr {[[lindex $ends 0] data_arrival_time] * 1e9}]
        lappend latched $line
    }
}
if {[llength $latched] > 0} {
    report_checks -rise_from [get_clocks rails] -to $latched -format full_clock_expanded
}

# Take the time at which held decisions reach the lines
# A line that also follows a live rail can dip if the rail resets before this time.
set latch_outputs [get_pins -of_objects [get_cells -filter "ref_name =~ *dl*"] -filter "direction == output"]
set held 0
if {[llength $latch_outputs] > 0} {
    foreach end [find_timing_paths -through $latch_outputs -to $lines -path_delay max] {
        set held [expr {max($held, [$end data_arrival_time] * 1e9)}]
    }
}

# Report the worst line
if {[dict size $figures] == 0} {
    puts "no rail-to-line path found"
    exit 1
}
puts "lines timed: $live through live rails, [llength $latched] through latch enables"
puts [format "held_to_line_ns = %.3f" $held]
puts [format "rail_to_line_ns = %.3f" [tcl::mathfunc::max {*}[dict values $figures]]]
EOF
sta -no_splash -exit time.tcl | tee time.log
grep -q '^rail_to_line_ns = [0-9.]*$' time.log || { echo "no rail_to_line_ns figure"; exit 1; }
