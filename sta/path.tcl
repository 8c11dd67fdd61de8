# ---------------------------------------------------------------------------
# path.tcl
# Fanout-of-two path timed in OpenSTA
# ---------------------------------------------------------------------------

# The variables path_liberty, path_netlist, path_corner and path_transitions
# (a list of {variant launch transition_ps}) are set by the driver that
# chain.cpp writes. Result lines start with tact_path and are in ps.

proc path_fail {message} {
    puts "tact_path error $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
read_liberty $path_liberty
read_verilog $path_netlist
link_design paths
set_cmd_units -time ps -capacitance fF

if {[llength [get_ports -quiet tie_one]] == 1} {
    set_case_analysis 1 [get_ports tie_one]
}
if {[llength [get_ports -quiet tie_zero]] == 1} {
    set_case_analysis 0 [get_ports tie_zero]
}

# ---------------------------------------------------------------------------
# Input transitions
# ---------------------------------------------------------------------------
set variants {}
foreach entry $path_transitions {
    lassign $entry variant launch transition
    if {$transition <= 0} { path_fail "variant $variant: $launch input transition $transition is not positive" }
    set_input_transition -$launch $transition [get_ports path_${variant}_in]
    if {[lsearch -exact $variants $variant] < 0} { lappend variants $variant }
}

# ---------------------------------------------------------------------------
# Arrivals
# ---------------------------------------------------------------------------
foreach variant $variants {
    foreach launch {rise fall} {
        sta::redirect_string_begin
        set failed [catch {
            report_checks -unconstrained -path_delay max -${launch}_from [get_ports path_${variant}_in] \
                -to [get_ports path_${variant}_out] -digits 6 -no_line_splits
        } message]
        set text [sta::redirect_string_end]
        if {$failed} { path_fail "variant $variant: report_checks failed: $message" }

        set arrivals [regexp -all -inline -line {^\s*(-?[0-9]+\.[0-9]+)\s+data arrival time\s*$} $text]
        if {[llength $arrivals] != 2} {
            path_fail "variant $variant: $launch launch has [expr {[llength $arrivals] / 2}] arrival lines"
        }
        puts [format "tact_path arrival %s %s %.6f" $variant $launch [lindex $arrivals 1]]
    }
}
puts "tact_path done"
