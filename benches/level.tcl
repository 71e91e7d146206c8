# Word-line level over the codes

lappend auto_path [file join [pwd] tcl]
package require inuwel

set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

# Simulate the corner and the typical reference
proc levels {name header} {
    set body [inuwel::code_deck $::codes]
    set log [inuwel::simulate $name "$header\n.include $::env(SIGNOFF_NETLIST)\n.include $inuwel::stdcells\n$body"]
    lassign [inuwel::code_results $log 16] levels currents settle
    puts [format "%s: %s mV, settled to %.3f mV" $name [join [lmap level $levels {format %.1f $level}] " "] $settle]
    return [list $levels $settle]
}

lassign [levels level_corner [inuwel::header]] corner_levels corner_settle
lassign [levels level_typical [inuwel::header -typical]] typical_levels typical_settle

# Print the figures
set figures [inuwel::level_figures $corner_levels $typical_levels]
dict set figures settle_mv [expr {max($corner_settle, $typical_settle)}]
for {set code 0} {$code < 16} {incr code} {
    dict set figures level_code${code}_mv [lindex $corner_levels $code]
}
inuwel::report $figures
