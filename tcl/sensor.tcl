# Ring frequencies at the test conditions

namespace eval inuwel {
    variable gate_s 128e-9
    variable stdcells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
}

# Count conditions, whatever the corner's own supplies and temperature
proc inuwel::test_header {} {
    return [header -temp 25 -vdd 1.0 -vsm 1.2]
}

# Run both rings and measure their frequencies over their second and third periods after the enable, at the test
# conditions unless a header is given. The header's weak gate turns it on over about 10 ns, so the rings are enabled
# at 15 ns, once the switched rail has settled, and the run takes long steps until then. The run ends at stop_ns,
# which must leave both rings their fourth rising edge after the enable: the p ring of the extracted sensor makes it
# at 26.8 ns at tt and the test conditions, and at 30.4 ns with the slow pMOS section of the selectivity run.
# Two periods from the settled rail at 10 ps steps read both frequencies within 0.02% of six periods from an enable
# at 1.5 ns at 2.5 ps steps, in about a quarter of the time of six periods at 5 ps steps (hand runs on the extracted
# sensor at tt, doc/notes/sensor.rst).
proc inuwel::ring_frequencies {name {header ""} {stop_ns 34}} {
    variable stdcells
    number $stop_ns "the run's end"
    set deck [expr {$header eq "" ? [test_header] : $header}]
    append deck "
.include $::env(SIGNOFF_NETLIST)
.include $stdcells

* supplies, ramped from zero because the rings' operating point fails when cold
vdd vdd 0 dc {vdd} pwl(0 0 0.5n {vdd})

* enable through a kit buffer once the header has charged the ring rail
ven en_source 0 pwl(0 0 15n 0 15.1n {vdd})
xbuffer osc_en en_source vdd 0 sg13g2_buf_1
xsensor osc_en 0 0 ro_n ro_p vdd 0 inuwel_sensor

[ring_loads vdd]
.tran 10p ${stop_ns}n
.control
save v(ro_n) v(ro_p)
* Take long steps until the enable and steps of up to 10 ps from then on.
* ngspice reads nostepsizelimit again when it resumes, and the stop is deleted first because its condition still holds.
set nostepsizelimit
stop when time > 14.8n
run
unset nostepsizelimit
delete all
resume
let half = 0.5 * @vdd\[dc\]
meas tran period_n trig v(ro_n) val=\$&half td=15n rise=2 targ v(ro_n) val=\$&half td=15n rise=4
meas tran period_p trig v(ro_p) val=\$&half td=15n rise=2 targ v(ro_p) val=\$&half td=15n rise=4
.endc
"
    set log [simulate $name $deck]
    return [dict create f_n_hz [expr {2.0 / [value $log period_n]}] f_p_hz [expr {2.0 / [value $log period_p]}]]
}

# Counter clock pins and wire on each ring output, powered from a given supply node
proc inuwel::ring_loads {supply} {
    set text "* counter clock loads\n"
    foreach ring {n p} {
        append text "xsync_${ring}1 sync_${ring}1 ro_$ring 0 $supply $supply 0 sg13g2_dfrbpq_1\n"
        append text "xsync_${ring}2 sync_${ring}2 ro_$ring 0 $supply $supply 0 sg13g2_dfrbpq_1\n"
        append text "xgate_$ring gated_$ring ro_$ring 0 $supply 0 sg13g2_lgcp_1\n"
        append text "xwire_$ring ro_$ring 0 cparasitic c=10f\n"
    }
    return $text
}

# Sensor and counter as inuwel_top connects them, with its estimated wire loads, each on a supply node of its own
proc inuwel::sensor_counter {sensor_supply counter_supply} {
    return "xsensor osc_en ro_off ro_hold ro_n ro_p $sensor_supply 0 inuwel_sensor
xcounter clk rst_n start shift ro_n ro_p pd osc_en sdo done sync_n sync_p ro_off ro_hold $counter_supply 0 inuwel_counter
xcwire_osc_en osc_en 0 cparasitic c=5f
xcwire_ro_n ro_n 0 cparasitic c=10f
xcwire_ro_p ro_p 0 cparasitic c=10f
xcwire_ro_off ro_off 0 cparasitic c=3f
xcwire_ro_hold ro_hold 0 cparasitic c=3f"
}

