# CPU time of the calling ngspice

# Walk up from this process to ngspice, since the shell may sit in between
set pid [pid]
for {set level 0} {$level < 5} {incr level} {
    set channel [open /proc/$pid/stat]
    set fields [split [read -nonewline $channel] " "]
    close $channel
    if {[lindex $fields 1] eq "(ngspice)"} {
        set ticks [expr {[lindex $fields 13] + [lindex $fields 14]}]
        puts [format "cpu_s = %.2f" [expr {$ticks / double([exec getconf CLK_TCK])}]]
        exit 0
    }
    set pid [lindex $fields 3]
}
puts stderr "cpu_seconds: no ngspice above process [pid]"
exit 1
