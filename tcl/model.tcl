# Behavioural model: level equation, fit and comparison

namespace eval inuwel {
    variable units 15
    variable strengths {tt {0 0} ss {-1 -1} ff {1 1} sf {-1 1} fs {1 -1}}
}

# Word-line level (V) of model/inuwel.va in closed form, from
#     k * (u(VSM)^2 - u(wl)^2) = (15 - k) * (u(wl)^2 - u(VDD)^2),  u(x) = x - vt0 - gamma * (VSM - x)
proc inuwel::model_level {code vdd vsm vt0 gamma} {
    variable units
    set u_vsm [expr {max($vsm - $vt0, 0.0)}]
    set u_vdd [expr {max($vdd - $vt0 - $gamma * ($vsm - $vdd), 0.0)}]
    set u_wl [expr {sqrt(($code * $u_vsm ** 2 + ($units - $code) * $u_vdd ** 2) / $units)}]
    return [expr {($u_wl + $vt0 + $gamma * $vsm) / (1.0 + $gamma)}]
}

# Unit transconductance (A/V^2) that carries the VSM twins' current at one code
proc inuwel::model_beta {code level current vdd vsm vt0 gamma} {
    set u_vsm [expr {$vsm - $vt0}]
    set u_wl [expr {$level - $vt0 - $gamma * ($vsm - $level)}]
    set drive [expr {$code / 2.0 * ($u_vsm ** 2 - $u_wl ** 2)}]
    if {$drive <= 0 || $current <= 0} {
        error "the VSM twins carry no current at code $code (level $level V, current $current A)"
    }
    return [expr {$current / $drive}]
}

# Threshold and well-bias factor that fit two measured levels (V) at two codes, least squares
proc inuwel::fit_level {code_a level_a code_b level_b vdd vsm} {
    foreach value [list $code_a $level_a $code_b $level_b $vdd $vsm] {
        number $value "fit input"
    }
    if {$code_a <= 0 || $code_b >= 15 || $code_a >= $code_b} {
        error "fit codes $code_a and $code_b must rise strictly inside 1 to 14"
    }
    foreach level [list $level_a $level_b] {
        if {$level <= $vdd || $level >= $vsm} {
            error "level $level V lies outside VDD $vdd V to VSM $vsm V"
        }
    }

    # Solve by damped least squares with a numerical Jacobian, because the two parameters move the
    # curve in nearly the same way and a plain Newton step overshoots along that valley.
    set vt0 0.4
    set gamma 0.1
    set delta 1e-6
    set damping 1e-3
    lassign [level_errors $code_a $level_a $code_b $level_b $vdd $vsm $vt0 $gamma] error_a error_b
    set stalled 0
    for {set iteration 0} {$iteration < 200 && !$stalled} {incr iteration} {
        if {abs($error_a) < 1e-7 && abs($error_b) < 1e-7} {
            break
        }
        lassign [level_errors $code_a $level_a $code_b $level_b $vdd $vsm [expr {$vt0 + $delta}] $gamma] a_vt0 b_vt0
        lassign [level_errors $code_a $level_a $code_b $level_b $vdd $vsm $vt0 [expr {$gamma + $delta}]] a_gamma b_gamma
        set j11 [expr {($a_vt0 - $error_a) / $delta}]
        set j12 [expr {($a_gamma - $error_a) / $delta}]
        set j21 [expr {($b_vt0 - $error_b) / $delta}]
        set j22 [expr {($b_gamma - $error_b) / $delta}]

        # Take the damped step, and shrink it until the error falls
        set norm [expr {$error_a ** 2 + $error_b ** 2}]
        while 1 {
            set m11 [expr {($j11 ** 2 + $j21 ** 2) * (1.0 + $damping)}]
            set m12 [expr {$j11 * $j12 + $j21 * $j22}]
            set m22 [expr {($j12 ** 2 + $j22 ** 2) * (1.0 + $damping)}]
            set g1 [expr {$j11 * $error_a + $j21 * $error_b}]
            set g2 [expr {$j12 * $error_a + $j22 * $error_b}]
            set determinant [expr {$m11 * $m22 - $m12 ** 2}]
            set next_vt0 [expr {min(max($vt0 - ($m22 * $g1 - $m12 * $g2) / $determinant, 0.01), 0.99 * $vdd)}]
            set next_gamma [expr {min(max($gamma - ($m11 * $g2 - $m12 * $g1) / $determinant, -0.5), 1.0)}]
            lassign [level_errors $code_a $level_a $code_b $level_b $vdd $vsm $next_vt0 $next_gamma] next_a next_b
            if {$next_a ** 2 + $next_b ** 2 < $norm} {
                set vt0 $next_vt0
                set gamma $next_gamma
                set error_a $next_a
                set error_b $next_b
                set damping [expr {max($damping / 10.0, 1e-12)}]
                break
            }
            set damping [expr {$damping * 10.0}]
            if {$damping > 1e12} {
                set stalled 1
                break
            }
        }
    }

    # Return the parameters with the larger error left at the two codes (mV)
    return [list $vt0 $gamma [expr {max(abs($error_a), abs($error_b)) * 1e3}]]
}

