# Code-density test of the model with the logic

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts code_density.tcl]

set binary [file join $root build dnl Vdnl_top]

proc fail {message} {
    puts stderr "model_dnl: $message"
    exit 1
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Read the options: a parameter file in place of the fit, and fewer conversions for a quick look
set params ""
set conversions 262144
set out ""
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        --params { set params [file normalize [lindex $argv [incr index]]] }
        --conversions { set conversions [lindex $argv [incr index]] }
        default { set out $word }
    }
}
if {$out eq "" && [info exists env(SIGNOFF_DIR)]} {
    set out $env(SIGNOFF_DIR)
}
if {$out eq ""} {
    fail "usage: tclsh scripts/model_dnl.tcl ?--params FILE? ?--conversions N? ?OUT_DIR? (or SIGNOFF_DIR set)"
}
if {![string is integer -strict $conversions] || $conversions < 1024} {
    fail "$conversions conversions are fewer than the 1024 codes"
}
file mkdir $out
set out [file normalize $out]
if {![file executable $binary]} {
    fail "no code-density binary at $binary (make dnl-bin builds it)"
}

# Fit the model at this corner, unless a parameter file is given
if {$params eq ""} {
    set fit [file join $root scripts model_fit.tcl]
    if {![file readable $fit]} {
        fail "no fit script at $fit"
    }
    set params [file join $out model.params]
    file delete $params
    puts "model_dnl: fitting the model, log in [file join $out fit.log]"
    if {[catch {exec tclsh $fit $params >& [file join $out fit.log]} message]} {
        fail "the fit failed ($message), see [file join $out fit.log]"
    }
}
if {![file readable $params]} {
    fail "no model parameters at $params"
}

# Run the conversions
set histogram [file join $out histogram.txt]
set log [file join $out dnl.log]
file delete $histogram
puts "model_dnl: $conversions conversions with $params, log in $log"
set command [list $binary +model_params=$params +histogram=$histogram +conversions=$conversions]
set pipe [open "|$command 2>@1" r]
set handle [open $log w]
set text ""
while {[gets $pipe line] >= 0} {
    puts $handle $line
    puts $line
    append text $line "\n"
}
close $handle
if {[catch {close $pipe} message]} {
    fail "the code-density run failed ($message), see $log"
}
if {![regexp {dnl: (\d+) clock cycles, cpu time ([0-9.]+) s} $text -> cycles cpu]} {
    fail "$log gives no CPU time"
}

# DNL, INL and missing codes over codes 1 to 1022
if {[catch {code_density::linearity [code_density::read_histogram $histogram]} result]} {
    fail $result
}
puts [format "model_dnl: %.2f hits a code over codes 1 to 1022" [dict get $result mean]]
if {[dict get $result missing_codes] > 0} {
    puts "model_dnl: missing codes [dict get $result missing]"
}
figure dnl_lsb [dict get $result dnl_lsb]
figure inl_lsb [dict get $result inl_lsb]
figure missing_codes [dict get $result missing_codes]
figure cpu_s $cpu
