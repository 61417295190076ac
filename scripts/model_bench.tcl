# Column model benches

package require Tcl 8.6

set script_folder [file dirname [file normalize [info script]]]
source [file join $script_folder model_fit.tcl]
source [file join $script_folder column_post.tcl]

namespace eval bench {
    variable root [file dirname $::script_folder]
    variable levels {0.05 0.25 0.45 0.65 0.85}
    variable transfer_steps 10
    variable ratio_level 0.9
    variable lsb_codes 1024
}

proc bench::fail {message} {
    error "model_bench: $message"
}

proc bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Inline a deck's includes, relative to the file that names them
proc bench::inline {path {depth 0}} {
    if {$depth > 8} {
        fail "includes nest too deep at $path"
    }
    set text [measure::read_text $path "deck"]
    set result {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            lappend result "* $line" [inline [file join [file dirname $path] $name] [expr {$depth + 1}]]
        } else {
            lappend result $line
        }
    }
    return [join $result "\n"]
}

# Drop the subcircuits that the netlist already holds
proc bench::drop_subcircuits {text names} {
    set result {}
    set skipping 0
    foreach line [split $text "\n"] {
        if {!$skipping && [regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]
                && [lsearch -exact -nocase $names $name] >= 0} {
            set skipping 1
            continue
        }
        if {$skipping} {
            if {[regexp -nocase {^\s*\.ends\M} $line]} {
                set skipping 0
            }
            continue
        }
        lappend result $line
    }
    if {$skipping} {
        fail "a subcircuit has no .ends"
    }
    return [join $result "\n"]
}

# The linearity deck on transistors, with the bench's header and netlist
proc bench::linearity_deck {} {
    variable root
    set netlist [measure::read_text $::env(SIGNOFF_NETLIST) netlist]
    set names [lmap {match name} [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} $netlist] {set name}]
    set body [inline [file join $root benches linearity.sp]]
    set lines [split $body "\n"]
    set title [lindex $lines 0]
    set body [drop_subcircuits [join [lrange $lines 1 end] "\n"] $names]
    set body [string map [list {$ROOT} $root] $body]
    if {![file readable [file join $root build column_cosim.vvp]]} {
        fail "no build/column_cosim.vvp (make cosim builds it)"
    }
    return "$title\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n$body\n"
}

# Compile the model with the logic and a top of its own
proc bench::compile {} {
    variable root
    set sources [lmap name {model/model_top.sv model/column_model.sv rtl/column_logic.sv} {file join $root $name}]
    puts "model_bench: iverilog model.vvp"
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o model.vvp {*}$sources 2>@1} message]} {
        fail "iverilog failed: $message"
    }
}

# Run the model on rows of "range charge", with the read noise off
proc bench::run_model {parameters rows} {
    set text [measure::read_text $parameters parameters]
    if {![regsub -line {^noise_fd\s+\S+} $text "noise_fd     0" text]} {
        fail "$parameters has no noise_fd"
    }
    set handle [open model_quiet.params w]
    puts -nonewline $handle $text
    close $handle

    set handle [open model_rows.txt w]
    foreach {range charge} $rows {
        puts $handle [format "%s %.9g" $range $charge]
    }
    close $handle

    puts "model_bench: vvp model.vvp, [expr {[llength $rows] / 2}] rows"
    if {[catch {exec vvp -n model.vvp +model_params=model_quiet.params +rows=model_rows.txt 2>@1} output]} {
        fail "the model run failed: $output"
    }
    set handle [open model_run.log w]
    puts $handle $output
    close $handle

    set found {}
    foreach line [split $output "\n"] {
        if {[string match "row *" $line]} {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] % 2 != 0} {
                fail "garbled model line '$line'"
            }
            set row [dict create {*}$words]
            foreach key {code over under reset_count reset_crossing signal_crossing fd col} {
                if {![dict exists $row $key] || ![string is double -strict [dict get $row $key]]} {
                    fail "garbled model line '$line'"
                }
            }
            lappend found $row
        }
    }
    if {[llength $found] != [llength $rows] / 2} {
        fail "the model ran [llength $found] rows, not [expr {[llength $rows] / 2}]"
    }
    return $found
}