# Rings whose outputs rose above a tenth of VDD between a time and the clamps' release; each one's peak is printed
proc inuwel::clamped_rings {waves vdd from release} {
    set high {}
    foreach ring {n p} {
        if {![dict exists $waves v(ro_$ring)]} {
            error "the waves hold no v(ro_$ring)"
        }
        set highest [highest [dict get $waves v(ro_$ring)] $from $release]
        if {$highest > 0.1 * $vdd} {
            puts [format "ro_%s reached %.3f V while clamped" $ring $highest]
            lappend high $ring
        }
    }
    return $high
}

# Run a script with the header's temperature and supplies replaced, then restore them
proc inuwel::at_conditions {name temp vdd vsm script} {
    set saved [dict create]
    foreach variable {SIGNOFF_HEADER SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_VSM} {
        dict set saved $variable $::env($variable)
    }
    set header [file join $::env(SIGNOFF_DIR) header_$name.spice]
    write_file $header [header -temp $temp -vdd $vdd -vsm $vsm]
    array set ::env [list SIGNOFF_HEADER $header SIGNOFF_TEMP $temp SIGNOFF_VDD $vdd SIGNOFF_VSM $vsm]
    catch {uplevel 1 $script} result options
    array set ::env $saved
    return -options $options $result
}

# Put the counter's d_cosim subcircuit into the run folder as counter_cosim.spice.
# Link the Icarus build there too, because ngspice lowers the case of sim_args paths.
proc inuwel::cosim_counter {root folder} {
    set build [file join $root build inuwel_counter.vvp]
    if {![file exists $build]} {
        error "there is no Icarus build of the counter $build; run make first"
    }
    file delete [file join $folder counter.vvp]
    file link -symbolic [file join $folder counter.vvp] $build
    set cosim [string map [list {$ROOT/build/inuwel_counter.vvp} ./counter.vvp] [read_file [file join $root spice inuwel_counter_cosim.spice]]]
    if {![string match *./counter.vvp* $cosim]} {
        error "spice/inuwel_counter_cosim.spice does not load \$ROOT/build/inuwel_counter.vvp"
    }
    write_file [file join $folder counter_cosim.spice] $cosim
}

# Codes that a part of this corner can be fused at, counted at the test conditions: those of both rounded counts
# of each ring (its phase), and those between the 0.135% and 99.865% points of the code over the phase and the
# rings' own mismatch, at the count sigmas that the calibration took for the corner
proc inuwel::reachable_codes {name {modes base}} {
    variable gate_s
    set rings [ring_frequencies $name]
    set n_periods [expr {[dict get $rings f_n_hz] * $gate_s}]
    set p_periods [expr {[dict get $rings f_p_hz] * $gate_s}]
    set n_counts [possible_counts [dict get $rings f_n_hz] $gate_s]
    set p_counts [possible_counts [dict get $rings f_p_hz] $gate_s]
    set phase_codes [count_codes $n_counts $p_counts]
    lassign [count_sigma $::env(SIGNOFF_PROCESS)] sigma_n sigma_p
    set tolerance [test_tolerance $::env(SIGNOFF_PROCESS)]
    set pairs [count_pairs $n_periods $p_periods $sigma_n $sigma_p 100000 1 $tolerance]
    set result [dict create n_counts $n_counts p_counts $p_counts phase_codes $phase_codes n_periods $n_periods p_periods $p_periods]
    foreach mode $modes {
        set codes [window_codes [code_window $pairs [mode_coefficients $mode]]]
        dict set result codes_$mode $codes
        puts [format "counted at 25 C, VDD 1.0 V, VSM 1.2 V: n %.3f and p %.3f periods in the gate, counts n %s, p %s; %s mode: codes %s by phase and %s by phase, mismatch and test tolerance (count sigmas %.3f and %.3f, VDD within %g mV, %g C within %g C)" \
            $n_periods $p_periods $n_counts $p_counts $mode [count_codes $n_counts $p_counts $mode] $codes $sigma_n $sigma_p \
            [dict get $tolerance vdd_mv] 25 [dict get $tolerance temp_c]]
    }
    dict set result codes [dict get $result codes_[lindex $modes 0]]
    return $result
}

