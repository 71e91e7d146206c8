# Ring frequencies at the test conditions

namespace eval inuwel {
    variable gate_s 128e-9
    variable stdcells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
}

# Count conditions, whatever the corner's own supplies and temperature
proc inuwel::test_header {} {
    return [header -temp 25 -vdd 1.0 -vsm 1.2]
}

# Run both rings and measure their frequencies, at the test conditions unless a header is given
proc inuwel::ring_frequencies {name {header ""}} {
    variable stdcells
    set deck [expr {$header eq "" ? [test_header] : $header}]
    append deck "
.include $::env(SIGNOFF_NETLIST)
.include $stdcells

* supplies, ramped from zero because the rings' operating point fails when cold
vdd vdd 0 dc {vdd} pwl(0 0 0.5n {vdd})

* enable through a kit buffer
ven en_source 0 pwl(0 0 1.5n 0 1.6n {vdd})
xbuffer osc_en en_source vdd 0 sg13g2_buf_1
xsensor osc_en 0 0 ro_n ro_p vdd 0 inuwel_sensor

[ring_loads vdd]
.tran 5p 45n
.control
save v(ro_n) v(ro_p)
run
let half = 0.5 * @vdd\[dc\]
meas tran period_n trig v(ro_n) val=\$&half rise=3 targ v(ro_n) val=\$&half rise=9
meas tran period_p trig v(ro_p) val=\$&half rise=3 targ v(ro_p) val=\$&half rise=9
.endc
"
    set log [simulate $name $deck]
    return [dict create f_n_hz [expr {6.0 / [value $log period_n]}] f_p_hz [expr {6.0 / [value $log period_p]}]]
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

# Codes that the fitted map gives from both rounded counts of each ring, counted at the test conditions
proc inuwel::reachable_codes {name} {
    variable gate_s
    set rings [ring_frequencies $name]
    set n_counts [possible_counts [dict get $rings f_n_hz] $gate_s]
    set p_counts [possible_counts [dict get $rings f_p_hz] $gate_s]
    set codes [count_codes $n_counts $p_counts]
    puts "counted at 25 C, VDD 1.0 V, VSM 1.2 V: n $n_counts, p $p_counts, giving codes $codes"
    return [dict create n_counts $n_counts p_counts $p_counts codes $codes]
}