# Crossing code of a model row, or an error if a ramp had no crossing
proc bench::crossing_code {row} {
    foreach key {reset_crossing signal_crossing} {
        if {[dict get $row $key] < 0} {
            fail "model row [dict get $row row] has no [string map {_crossing {}} $key] crossing"
        }
    }
    return [expr {[dict get $row signal_crossing] - [dict get $row reset_crossing]}]
}

proc bench::parameter {path name} {
    set text [measure::read_text $path parameters]
    if {![regexp -line "^$name\\s+(\\S+)" $text -> value] || ![string is double -strict $value]} {
        fail "$path gives no $name"
    }
    return $value
}

# Model against the linearity deck on transistors at the same corner
proc bench::agreement {} {
    variable levels
    file mkdir linearity
    set handle [open linearity/run.sp w]
    puts -nonewline $handle [linearity_deck]
    close $handle
    file delete linearity/rows.txt
    puts "model_bench: ngspice linearity/run.sp"
    set transistors [open "|sh -c {cd linearity && exec ngspice -b run.sp} >& linearity/run.log" w]

    # fit beside the transistor run, two block runs at a time
    set status [catch {fit::run [file normalize model.params] 2} message]
    if {[catch {close $transistors} transistor_message]} {
        fail "ngspice on linearity/run.sp failed ($transistor_message)"
    }
    if {$status} {
        error $message
    }

    compile
    set q_fs [fit::full_scale_charge]
    set rows {}
    foreach level $levels {
        lappend rows high [expr {$level * $q_fs}]
    }
    set model [run_model model.params $rows]

    # transistor rows, with the logic's own reset counts from the log
    set log [measure::read_text linearity/run.log "linearity log"]
    if {[regexp -nocase -line {^.*error.*$} $log line]} {
        fail "linearity/run.log: $line"
    }
    set ::folder [file normalize linearity]
    set found [rows [measure::read_table linearity/rows.txt]]
    if {[llength $found] != [llength $levels]} {
        fail "the transistor run gave [llength $found] rows, not [llength $levels]"
    }
    set counts [lmap {match count} [regexp -all -inline -line {^reset_count = (-?\d+)\s*$} $log] {set count}]
    if {[llength $counts] < [llength $levels]} {
        fail "the transistor run logged [llength $counts] reset counts"
    }

    set worst 0.0
    set table "level model_code transistor_code\n"
    set slopes {}
    foreach level $levels row $model transistor $found index {1 2 3 4 5} count [lrange $counts 0 [llength $levels]-1] {
        set code [crossing_code $row]
        set error [expr {abs($code - [dict get $transistor code_interpolated])}]
        set worst [expr {max($worst, $error)}]
        append table [format "%.2f %.4f %.4f\n" $level $code [dict get $transistor code_interpolated]]
        lappend slopes [dict get $transistor slope]
        figure model_crossing_code_$index $code
        figure transistor_interpolated_code_$index [dict get $transistor code_interpolated]
        figure model_code_$index [dict get $row code]
        figure transistor_code_$index [dict get $transistor code]
        figure model_reset_count_$index [dict get $row reset_count]
        figure transistor_reset_count_$index $count
    }
    puts "model codes: [join [lmap row $model {dict get $row code}] { }]"
    puts "transistor codes: [join [lmap row $found {dict get $row code}] { }]"
    set handle [open agreement.txt w]
    puts -nonewline $handle $table
    close $handle

    set period [parameter model.params period]
    figure fitted_slope_uv_per_count [expr {1e6 * [parameter model.params slope] * $period}]
    figure linearity_slope_uv_per_count [expr {1e6 * [tcl::mathop::+ {*}$slopes] / [llength $slopes]}]
    figure error_lsb $worst
}

