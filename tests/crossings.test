# Crossing tables

package require tcltest
namespace import tcltest::*
package require inuwel

set scratch [file join [file dirname [file dirname [file normalize [info script]]]] build tests crossings_cases]
file delete -force $scratch
file mkdir $scratch

# Write a file below the scratch folder
proc scratch_file {name text} {
    global scratch
    set path [file join $scratch $name]
    file mkdir [file dirname $path]
    inuwel::write_file $path $text
    return $path
}

set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
set titles {driver Driver sensor Sensor}

puts "rows of signoff's tables"

test table-1 {two rows come back in order with their eight cells} -body {
    set path [scratch_file table_ok.md "$header| start-up | at most 10 | 3.2984 | ns | ss | 3.2984 | 3.2984 | met on the schematic |\n| step | at most 20 | 25.815 | mV | sf | 25.815 | 25.815 | missed on the schematic |\n"]
    inuwel::spec_table_rows $path
} -result {{start-up {at most 10} 3.2984 ns ss 3.2984 3.2984 {met on the schematic}} {step {at most 20} 25.815 mV sf 25.815 25.815 {missed on the schematic}}}

test table-2 {a missing table fails} -body {
    inuwel::spec_table_rows [file join $scratch nothing.md]
} -returnCodes error -match glob -result {*nothing.md*}

test table-3 {a line with seven cells fails} -body {
    inuwel::spec_table_rows [scratch_file table_short.md "$header| start-up | at most 10 | 3.2984 | ns | ss | 3.2984 | met |\n"]
} -returnCodes error -match glob -result {*no eight columns*}

test table-4 {a table without its header fails} -body {
    inuwel::spec_table_rows [scratch_file table_bare.md "| start-up | at most 10 | 3.2984 | ns | ss | 3.2984 | 3.2984 | met |\n"]
} -returnCodes error -match glob -result {*no table header*}

test table-5 {a header without rows fails} -body {
    inuwel::spec_table_rows [scratch_file table_empty.md $header]
} -returnCodes error -match glob -result {*holds no row*}

test table-6 {a line that is cut short fails} -body {
    inuwel::spec_table_rows [scratch_file table_cut.md "$header| start-up | at most 10 | 3.29\n"]
} -returnCodes error -match glob -result {*no table line*}

puts "views of a run folder"

test views-1 {an extracted cell and two schematics are told apart} -body {
    scratch_file run_ok/netlists/inuwel_sensor.spice "* inuwel_sensor, extracted by Magic\n.subckt inuwel_sensor a b\n.ends\n"
    scratch_file run_ok/netlists/sg13g2_buf_1.schematic.spice ".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n"
    scratch_file run_ok/netlists/inuwel_array.schematic.spice ".subckt inuwel_array a\n.ends\n"
    scratch_file run_ok/netlists/kit/sg13g2_buf_1.spice ".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n"
    inuwel::run_views [file join $scratch run_ok]
} -result {extracted inuwel_sensor schematic {inuwel_array sg13g2_buf_1}}

test views-2 {a netlist that says neither fails} -body {
    scratch_file run_odd/netlists/inuwel_driver.spice ".subckt inuwel_driver a\n.ends\n"
    inuwel::run_views [file join $scratch run_odd]
} -returnCodes error -match glob -result {*neither a schematic nor an extraction*}

test views-3 {a folder without netlists fails} -body {
    file mkdir [file join $scratch run_none]
    inuwel::run_views [file join $scratch run_none]
} -returnCodes error -match glob -result {*no netlists folder*}

test views-4 {an empty netlists folder fails} -body {
    file mkdir [file join $scratch run_empty netlists]
    inuwel::run_views [file join $scratch run_empty]
} -returnCodes error -match glob -result {*holds no netlist*}

test views-5 {an extraction titled for another cell fails} -body {
    scratch_file run_swapped/netlists/inuwel_sensor.spice "* inuwel_driver, extracted by Magic\n.subckt inuwel_sensor a\n.ends\n"
    inuwel::run_views [file join $scratch run_swapped]
} -returnCodes error -match glob -result {*neither*}

puts "sentences that name a run"

