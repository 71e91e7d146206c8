# Ring selectivity

lappend auto_path [file join [pwd] tcl]
package require inuwel

# Run both rings with one device type at its slow and fast corner and the other typical
set rings [dict create]
foreach {name n_section p_section} {n_slow ss tt n_fast ff tt p_slow tt ss p_fast tt ff typical tt tt} {
    dict set rings $name [inuwel::ring_frequencies $name [inuwel::skewed_header $n_section $p_section]]
    puts [format "nMOS %s, pMOS %s: n ring %.1f MHz, p ring %.1f MHz" $n_section $p_section \
        [expr {[dict get $rings $name f_n_hz] / 1e6}] [expr {[dict get $rings $name f_p_hz] / 1e6}]]
}

# Take each ring's move with each device type, as a fraction of its typical frequency
set figures [dict create]
foreach ring {n p} {
    set typical [dict get $rings typical f_${ring}_hz]
    foreach device {n p} {
        set move [expr {([dict get $rings ${device}_fast f_${ring}_hz] - [dict get $rings ${device}_slow f_${ring}_hz]) / $typical}]
        dict set figures ${ring}_ring_${device}_move_pct [expr {100 * $move}]
    }
}
dict set figures selectivity_n [expr {[dict get $figures n_ring_n_move_pct] / [dict get $figures n_ring_p_move_pct]}]
dict set figures selectivity_p [expr {[dict get $figures p_ring_p_move_pct] / [dict get $figures p_ring_n_move_pct]}]
dict set figures selectivity [expr {min([dict get $figures selectivity_n], [dict get $figures selectivity_p])}]
inuwel::report $figures
