# Ring frequencies at the corner's temperature and supply

lappend auto_path [file join [pwd] tcl]
package require inuwel

set rings [inuwel::ring_frequencies rings [inuwel::header] 46]
inuwel::report [dict create \
    f_n_mhz [expr {[dict get $rings f_n_hz] / 1e6}] \
    f_p_mhz [expr {[dict get $rings f_p_hz] / 1e6}] \
    count_n [expr {[dict get $rings f_n_hz] * $inuwel::gate_s}] \
    count_p [expr {[dict get $rings f_p_hz] * $inuwel::gate_s}]]