test sentence-1 {one bench, one extracted cell and three schematics} -body {
    inuwel::run_sentence startup 1234abc {} {extracted inuwel_sensor schematic {sg13g2_lgcp_1 sg13g2_buf_1 sg13g2_dfrbpq_1}}
} -result {The startup testbench was run at every crossing on commit 1234abc. It simulated the extracted layout of inuwel_sensor and the schematics of sg13g2_buf_1, sg13g2_dfrbpq_1 and sg13g2_lgcp_1.}

test sentence-2 {two benches, uncommitted files and schematics alone} -body {
    inuwel::run_sentence {margins system} 1234abc {scripts/crossings.tcl tcl/crossings.tcl} {extracted {} schematic inuwel_array}
} -result {The margins and system testbenches were run at every crossing on commit 1234abc, with uncommitted changes to scripts/crossings.tcl and tcl/crossings.tcl. They simulated the schematic of inuwel_array.}

test sentence-3 {a garbled commit fails} -body {
    inuwel::run_sentence startup HEAD {} {extracted inuwel_sensor schematic {}}
} -returnCodes error -match glob -result {*no commit*}

test sentence-4 {a run without cells fails} -body {
    inuwel::run_sentence startup 1234abc {} {extracted {} schematic {}}
} -returnCodes error -match glob -result {*no cell*}

puts "sections of the document"

set driver_section [inuwel::crossing_section Driver {{Run on commit 1111111.}} {{ss_cold_low {ss, -40 C} level {at most 15 mV} {1.15 mV} met}}]
set sensor_section [inuwel::crossing_section Sensor {{Run on commit 2222222.}} {{ff_hot_low {ff, 125 C} start-up {at most 10 ns} {1.59 ns} met}}]
set document "Crossings\n=========\n\nGenerated.\n\n$driver_section\n$sensor_section"

test section-1 {a section holds its heading, paragraph and rows} -body {
    set driver_section
} -result "Driver\n------\n\nRun on commit 1111111.\n\n.. list-table::\n   :header-rows: 1\n\n   * - Crossing\n     - Conditions\n     - Row\n     - Limit\n     - Figure\n     - Status\n   * - ss_cold_low\n     - ss, -40 C\n     - level\n     - at most 15 mV\n     - 1.15 mV\n     - met\n"

test section-2 {each group gets back its own section, in either order} -body {
    set forward [inuwel::crossing_sections $document $titles]
    set backward [inuwel::crossing_sections "Crossings\n=========\n\n$sensor_section\n$driver_section" $titles]
    list [expr {[dict get $forward driver] eq $driver_section}] [expr {[dict get $forward sensor] eq $sensor_section}] \
        [expr {[dict get $backward driver] eq $driver_section}] [expr {[dict get $backward sensor] eq $sensor_section}]
} -result {1 1 1 1}

test section-3 {a placeholder section is read back} -body {
    dict get [inuwel::crossing_sections "Crossings\n=========\n\n[inuwel::crossing_placeholder Sensor]" $titles] sensor
} -result "Sensor\n------\n\nThis group has not been run at the crossings yet.\n"

test section-4 {a section of no group fails} -body {
    inuwel::crossing_sections "$document\nColumn\n------\n\ntext\n" $titles
} -returnCodes error -match glob -result {*'Column' belongs to no group*}

test section-5 {a section given twice fails} -body {
    inuwel::crossing_sections "$document\n$sensor_section" $titles
} -returnCodes error -match glob -result {*there twice*}

test section-6 {a table outside the sections, as in one flat table, fails} -body {
    inuwel::crossing_sections "Crossings\n=========\n\n.. list-table::\n   :header-rows: 1\n\n$driver_section" $titles
} -returnCodes error -match glob -result {*outside every group's section*}

test section-7 {a section that lost its table fails} -body {
    inuwel::crossing_sections "Crossings\n=========\n\nSensor\n------\n\nRun on commit 2222222.\n" $titles
} -returnCodes error -match glob -result {*sensor holds no table*}

test section-8 {a row with a cell too few fails} -body {
    inuwel::crossing_section Sensor {} {{ff_hot_low {ff, 125 C} start-up {at most 10 ns} met}}
} -returnCodes error -match glob -result {*no six cells*}

cleanupTests
