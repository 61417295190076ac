# Mismatch decomposition cases

package require Tcl 8.6

namespace eval mismatch {}

# Each case keeps mismatch on these groups and kinds alone and holds every
# other device of the kit nominal (mm_ok=0). A group is the subcircuit that
# holds the device (bench stands for the testbench's own devices).
set mismatch::cases {
    all          {* *}
    capacitors   {* cap}
    transistors  {* mos * res}
    colamp       {colamp mos}
    cin_cf       {colamp cap}
    ca_cr        {core cap}
    comparator   {comparator mos}
    colload      {colload mos colload res}
    levelshift   {levelshift mos}
    logic        {logic mos}
    bench        {bench mos}
}

set mismatch::kinds {
    sg13_hv_nmos mos sg13_hv_pmos mos sg13_lv_nmos mos sg13_lv_pmos mos
    rppd res rsil res rhigh res cap_cmim cap
}

# Name the kit's standard cells that a set of netlists instantiates
proc mismatch::kit_cells {texts} {
    set names {}
    foreach text $texts {
        foreach line [split $text "\n"] {
            set words [regexp -all -inline {\S+} $line]
            if {![string match -nocase x* [lindex $words 0]]} {
                continue
            }
            foreach word [lrange $words 1 end] {
                if {[regexp {^sg13g2_\w+$} $word] && $word ni $names} {
                    lappend names $word
                }
            }
        }
    }
    return [lsort $names]
}

# Decide whether a device keeps its mismatch in a case
proc mismatch::draws {case group kind} {
    variable cases
    if {![dict exists $cases $case]} {
        error "mismatch: unknown case '$case'"
    }
    foreach {keep_group keep_kind} [dict get $cases $case] {
        if {[string match $keep_group $group] && [string match $keep_kind $kind]} {
            return 1
        }
    }
    return 0
}

# Set mm_ok on the kit devices of a netlist, outside whose group is the file's
# own label (bench, logic) or the subcircuit that holds the line
proc mismatch::rewrite {text case {label ""}} {
    variable kinds
    set group $label
    set out {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && $label eq ""} {
            set group [lindex $words 1]
        } elseif {$first eq ".ends" && $label eq ""} {
            set group ""
        } elseif {[string match x* $first]} {
            set kind ""
            foreach word [lrange $words 1 end] {
                if {[dict exists $kinds $word]} {
                    set kind [dict get $kinds $word]
                    break
                }
            }
            # A drawn device is left as it is, so a cell's own mm parameter still holds.
            if {$kind ne "" && ![draws $case $group $kind]} {
                set comment ""
                if {[regexp {^([^$;]*?)(\s*[$;].*)$} $line -> body comment]} {
                    set line $body
                }
                if {[regsub -nocase {\mmm_ok=\S+} $line "mm_ok=0" line] == 0} {
                    append line " mm_ok=0"
                }
                append line $comment
            }
        }
        lappend out $line
    }
    return [join $out "\n"]
}

proc mismatch::load {path} {
    if {![file readable $path]} {
        error "mismatch: no file at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc mismatch::save {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Copy one kit cell out of the kit's standard-cell netlist
proc mismatch::kit_cell {netlist name} {
    set cell {}
    foreach line [split $netlist "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $name]} {
            set cell [list $line]
        } elseif {[llength $cell] > 0} {
            lappend cell $line
            if {[lindex $words 0] eq ".ends"} {
                return "[join $cell "\n"]\n"
            }
        }
    }
    error "mismatch: the kit's netlist has no whole $name"
}

# Write a case's cells, benches and configuration under build/mismatch/CASE
proc mismatch::make_case {root case {folder ""}} {
    variable cases
    if {![dict exists $cases $case]} {
        error "mismatch: unknown case '$case', known: [join [dict keys $cases] {, }]"
    }
    if {$folder eq ""} {
        set folder [file join build mismatch $case]
    }
    file delete -force [file join $root $folder]

    # cells, each device held nominal unless the case draws it
    set cells [glob -nocomplain -directory [file join $root cells] *.spice]
    if {[llength $cells] == 0} {
        error "mismatch: no cells under $root/cells"
    }
    set texts {}
    foreach path $cells {
        set text [load $path]
        lappend texts $text
        save [file join $root $folder cells [file tail $path]] [rewrite $text $case]
    }

    # benches, with root-relative includes sent to the copied cells
    foreach path [glob -directory [file join $root benches] *.sp *.inc] {
        set text [load $path]
        lappend texts $text
        set text [rewrite $text $case bench]
        regsub -all -line {^(\.include\s+)cells/} $text "\\1$folder/cells/" text
        save [file join $root $folder benches [file tail $path]] $text
    }

    # the kit's standard cells, the logic group
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set netlist [load $kit]
    set kit_cells [kit_cells $texts]
    foreach name $kit_cells {
        save [file join $root $folder cells $name.spice] [rewrite [kit_cell $netlist $name] $case logic]
    }

    # configuration that reads the copies
    # The split sets mm_ok device by device, which the drawn core's extraction
    # does not carry, so the cases simulate the core's schematic.
    set config [load [file join $root signoff column.toml]]
    regsub {(#[^\n]*\n)?\[\[cell\]\]\nname = "core"\n(\w+ = [^\n]*\n)*} $config "" config
    if {![regexp -line {^cells\s*=.*"colamp"} $config]} {
        regsub -line {^(cells\s*=\s*\[)} $config {\1"colamp", "comparator", } config
    }
    if {![regsub -line {^schematic\s*=.*$} $config "schematic = \"$folder/cells/{cell}.spice\"" config]} {
        error "mismatch: signoff/column.toml has no schematic key"
    }
    if {![regsub -line {^(cells\s*=\s*\[.*)\]\s*$} $config "\\1, [join [lmap name $kit_cells {format {"%s"} $name}] {, }]\]" config]} {
        error "mismatch: signoff/column.toml has no cells list"
    }
    regsub -all -line {^(deck\s*=\s*")benches/} $config "\\1$folder/benches/" config
    append config [format {
# Closed-loop gain of the amplifier alone, from its own bench
[[spec]]
name = "colamp_gain_sigma"
figure = "colamp.gain_high"
samples = 30
statistic = "sigma/mean"
max = 0.0015
stretch = true
about = "Amplifier gain sigma over mean, high gain, study row of case %s"
} $case]
    save [file join $root $folder column.toml] $config
    puts "mismatch: case $case in $folder"
    return [file join $folder column.toml]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1} {
        puts stderr "usage: mismatch_case.tcl CASE ..."
        exit 1
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    foreach case $argv {
        if {[catch {mismatch::make_case $root $case} message]} {
            puts stderr $message
            exit 1
        }
    }
}