# Test tolerance of a corner from the calibration: its bounds and the corner's count slopes
proc inuwel::test_tolerance {process} {
    foreach name {test_tolerance count_slopes} {
        if {![info exists inuwel::calibration::$name]} {
            error "the calibration holds no $name"
        }
    }
    if {![dict exists $inuwel::calibration::count_slopes $process]} {
        error "the calibration holds no count slopes for corner '$process'"
    }
    set tolerance [dict merge $inuwel::calibration::test_tolerance [dict get $inuwel::calibration::count_slopes $process]]
    check_tolerance $tolerance
    return $tolerance
}

# Count sigmas of both rings under mismatch at a corner, from the calibration
proc inuwel::count_sigma {process} {
    if {![dict exists $inuwel::calibration::count_sigma $process]} {
        error "the calibration holds no count sigmas for corner '$process'"
    }
    set sigmas [dict get $inuwel::calibration::count_sigma $process]
    if {[llength $sigmas] != 2} {
        error "the calibration's count sigmas for corner $process are '$sigmas', not two"
    }
    foreach sigma $sigmas {
        if {[number $sigma "the count sigma of corner $process"] < 0} {
            error "the count sigma $sigma of corner $process is negative"
        }
    }
    return $sigmas
}

# Both rings' counts in the gate under the kit's mismatch sections, one draw a seed, at the test conditions, each
# draw ending at stop_ns.
# Returns a dict with the lists count_n and count_p, one count a draw.
proc inuwel::ring_mismatch {name draws {first 1} {stop_ns 32}} {
    variable stdcells
    number $stop_ns "the draws' end"
    foreach value [list $draws $first] {
        if {![string is integer -strict $value] || $value < 1} {
            error "'$value' is not a whole number of draws or a seed"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set table ${name}_periods.txt
    file delete [file join $folder $table]
    at_conditions ${name}_test 25 1.0 1.2 {
        set deck [mismatch_header]
    }
    append deck "
.include $::env(SIGNOFF_NETLIST)
.include $stdcells

* supplies, ramped from zero because the rings' operating point fails when cold
vdd vdd 0 dc 1.0 pwl(0 0 0.5n 1.0)

* enable through a kit buffer once the header has charged the ring rail
ven en_source 0 pwl(0 0 15n 0 15.1n 1.0)

* Hold every node to ground through 1 TOhm, as a guard on the steps before the enable (below); a draw that passed
* with and without it read the same periods to six digits.
.option rshunt=1e12
xbuffer osc_en en_source vdd 0 sg13g2_buf_1
xsensor osc_en 0 0 ro_n ro_p vdd 0 inuwel_sensor

[ring_loads vdd]
.control
save v(ro_n) v(ro_p)
let seed = $first
while seed < [expr {$first + $draws}]
  setseed \$&seed
  reset

  * Take steps of up to 20 ps while the header turns on, because long steps there lost their step at the enable
  * buffer between 3 and 4 ns in 3 of 100 draws at ss and 4 of 25 at sf, then long steps until osc_en, then steps
  * of up to 20 ps. On the extracted sensor at tt these read four draws' periods 0.1 to 0.3% longer than 10 ps
  * steps did, with each draw's departure from the first within 2 ps of theirs, in 86% of the time. The second
  * period after the enable is within 0.05% of the fourth.
  * The run ends at stop_ns, which must leave the p ring its third rising edge: on the extracted sensor that came
  * at 23.1 ns at tt and after 26 ns at ss.
  stop when time > 5n
  tran 20p ${stop_ns}n
  set nostepsizelimit
  delete all
  stop when time > 14.8n
  resume
  unset nostepsizelimit
  delete all
  resume
  meas tran period_n trig v(ro_n) val=0.5 rise=2 targ v(ro_n) val=0.5 rise=3
  meas tran period_p trig v(ro_p) val=0.5 rise=2 targ v(ro_p) val=0.5 rise=3
  echo \"\$&seed \$&period_n \$&period_p\" >> $table
  destroy all
  let seed = seed + 1
end
echo ring_draws = $draws
.endc
"
    simulate $name $deck
    return [ring_counts [file join $folder $table] $draws $first]
}

# Counts in the gate from a table of seed, n period and p period, one draw a line
proc inuwel::ring_counts {path draws first} {
    variable gate_s
    if {![file readable $path]} {
        error "there is no period table $path"
    }
    set result [dict create count_n {} count_p {}]
    set expected $first
    foreach line [split [string trim [read_file $path]] \n] {
        if {[llength $line] != 3} {
            error "$path: the line '$line' does not hold a seed and two periods"
        }
        lassign $line seed period_n period_p
        if {$seed != $expected} {
            error "$path: the line '$line' is not the draw of seed $expected"
        }
        foreach ring {n p} {
            set period [number [set period_$ring] "the $ring period"]
            if {$period <= 0} {
                error "$path: seed $seed gives the $ring ring a period of $period"
            }
            dict lappend result count_$ring [expr {$gate_s / $period}]
        }
        incr expected
    }
    if {$expected - $first != $draws} {
        error "$path holds [expr {$expected - $first}] draws, not $draws"
    }
    return $result
}

# Upper 95% bound of a sample sigma from n draws, through the Wilson-Hilferty form of the chi-square quantile
proc inuwel::sigma_bound {sigma count} {
    number $sigma "the sample sigma"
    if {![string is integer -strict $count] || $count < 2} {
        error "'$count' draws give no bound on a sigma"
    }
    if {$sigma < 0} {
        error "the sample sigma $sigma is negative"
    }
    set freedom [expr {$count - 1.0}]
    set spread [expr {2.0 / (9.0 * $freedom)}]
    set quantile [expr {$freedom * (1.0 - $spread - 1.6449 * sqrt($spread)) ** 3}]
    return [expr {$sigma * sqrt($freedom / $quantile)}]
}

# Code sigma of the map under both rings' count sigmas
proc inuwel::code_sigma {sigma_n sigma_p {coefficients ""}} {
    if {$coefficients eq ""} {
        set coefficients $inuwel::calibration::coefficients
    }
    lassign $coefficients - n_weight p_weight
    foreach value [list $sigma_n $sigma_p] {
        if {[number $value "the count sigma"] < 0} {
            error "the count sigma $value is negative"
        }
    }
    return [expr {hypot($n_weight * $sigma_n, $p_weight * $sigma_p)}]
}

# Model header with the nMOS parameters of one corner section and the pMOS parameters of another
proc inuwel::skewed_header {n_section p_section} {
    set text [header -temp 25 -vdd 1.0 -vsm 1.2]
    set pattern {(?n)^\.lib\s+(\S*cornerMOSlv\.lib)\s+mos_(tt|ss|ff|sf|fs)\s*$}
    if {![regexp -- $pattern $text -> library]} {
        error "the model header names no low-voltage MOS corner section"
    }
    set sections [read_file $library]
    set cards {}
    foreach {device section} [list nmos $n_section pmos $p_section] {
        if {![regexp -- "(?s)\\.LIB mos_$section\\n(.*?)\\.ENDL mos_$section" $sections -> body]} {
            error "$library holds no section mos_$section"
        }
        set found [regexp -all -inline -line -- "^\\s*\\.param\\s+sg13g2_lv_${device}_\\S+\\s*=.*$" $body]
        if {[llength $found] < 10} {
            error "the section mos_$section holds [llength $found] $device parameters"
        }
        lappend cards {*}[lmap card $found {string trim $card}]
    }
    regexp -- {(?s)\.LIB mos_tt\n(.*?)\.ENDL mos_tt} $sections -> typical
    lappend cards {*}[lmap card [regexp -all -inline -line -- {^\s*\.param\s+sg13g2_lv_svaricap\S*\s*=.*$} $typical] {string trim $card}]
    lappend cards ".include [file join [file dirname $library] sg13g2_moslv_mod.lib]"
    regsub -- $pattern $text [string map {\\ \\\\ & \\&} [join $cards \n]] text
    return $text
}
