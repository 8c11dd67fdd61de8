# ---------------------------------------------------------------------------
# ring_chain.tcl
# Opened ring chains timed in OpenSTA
# ---------------------------------------------------------------------------

# The variables ring_liberty, ring_netlist, ring_corner, ring_rings, ring_loads,
# ring_tolerance and ring_iterations are set by the driver that chain.cpp writes.
# Result lines start with tact_ring and are in ps and fF.

proc ring_fail {message} {
    puts "tact_ring error $message"
    exit 1
}

proc ring_opposite {edge} {
    if {$edge eq "rise"} { return fall }
    return rise
}

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
read_liberty $ring_liberty
read_verilog $ring_netlist
link_design ring_chains
set_cmd_units -time ps -capacitance fF

if {[llength [get_ports -quiet tie_one]] == 1} {
    set_case_analysis 1 [get_ports tie_one]
}
if {[llength [get_ports -quiet tie_zero]] == 1} {
    set_case_analysis 0 [get_ports tie_zero]
}

# ---------------------------------------------------------------------------
# Arc selection
# ---------------------------------------------------------------------------
# OpenSTA 3.1 merges into a pin's slew every arc that ends there, also the arcs
# from tied pins and the when arcs that case analysis rules out, so each of
# them is disabled and exactly one arc from the ring input must remain.
foreach ring $ring_rings {
    lassign $ring name cell input output stages
    set conditions {}
    for {set index 1} {$index <= $stages + 1} {incr index} {
        if {$index <= $stages} {
            set instance ${name}_s$index
        } else {
            set instance ${name}_load
        }
        set enabled 0
        foreach edge [get_timing_edges -to [get_pins $instance/$output]] {
            set from [get_name [$edge from_pin]]
            if {$from ne $input || [$edge is_disabled_constant]} {
                set_disable_timing $edge
            } else {
                incr enabled
                set condition [$edge cond]
            }
        }
        if {$enabled != 1} {
            ring_fail "ring $name at $ring_corner: $instance has $enabled enabled arcs from $input to $output"
        }
        if {$condition eq ""} { set condition "-" }
        lappend conditions $condition
    }
    if {[llength [lsort -unique $conditions]] != 1} {
        ring_fail "ring $name at $ring_corner: stages select different arcs: [lsort -unique $conditions]"
    }
    puts "tact_ring arc $name [string map {{ } {}} [lindex $conditions 0]]"
    set_input_delay 0 [get_ports ${name}_in]
}

# ---------------------------------------------------------------------------
# One launch
# ---------------------------------------------------------------------------
# Returns a list of stages, each {in_edge out_edge delay in_slew out_slew load
# arrival}, from the full path report of the chain.
proc ring_time_launch {name stages launch input_transition} {
    sta::redirect_string_begin
    set failed [catch {
        report_checks -unconstrained -path_delay max -${launch}_from [get_ports ${name}_in] \
            -to [get_ports ${name}_out] -fields {capacitance slew} -digits 6 -no_line_splits
    } message]
    set text [sta::redirect_string_end]
    if {$failed} { ring_fail "ring $name: report_checks failed: $message" }

    set number {-?[0-9]+\.[0-9]+}
    set pattern "^\\s*($number)\\s+($number)\\s+($number)\\s+($number)\\s+(\\^|v)\\s+(\\S+)\\s+\\("
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp $pattern $line -> load slew delay arrival mark pin]} {
            set edge [expr {$mark eq "^" ? "rise" : "fall"}]
            dict set found $pin [list $load $slew $delay $arrival $edge]
        }
    }

    set result {}
    set previous_slew $input_transition
    set previous_edge $launch
    for {set index 1} {$index <= $stages} {incr index} {
        set pin ${name}_s$index/[lindex [ring_pins $name] 1]
        if {![dict exists $found $pin]} {
            ring_fail "ring $name: no $launch launch arrival at $pin"
        }
        lassign [dict get $found $pin] load slew delay arrival edge
        if {$edge ne [ring_opposite $previous_edge]} {
            ring_fail "ring $name: stage $index does not invert ($previous_edge to $edge)"
        }
        lappend result [list $previous_edge $edge $delay $previous_slew $slew $load $arrival]
        set previous_slew $slew
        set previous_edge $edge
    }
    return $result
}

proc ring_pins {name} {
    global ring_pin_map
    return [dict get $ring_pin_map $name]
}

# ---------------------------------------------------------------------------
# Iteration of the input transition
# ---------------------------------------------------------------------------
set ring_pin_map [dict create]
foreach ring $ring_rings {
    lassign $ring name cell input output stages
    dict set ring_pin_map $name [list $input $output]
}

foreach ring $ring_rings {
    lassign $ring name cell input output stages
    set port [get_ports ${name}_in]

    # Start from a step, which the first pass replaces
    set transition [dict create rise 0.0 fall 0.0]
    set converged 0
    for {set iteration 1} {$iteration <= $ring_iterations} {incr iteration} {
        set passes [dict create]
        foreach launch {rise fall} {
            if {[dict exists $ring_loads $launch]} {
                uplevel #0 [list source [dict get $ring_loads $launch]]
            }
            set_input_transition -rise [dict get $transition rise] $port
            set_input_transition -fall [dict get $transition fall] $port
            dict set passes $launch [ring_time_launch $name $stages $launch [dict get $transition $launch]]
        }

        # The edge that leaves the last stage re-enters the first in the ring
        set next [dict create]
        foreach launch {rise fall} {
            set last [lindex [dict get $passes $launch] end]
            dict set next [lindex $last 1] [lindex $last 4]
        }
        set converged 1
        foreach edge {rise fall} {
            set old [dict get $transition $edge]
            set new [dict get $next $edge]
            if {$old <= 0.0 || abs($new - $old) >= $ring_tolerance * $old} { set converged 0 }
        }
        if {$converged} { break }
        set transition $next
    }
    if {!$converged} {
        ring_fail "ring $name at $ring_corner: input transition did not converge in $ring_iterations iterations"
    }

    # Results of the converged pass
    set period 0.0
    foreach launch {rise fall} {
        set index 0
        foreach stage [dict get $passes $launch] {
            incr index
            lassign $stage in_edge out_edge delay in_slew out_slew load arrival
            puts [format "tact_ring stage %s %s %d %s %s %.6f %.6f %.6f %.6f %.6f" $name $launch $index \
                      $in_edge $out_edge $delay $in_slew $out_slew $load $arrival]
        }
        set end_arrival [lindex [dict get $passes $launch] end 6]
        puts [format "tact_ring launch %s %s %.6f %.6f" $name $launch $end_arrival [dict get $transition $launch]]
        set period [expr {$period + $end_arrival}]
    }
    puts [format "tact_ring ring %s %.6f %d" $name $period $iteration]
}
puts "tact_ring done"
