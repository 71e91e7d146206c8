# Model level curves over both supply ranges

lappend auto_path [file join [pwd] tcl]
package require inuwel

set vdd [inuwel::number $env(SIGNOFF_VDD) VDD]
set vsm [inuwel::number $env(SIGNOFF_VSM) VSM]
set vdd_grid {0.95 0.975 1.0 1.025 1.05}
set vsm_grid {1.14 1.17 1.2 1.23 1.26}

# Fit the level equation to the driver at the corner
lassign [inuwel::fit_driver "[inuwel::header]\n.include $env(SIGNOFF_NETLIST)\n.include $inuwel::stdcells\n" $vdd $vsm] vt0 gamma beta residual

# Run the model at every code and supply pair
set deck "[inuwel::header]
[inuwel::model_driver $vt0 $gamma $beta].control
"
foreach supply $vdd_grid {
    foreach array $vsm_grid {
        append deck "alter vdd dc=$supply\nalter vsm dc=$array\nalter vsel dc=$supply\n"
        for {set code 0} {$code < 16} {incr code} {
            for {set bit 0} {$bit < 4} {incr bit} {
                append deck "alter vw$bit dc=[expr {($code >> $bit) & 1 ? $supply : 0}]\n"
            }
            append deck "op\nlet level_mv = v(wl) * 1e3\necho sweep_[string map {. p} ${supply}_${array}]_$code = \$&level_mv\n"
        }
    }
}
append deck ".endc\n"
set log [inuwel::simulate model_sweep $deck]

# Write the curves and take the worst steps
set table [open [file join $env(SIGNOFF_DIR) sweep.txt] w]
set worst_max_step 0.0
set worst_min_step Inf
set least_span Inf
foreach supply $vdd_grid {
    foreach array $vsm_grid {
        set levels [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
            inuwel::value $log sweep_[string map {. p} ${supply}_${array}]_$code
        }]
        set figures [inuwel::level_figures $levels $levels]
        puts $table [list curve $supply $array {*}[lmap level $levels {format %.2f $level}]]
        set worst_max_step [expr {max($worst_max_step, [dict get $figures max_step_mv])}]
        set worst_min_step [expr {min($worst_min_step, [dict get $figures min_step_mv])}]
        set least_span [expr {min($least_span, [dict get $figures span_mv])}]
    }
}
close $table
inuwel::report [dict create vt0_mv [expr {$vt0 * 1e3}] gamma $gamma fit_residual_mv $residual \
    max_step_mv $worst_max_step min_step_mv $worst_min_step span_mv $least_span]
