# Block benches at the range crossings

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set jobs [expr {[llength $argv] > 0 ? [lindex $argv 0] : 4}]
set folder build/crossings
set benches {pixel colload colamp comparator ramp levelshift stability}

# The figures of each block bench that the table shows
set shown {
    pixel {dark_shift_lsb charge_error_pct}
    colload {colload_margin_mv}
    colamp {gain_high gain_low settle_ns}
    comparator {delay_ns}
    ramp {slope_uv_per_count ramp_inl_uv reset_ns}
    levelshift {delay_rise_ns delay_fall_ns ls_static_na}
    stability {pm_high_deg pm_low_deg pm_cmp_az_deg}
}

# Crossings that the four signed-off corners leave out
set corners {
    ff_hot_3v0 {process ff vdd 3.0 temp 85 res bcs cap bcs vddl 1.08}
    ff_cold_3v6 {process ff vdd 3.6 temp -20 res bcs cap bcs vddl 1.32}
    ss_hot_passives_bcs {process ss vdd 3.0 temp 85 res bcs cap bcs vddl 1.08}
    ff_hot_passives_wcs {process ff vdd 3.6 temp 85 res wcs cap wcs vddl 1.32}
}

# Write a copy of the column configuration with those corners added
file mkdir $folder
set handle [open signoff/column.toml r]
set text [read $handle]
close $handle
foreach {name corner} $corners {
    dict with corner {
        append text "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\n"
        append text "res = \"$res\"\ncap = \"$cap\"\nhbt = \"$res\"\nparams = { vddl = $vddl }\n"
    }
}
set handle [open $folder/column.toml w]
puts -nonewline $handle $text
close $handle

# Run every block bench at the slow cold corner and at each crossing
set names [concat ss_cold [dict keys $corners]]
puts "crossings: [join $benches {, }] at [join $names {, }]"
set status [catch {exec signoff sim $folder/column.toml {*}$benches --corner [join $names ,] \
    --out $folder/sim -j $jobs 2>@1} output]
set handle [open $folder/sim.log w]
puts $handle $output
close $handle

# Gather the figures that each run printed
set found [dict create]
foreach line [split $output "\n"] {
    if {![regexp {^(\w+) (\w+): (.*)$} $line -> bench corner figures]} {
        continue
    }
    foreach item [split $figures ","] {
        if {[regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value]} {
            dict set found $bench $corner $name $value
        }
    }
}

# Write the table, a figure a line
set table "| Bench | Figure | [join $names { | }] |\n|---|---|[string repeat ---| [llength $names]]\n"
set missing 0
dict for {bench figures} $shown {
    foreach figure $figures {
        set cells {}
        foreach corner $names {
            if {[dict exists $found $bench $corner $figure]} {
                lappend cells [dict get $found $bench $corner $figure]
            } else {
                lappend cells "not run"
                incr missing
            }
        }
        append table "| $bench | $figure | [join $cells { | }] |\n"
    }
}
set handle [open $folder/table.md w]
puts -nonewline $handle $table
close $handle
puts $table
foreach line [split $output "\n"] {
    if {[string match "row *" $line]} {
        puts $line
    }
}
if {$missing > 0} {
    puts "crossings: $missing figures were not printed; see $folder/sim.log"
    exit 1
}
