# Tests of the flow's report parsing

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}
set here [file dirname [file normalize [info script]]]
source [file join $here .. flow column_logic.tcl]

# Write the test reports under build/
set folder [file normalize [file join $here .. build tests flow]]
file mkdir $folder
configure -tmpdir $folder

set route_log {[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 184 violations.
[INFO DRT-0199]   Number of violations = 184.
[INFO DRT-0195] Start 3rd guides tiles iteration.
    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
Total wire length = 12171 um.
}

# The fast corner's hold slack is negative, so a lost sign shows too
set slack_report {corner slow setup
Group                                    Slack
----------------------------------------------
asynchronous                            1.7316
path delay                              0.6895
clk                                     0.4292

corner slow hold
Group                                    Slack
----------------------------------------------
asynchronous                            0.4525
clk                                     0.1611

corner fast setup
Group                                    Slack
----------------------------------------------
asynchronous                            2.5167
path delay                              0.8771
clk                                     2.4165

corner fast hold
Group                                    Slack
----------------------------------------------
asynchronous                            0.2636
clk                                    -0.0123
}

set metrics {{
  "finish__design__instance__count__stdcell": 410,
  "finish__design__instance__area__stdcell": 5969.4,
  "finish__design__core__area": 8954.07,
  "finish__design__instance__utilization": 0.6667
}}

set def {VERSION 5.8 ;
DESIGN column_logic ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 2520 ) ( 24640 401940 ) ;
}

test figures-1 {a known report gives its violations and worst slacks} -body {
    set found [flow::figures [makeFile $route_log route.log] [makeFile $slack_report slack.rpt]]
    list [dict get $found route_violations] [dict get $found setup_slack_ns] [dict get $found hold_slack_ns]
} -result {3 0.4292 -0.0123}

test figures-2 {each corner keeps its own setup and hold slack} -body {
    set found [flow::figures [makeFile $route_log route.log] [makeFile $slack_report slack.rpt]]
    dict get $found corners
} -result {slow {setup 0.4292 hold 0.1611} fast {setup 0.8771 hold -0.0123}}

test figures-3 {a missing slack report fails} -body {
    flow::figures [makeFile $route_log route.log] [file join $folder absent.rpt]
} -returnCodes error -match glob -result {flow: no report at*absent.rpt}

test figures-4 {a missing routing log fails} -body {
    flow::figures [file join $folder absent.log] [makeFile $slack_report slack.rpt]
} -returnCodes error -match glob -result {flow: no report at*absent.log}

test figures-5 {a garbled slack fails} -body {
    set garbled [string map {"0.1611" "0.16x1"} $slack_report]
    flow::figures [makeFile $route_log route.log] [makeFile $garbled garbled.rpt]
} -returnCodes error -match glob -result {*line 12 is not a slack: clk*0.16x1}

test figures-6 {a report without paths fails} -body {
    set garbled [string map {"clk                                     2.4165" "No paths found."} $slack_report]
    flow::figures [makeFile $route_log route.log] [makeFile $garbled nopaths.rpt]
} -returnCodes error -match glob -result {*is not a slack: No paths found.}

test figures-7 {a corner left out fails} -body {
    set short [lindex [split [string map {"corner fast setup" "\x01"} $slack_report] "\x01"] 0]
    flow::figures [makeFile $route_log route.log] [makeFile $short short.rpt]
} -returnCodes error -result "flow: [file join $folder short.rpt] has no setup slack at the fast corner"

test figures-8 {a garbled violation count fails} -body {
    set garbled [string map {"= 3." "= three."} $route_log]
    flow::figures [makeFile $garbled garbled.log] [makeFile $slack_report slack.rpt]
} -returnCodes error -match glob -result {*line 6 is not a violation count*}

test figures-9 {a routing log that stops before the end fails} -body {
    set cut [string map {"Complete detail routing" "Start 4th guides tiles iteration"} $route_log]
    flow::figures [makeFile $cut cut.log] [makeFile $slack_report slack.rpt]
} -returnCodes error -match glob -result {*ends before detailed routing completes}

test figures-10 {a routing log without a count fails} -body {
    flow::figures [makeFile "Total wire length = 12171 um.\n" empty.log] [makeFile $slack_report slack.rpt]
} -returnCodes error -match glob -result {*holds no violation count}

test design-1 {the stripe's size comes from the metrics and the DEF} -body {
    set found [flow::design [makeFile $metrics metrics.json] [makeFile $def final.def]]
    list [dict get $found cells] [dict get $found core_area_um2] \
        [format %.2f [dict get $found width_um]] [format %.2f [dict get $found height_um]]
} -result {410 8954.07 24.64 399.42}

test design-2 {a missing metric fails} -body {
    set short [string map {"finish__design__core__area" "finish__design__die__area"} $metrics]
    flow::design [makeFile $short short.json] [makeFile $def final.def]
} -returnCodes error -match glob -result {*has no finish__design__core__area}

test design-3 {a DEF without its die area fails} -body {
    flow::design [makeFile $metrics metrics.json] [makeFile "VERSION 5.8 ;\n" empty.def]
} -returnCodes error -match glob -result {*has no die area}

# cleanupTests clears the counts, so keep the failures for the exit code
set failures $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failures != 0}]
