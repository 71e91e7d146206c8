# Logic testbench summaries

# Whole-number figures of a bench summary, in the order named, each printed once as "name = N"
proc inuwel::bench_summary {text names} {
    set figures {}
    foreach name $names {
        if {![regexp {^[A-Za-z_]\w*$} $name]} {
            error "'$name' is not a figure name"
        }
        set lines [regexp -all -inline -line -- "^\\s*$name\\s*=.*\$" $text]
        if {![llength $lines]} {
            error "the bench prints no summary $name"
        }
        if {[llength $lines] > 1} {
            error "the bench prints the summary $name [llength $lines] times"
        }
        set line [string trim [lindex $lines 0]]
        if {![regexp -- "^$name\\s*=\\s*(\\d+)\$" $line -> value]} {
            error "garbled summary '$line'"
        }
        lappend figures [scan $value %d]
    }
    return $figures
}
