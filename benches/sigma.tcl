# Cell margins in sigma of mismatch

lappend auto_path [file join [pwd] tcl]
package require inuwel

# Count the rings at the test conditions and take every code that the sensor's phase and mismatch can give
set reachable [inuwel::reachable_codes rings]
set sets [dict create \
    trimmed [dict get $reachable codes] \
    fixed [list $inuwel::calibration::fixed_code] \
    typical [list $inuwel::calibration::typical_code]]
set codes [lsort -integer -unique [concat {*}[dict values $sets]]]

# Take each code's level from the driver at both ends of the logic supply
set levels [dict create]
foreach vdd {0.95 1.05} {
    set found [inuwel::code_levels levels_vdd[string map {. p} $vdd] $codes $vdd]
    foreach code $codes level $found {
        dict set levels [list $code $vdd] $level
        puts [format "code %d at VDD %.2f V: word line %.1f mV" $code $vdd [expr {1000 * $level}]]
    }
}

# Draw the cell's devices under the corner's mismatch sections, in one ngspice session a kind
set points [dict keys $levels]
set draws [inuwel::mismatch_margins mismatch [dict values $levels]]
puts "the cell's devices drawn $inuwel::draws times with the kit's mismatch sections in place of the corner's, seeds 1 to $inuwel::draws, in one ngspice session a kind; k assumes normal lobes"

# Turn each point's draws into k, read lobes and write sides each with their tails added
set read [dict create]
set write [dict create]
set sides {read {lobe a} write {bl side}}
set other_sides {read {lobe b} write {blb side}}
for {set index 0} {$index < [llength $points]} {incr index} {
    set point [lindex $points $index]
    set found [dict get $draws $index]
    dict set read $point [inuwel::sigma_margin [dict get $found read_a] [dict get $found read_b] $inuwel::read_limit_mv]
    dict set write $point [inuwel::sigma_margin [dict get $found write_bl] [dict get $found write_blb] $inuwel::write_limit_mv]
    foreach kind {read write} {
        set margin [dict get [set $kind] $point]
        puts [format "code %d at VDD %.2f V, %s: %s mean %.1f mV sigma %.2f mV k %.2f, %s mean %.1f mV sigma %.2f mV k %.2f, k %.2f +- %.2f, lower bound %.2f" \
            {*}$point $kind [dict get $sides $kind] [dict get $margin mean_1] [dict get $margin sigma_1] [dict get $margin k_1] \
            [dict get $other_sides $kind] [dict get $margin mean_2] [dict get $margin sigma_2] [dict get $margin k_2] \
            [dict get $margin k] [dict get $margin error] [dict get $margin bound]]
    }
}

# Take the worst point of each set
set figures [dict create draws $inuwel::draws]
dict for {name members} $sets {
    set suffix [expr {$name eq "trimmed" ? "" : "_$name"}]
    foreach kind {read write} {
        set subset [dict filter [set $kind] script {point margin} {expr {[lindex $point 0] in $members}}]
        set worst [inuwel::worst_sigma $subset]
        set margin [dict get $subset $worst]
        puts [format "%s %s k set by code %d at VDD %.2f V" $name $kind {*}$worst]
        dict set figures ${kind}_k$suffix [dict get $margin k]
        dict set figures ${kind}_k_error$suffix [dict get $margin error]
        dict set figures ${kind}_k_bound$suffix [dict get $margin bound]
        if {$name eq "trimmed"} {
            dict set figures ${kind}_code [lindex $worst 0]
            dict set figures ${kind}_vdd [lindex $worst 1]
            foreach side {1 2} {
                dict set figures ${kind}_mean${side}_mv [dict get $margin mean_$side]
                dict set figures ${kind}_sigma${side}_mv [dict get $margin sigma_$side]
            }
        }
    }
}
dict set figures code [lindex [dict get $sets trimmed] 0]
dict set figures code_high [lindex [dict get $sets trimmed] end]
dict set figures fixed_code $inuwel::calibration::fixed_code
dict set figures typical_code $inuwel::calibration::typical_code
inuwel::report $figures
