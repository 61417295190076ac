# Column logic through the stock flow

package require Tcl 8.6

namespace eval flow {
    variable here [file dirname [file normalize [info script]]]
    variable corners {slow fast}
}

proc flow::read_text {path} {
    if {![file readable $path]} {
        error "flow: no report at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Count the violations left by detailed routing, from its log
proc flow::route_violations {path} {
    set count ""
    set complete 0
    set number 0
    foreach line [split [flow::read_text $path] "\n"] {
        incr number
        if {[string first "Number of violations" $line] >= 0} {
            if {![regexp {Number of violations = (\d+)\.?\s*$} $line -> count]} {
                error "flow: $path line $number is not a violation count: $line"
            }
            set complete 0
        } elseif {[string first "Complete detail routing" $line] >= 0} {
            set complete 1
        }
    }
    if {$count eq ""} {
        error "flow: $path holds no violation count"
    }
    if {!$complete} {
        error "flow: $path ends before detailed routing completes"
    }
    return [scan $count %d]
}

# Read the worst slack of each corner and check, over all path groups
proc flow::corner_slacks {path} {
    set slacks [dict create]
    set section {}
    set number 0
    foreach line [split [flow::read_text $path] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [regexp {^-+$} $line] || [regexp {^Group\s+Slack$} $line]} {
            continue
        }
        if {[regexp {^corner (\S+) (setup|hold)$} $line -> corner check]} {
            set section [list $corner $check]
            continue
        }
        if {$section eq {} || ![regexp {^\S.*\s(-?\d+\.\d+)$} $line -> slack]} {
            error "flow: $path line $number is not a slack: $line"
        }
        if {![dict exists $slacks {*}$section] || $slack < [dict get $slacks {*}$section]} {
            dict set slacks {*}$section $slack
        }
    }
    return $slacks
}

# Gather the judged figures: violations, and the worst slack over the corners
proc flow::figures {route_log slack_report {corners {slow fast}}} {
    set violations [flow::route_violations $route_log]
    set slacks [flow::corner_slacks $slack_report]
    set setup {}
    set hold {}
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $slacks $corner $check]} {
                error "flow: $slack_report has no $check slack at the $corner corner"
            }
        }
        lappend setup [dict get $slacks $corner setup]
        lappend hold [dict get $slacks $corner hold]
    }
    return [dict create route_violations $violations \
        setup_slack_ns [tcl::mathfunc::min {*}$setup] \
        hold_slack_ns [tcl::mathfunc::min {*}$hold] \
        corners $slacks]
}

# Read the size of the routed stripe from the final metrics and DEF
proc flow::design {metrics def} {
    set text [flow::read_text $metrics]
    set keys {
        cells finish__design__instance__count__stdcell
        cell_area_um2 finish__design__instance__area__stdcell
        core_area_um2 finish__design__core__area
        utilization finish__design__instance__utilization
    }
    set design [dict create]
    foreach {name key} $keys {
        if {![regexp "\"$key\":\\s*(\[-+0-9.eE\]+)" $text -> value]
            || ![string is double -strict $value]} {
            error "flow: $metrics has no $key"
        }
        dict set design $name $value
    }

    set text [flow::read_text $def]
    if {![regexp {UNITS DISTANCE MICRONS (\d+)} $text -> units]
        || ![regexp {DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)} $text -> x0 y0 x1 y1]} {
        error "flow: $def has no die area"
    }
    dict set design width_um [expr {double($x1 - $x0) / $units}]
    dict set design height_um [expr {double($y1 - $y0) / $units}]
    return $design
}

proc flow::fail {message} {
    puts stderr $message
    exit 1
}

proc flow::run {} {
    variable here
    variable corners
    set root [file dirname $here]
    set work [file join $root build flow]
    set config [file join $here config.mk]

    # Check the tools
    if {![info exists ::env(FLOW_HOME)] || ![file exists [file join $::env(FLOW_HOME) Makefile]]} {
        flow::fail "flow: FLOW_HOME does not hold the stock ORFS flow"
    }
    foreach tool {make yosys openroad klayout} {
        if {[auto_execok $tool] eq ""} {
            flow::fail "flow: $tool is missing on this machine"
        }
    }

    # Start from an empty work folder
    file delete -force $work
    file mkdir $work
    set log_path [file join $work make.log]

    # Run the flow, echoing its stages
    set command [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work]
    puts "flow: [join $command]"
    flush stdout
    set start [clock milliseconds]
    set log [open $log_path w]
    set pipe [open |[concat $command [list 2>@1]] r]
    while {[gets $pipe line] >= 0} {
        puts $log $line
        if {[regexp {^Running \S+, stage (\S+)} $line -> stage]} {
            puts "flow: stage $stage"
            flush stdout
        }
    }
    close $log
    if {[catch {close $pipe} message]} {
        puts stderr "flow: the flow failed, last lines of $log_path:"
        set lines [split [string trimright [flow::read_text $log_path]] "\n"]
        puts stderr [join [lrange $lines end-30 end] "\n"]
        flow::fail "flow: make failed: $message"
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    # Read the routed design's reports
    set stem [file join ihp-sg13g2 column_logic base]
    set logs [file join $work logs $stem]
    set reports [file join $work reports $stem]
    set results [file join $work results $stem]
    if {[catch {
        set figures [flow::figures [file join $logs 5_2_route.log] \
            [file join $reports 6_corner_slack.rpt] $corners]
        set design [flow::design [file join $logs 6_report.json] [file join $results 6_final.def]]
    } message]} {
        flow::fail $message
    }

    # Print the figures
    foreach corner $corners {
        puts [format "flow: %s corner, worst setup slack %.4f ns, worst hold slack %.4f ns" $corner \
            [dict get $figures corners $corner setup] [dict get $figures corners $corner hold]]
    }
    puts "route_violations = [dict get $figures route_violations]"
    puts "setup_slack_ns = [dict get $figures setup_slack_ns]"
    puts "hold_slack_ns = [dict get $figures hold_slack_ns]"
    puts "cells = [dict get $design cells]"
    puts [format "cell_area_um2 = %.1f" [dict get $design cell_area_um2]]
    puts [format "core_area_um2 = %.1f" [dict get $design core_area_um2]]
    puts [format "utilization_pct = %.1f" [expr {100.0 * [dict get $design utilization]}]]
    puts [format "stripe_width_um = %.2f" [dict get $design width_um]]
    puts [format "stripe_height_um = %.2f" [dict get $design height_um]]
    puts [format "flow_time_s = %.0f" $seconds]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    flow::run
}