# Column step of the model at a crossing code, between the two rows that
# bracket it, or past the last two rows below it
proc bench::step_at_code {steps codes target} {
    if {[llength $steps] < 2} {
        fail "two or more rows in range are needed"
    }
    set index [expr {[llength $steps] - 2}]
    for {set i 0} {$i < [llength $steps] - 1} {incr i} {
        if {[lindex $codes $i] <= $target && [lindex $codes $i+1] >= $target} {
            set index $i
            break
        }
    }
    set code0 [lindex $codes $index]
    set code1 [lindex $codes $index+1]
    if {$code1 == $code0} {
        fail "two rows give the same code $code0"
    }
    set step0 [lindex $steps $index]
    set step1 [lindex $steps $index+1]
    return [expr {$step0 + ($target - $code0) * ($step1 - $step0) / ($code1 - $code0)}]
}

# The model's own gain ratio, full scale and conversion gain
proc bench::gain {} {
    variable transfer_steps
    variable ratio_level
    variable lsb_codes
    fit::run [file normalize model.params] 3
    compile
    set q_fs [fit::full_scale_charge]
    set rows {}
    foreach range {high low} scale {1 4} {
        for {set step 0} {$step <= $transfer_steps} {incr step} {
            lappend rows $range [expr {$scale * $q_fs * $step / double($transfer_steps)}]
        }
    }
    lappend rows low [expr {$ratio_level * $q_fs}]
    set model [run_model model.params $rows]

    # transfer of both ranges
    set table "range charge_c code\n"
    foreach row [lrange $model 0 end-1] {
        append table [format "%s %.6g %d\n" [dict get $row range] [dict get $row charge] [dict get $row code]]
    }
    set handle [open transfer.txt w]
    puts -nonewline $handle $table
    close $handle

    # gain ratio at equal charge, each less its dark code
    set high [lrange $model 0 $transfer_steps]
    set high_dark [crossing_code [lindex $high 0]]
    set high_ratio [crossing_code [lindex $high [expr {round($ratio_level * $transfer_steps)}]]]
    set low_dark [crossing_code [lindex $model [expr {$transfer_steps + 1}]]]
    set low_ratio [crossing_code [lindex $model end]]
    figure model_gain_ratio [measure::code_ratio $high_ratio $high_dark $low_ratio $low_dark]

    # high-gain full scale on the column line: the step that converts to 1024 codes
    set steps {}
    set codes {}
    foreach row $high {
        if {[dict get $row over] || [dict get $row signal_crossing] < 0} {
            break
        }
        lappend steps [expr {-[dict get $row col]}]
        lappend codes [expr {[crossing_code $row] - $high_dark}]
    }
    figure model_full_scale_mv [expr {1e3 * [step_at_code $steps $codes $lsb_codes]}]

    # conversion gain at the floating diffusion, from the dark and the full-scale charge
    set moved [expr {[dict get [lindex $high 0] fd] - [dict get [lindex $high end] fd]}]
    figure model_conversion_gain_uv [expr {1e6 * $moved * 1.602176634e-19 / $q_fs}]
    figure model_dark_code_high [dict get [lindex $high 0] code]
    figure model_full_code_high [dict get [lindex $high end] code]
}

# Run as a script; another script may source this file for its procs
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}
if {[llength $argv] != 1 || [lindex $argv 0] ni {agreement gain}} {
    puts stderr "usage: model_bench.tcl agreement|gain"
    exit 1
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDDL SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "model_bench: $name is not set"
        exit 1
    }
}
cd $env(SIGNOFF_DIR)
puts "model_bench: [lindex $argv 0] at $env(SIGNOFF_CORNER) in $env(SIGNOFF_DIR)"
if {[catch {bench::[lindex $argv 0]} message]} {
    puts stderr $message
    exit 1
}