# Model level less the measured level at both fit codes
proc inuwel::level_errors {code_a level_a code_b level_b vdd vsm vt0 gamma} {
    list [expr {[model_level $code_a $vdd $vsm $vt0 $gamma] - $level_a}] \
        [expr {[model_level $code_b $vdd $vsm $vt0 $gamma] - $level_b}]
}

# Worst difference between two lists of 16 levels (mV), with the code where it lies
proc inuwel::worst_difference {model transistors} {
    foreach name {model transistors} {
        set levels [set $name]
        if {[llength $levels] != 16} {
            error "the $name levels hold [llength $levels] values, not 16"
        }
        foreach level $levels {
            number $level "$name level"
        }
    }
    set worst -1.0
    set where -1
    set code 0
    foreach a $model b $transistors {
        if {abs($a - $b) > $worst} {
            set worst [expr {abs($a - $b)}]
            set where $code
        }
        incr code
    }
    return [list $worst $where]
}

# nMOS and pMOS strengths of a process corner
proc inuwel::strengths {process} {
    variable strengths
    if {![dict exists $strengths $process]} {
        error "process '$process' is not one of [dict keys $strengths]"
    }
    return [dict get $strengths $process]
}

# Fit the level equation to the driver at codes 5 and 10, from a deck head that loads the kit and the cells.
# Return vt0 (V), gamma, beta (A/V^2) and the error left at the two codes (mV).
proc inuwel::fit_driver {head vdd vsm} {
    set codes {5 10}
    set log [simulate model_fit "$head[code_deck $codes]"]
    lassign [code_results $log 2] levels currents
    lassign $levels level_a level_b
    lassign [fit_level 5 [expr {$level_a / 1e3}] 10 [expr {$level_b / 1e3}] $vdd $vsm] vt0 gamma residual
    set beta [model_beta 10 [expr {$level_b / 1e3}] [expr {[lindex $currents 1] / 1e6}] $vdd $vsm $vt0 $gamma]
    puts [format "fit at codes 5 and 10: vt0 %.1f mV, gamma %.4f, beta %.2f uA/V2, %.3f mV left" [expr {$vt0 * 1e3}] $gamma [expr {$beta * 1e6}] $residual]
    return [list $vt0 $gamma $beta $residual]
}

# Model driver selected on supplies of its own, its fuse sources vw0 to vw3 at 0 for alter
proc inuwel::model_driver {vt0 gamma beta} {
    return ".model driver_model inuwel_level vt0=$vt0 gamma=$gamma beta=$beta
vdd vdd 0 {vdd}
vsm vsm 0 {vsm}
vsel sel 0 {vdd}
vw0 wid0 0 0
vw1 wid1 0 0
vw2 wid2 0 0
vw3 wid3 0 0
ndriver sel wid0 wid1 wid2 wid3 wl vdd vsm 0 driver_model
"
}

