# Ring counts under mismatch

lappend auto_path [file join [pwd] tcl]
package require inuwel

set draws [lindex $argv 0]

# Take the first seed from the run's parameter first, where given, so that one corner's draws can run as several jobs
set first 1
if {[info exists ::env(SIGNOFF_FIRST)]} {
    set first [inuwel::number $::env(SIGNOFF_FIRST) "the first seed"]
    if {$first != round($first)} {
        error "the first seed $first is not a whole number"
    }
    set first [expr {int(round($first))}]
}

# End each draw after the p ring's third rising edge after the enable at 15 ns: on the extracted sensor it came at
# about 23.1 ns at tt, before 26 ns in every draw at ff and sf, and after 26 ns at ss, where fs's slow pMOS is taken
# alike. The CI row's run at tt is the longest of the project's own, so it ends soonest.
set stop_ns [dict get {tt 24 ff 26 sf 26 ss 32 fs 32} $::env(SIGNOFF_PROCESS)]

# Draw both rings at the test conditions, behind the header and loaded by the counter
set counts [inuwel::ring_mismatch rings $draws $first $stop_ns]
puts "both rings drawn $draws times with the kit's mismatch sections in place of the corner's, seeds $first to [expr {$first + $draws - 1}], at 25 C, VDD 1.0 V"

# Take each ring's mean, sigma and the upper 95% bound of the sigma
set figures [dict create draws $draws]
foreach ring {n p} {
    lassign [inuwel::mean_sigma [dict get $counts count_$ring]] mean sigma
    set bound [inuwel::sigma_bound $sigma $draws]
    puts [format "%s ring: count mean %.3f, sigma %.3f, upper bound %.3f" $ring $mean $sigma $bound]
    dict set figures count_${ring}_mean $mean
    dict set figures count_${ring}_sigma $sigma
    dict set figures count_${ring}_sigma_bound $bound
}

# Carry both bounds through the committed map's weights
dict set figures code_sigma [inuwel::code_sigma [dict get $figures count_n_sigma_bound] [dict get $figures count_p_sigma_bound]]
puts "weights $inuwel::calibration::coefficients"
inuwel::report $figures
