# Behavioural model against the transistors

lappend auto_path [file join [pwd] tcl]
package require inuwel

set vdd [inuwel::number $env(SIGNOFF_VDD) VDD]
set vsm [inuwel::number $env(SIGNOFF_VSM) VSM]
set temp [inuwel::number $env(SIGNOFF_TEMP) temperature]
lassign [inuwel::strengths $env(SIGNOFF_PROCESS)] n_strength p_strength
set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set transistors "[inuwel::header]\n.include $env(SIGNOFF_NETLIST)\n.include $inuwel::stdcells\n"

# Fit the level equation to the driver at two codes
lassign [inuwel::fit_driver $transistors $vdd $vsm] vt0 gamma beta fit_residual

# Run the driver at every code
set log [inuwel::simulate model_transistors "$transistors[inuwel::code_deck $codes]"]
lassign [inuwel::code_results $log 16] transistor_levels transistor_currents

# Run the model at every code and the ring counts of the model
set deck "[inuwel::header]
[inuwel::model_driver $vt0 $gamma $beta].model ring_model inuwel_rings n_strength=$n_strength p_strength=$p_strength
nrings count_n count_p vdd 0 ring_model
.control
"
foreach code $codes {
    for {set bit 0} {$bit < 4} {incr bit} {
        append deck "alter vw$bit dc=[expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
    }
    append deck "op\nlet level_mv = v(wl) * 1e3\necho model_code$code = \$&level_mv\n"
}
append deck "let count_n = v(count_n)\nlet count_p = v(count_p)\nprint count_n count_p\n.endc\n"
set log [inuwel::simulate model_behaviour $deck]
set model_levels [lmap code $codes {inuwel::value $log model_code$code}]
set model_counts [list [inuwel::value $log count_n] [inuwel::value $log count_p]]

# Compare the levels
lassign [inuwel::worst_difference $model_levels $transistor_levels] level_error worst_code
puts "code  transistors  model  (mV)"
foreach code $codes transistor $transistor_levels model $model_levels {
    puts [format "%4d  %11.2f  %6.2f" $code $transistor $model]
}

# Run the rings at the corner and compare their counts with the model's
set frequencies [inuwel::ring_frequencies model_rings [inuwel::header] 40]
set ring_counts [list [expr {[dict get $frequencies f_n_hz] * $inuwel::gate_s}] [expr {[dict get $frequencies f_p_hz] * $inuwel::gate_s}]]
set count_error 0.0
foreach ring {n p} simulated $ring_counts model $model_counts {
    puts [format "ring %s: %.2f counts simulated, %.2f from the model" $ring $simulated $model]
    set count_error [expr {max($count_error, abs($model - $simulated) / $simulated * 100.0)}]
}

# Print the figures
inuwel::report [dict create \
    level_error_mv $level_error \
    level_error_code $worst_code \
    fit_residual_mv $fit_residual \
    vt0_mv [expr {$vt0 * 1e3}] \
    gamma $gamma \
    beta_ua_per_v2 [expr {$beta * 1e6}] \
    count_n_rings [lindex $ring_counts 0] \
    count_n_model [lindex $model_counts 0] \
    count_p_rings [lindex $ring_counts 1] \
    count_p_model [lindex $model_counts 1] \
    count_error_pct $count_error]