# Ring counts of the behavioural model at a list of points {process temp vdd}, from one ngspice run
proc inuwel::model_counts {points {folder ""}} {
    if {![llength $points]} {
        error "no points to evaluate"
    }
    set processes [lsort -unique [lmap point $points {lindex $point 0}]]
    set strengths [lmap process $processes {strengths $process}]
    set conditions [lmap point $points {lrange $point 1 2}]
    set results [ring_model_counts $strengths $conditions $folder]
    lmap point $points result $results {
        lindex $result [lsearch -exact $processes [lindex $point 0]]
    }
}

# Counts {n p} of the model for every pair of strengths {n p} at every condition {temp vdd}
proc inuwel::ring_model_counts {strengths conditions {folder ""}} {
    variable here
    set osdi [file join [file dirname $here] build model inuwel.osdi]
    if {![file exists $osdi]} {
        error "the compiled model $osdi is missing (make model)"
    }
    if {$folder eq ""} {
        set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [pwd]}]
    }
    if {![llength $strengths] || ![llength $conditions]} {
        error "no points to evaluate"
    }

    # One instance a pair of strengths, one operating point a condition
    set deck "* model_counts\nvdd vdd 0 1.0\n"
    set index 0
    foreach pair $strengths {
        lassign $pair n_strength p_strength
        number $n_strength "nMOS strength"
        number $p_strength "pMOS strength"
        append deck ".model rings_$index inuwel_rings n_strength=$n_strength p_strength=$p_strength\n"
        append deck "nrings_$index count_n_$index count_p_$index vdd 0 rings_$index\n"
        incr index
    }
    append deck ".control\npre_osdi $osdi\n"
    set step 0
    foreach condition $conditions {
        lassign $condition temp vdd
        number $temp temperature
        number $vdd VDD
        append deck "option temp=$temp\nalter vdd dc=$vdd\nop\n"
        for {set index 0} {$index < [llength $strengths]} {incr index} {
            append deck "let count = v(count_n_$index)\necho c${step}_${index}_n = \$&count\n"
            append deck "let count = v(count_p_$index)\necho c${step}_${index}_p = \$&count\n"
        }
        incr step
    }
    append deck ".endc\n.end\n"

    set path [file join $folder model_counts.sp]
    write_file $path $deck
    if {[catch {exec ngspice -b $path 2>@1} log]} {
        error "ngspice failed on the model counts: [string range $log 0 300]"
    }
    write_file [file join $folder model_counts.log] $log
    set problems [run_errors $log]
    if {[llength $problems]} {
        error "ngspice failed on the model counts ([lindex $problems 0])"
    }
    set found [values $log]
    set results {}
    for {set step 0} {$step < [llength $conditions]} {incr step} {
        set row {}
        for {set index 0} {$index < [llength $strengths]} {incr index} {
            set pair {}
            foreach ring {n p} {
                set key c${step}_${index}_$ring
                if {![dict exists $found $key]} {
                    error "the model run prints no count $key"
                }
                lappend pair [dict get $found $key]
            }
            lappend row $pair
        }
        lappend results $row
    }
    return $results
}

# Least-squares coefficients of a linear model, from rows of terms and their values
proc inuwel::least_squares {rows values} {
    if {[llength $rows] != [llength $values]} {
        error "[llength $rows] rows of terms for [llength $values] values"
    }
    set size [llength [lindex $rows 0]]
    if {[llength $rows] < $size} {
        error "[llength $rows] points can't fit $size terms"
    }

    # Build the normal equations
    set matrix [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
    foreach row $rows value $values {
        if {[llength $row] != $size} {
            error "a row holds [llength $row] terms, not $size"
        }
        number $value "fit value"
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
            lset matrix $i $size [expr {[lindex $matrix $i $size] + [lindex $row $i] * $value}]
        }
    }

    # Solve by Gaussian elimination with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i $column} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "the terms of the fit are not independent"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $i $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j <= $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }
    set coefficients {}
    for {set i 0} {$i < $size} {incr i} {
        lappend coefficients [expr {[lindex $matrix $i $size] / [lindex $matrix $i $i]}]
    }
    return $coefficients
}
