# Flow report readers

package require tcltest
namespace import tcltest::*
package require inuwel

set cases [file join [file dirname [file normalize [info script]]] cases]

test drc-1 {counts the violations of a router's report} -body {
    inuwel::drc_violations [file join $cases flow_drc.rpt]
} -result 5

test drc-2 {an empty report is a clean route} -body {
    inuwel::drc_violations [file join $cases flow_drc_clean.rpt]
} -result 0

test drc-3 {a violation cut before its bbox fails} -body {
    inuwel::drc_violations [file join $cases flow_drc_cut.rpt]
} -returnCodes error -match glob -result {*violation 2 has no bbox*}

test drc-4 {a timing report is no DRC report} -body {
    inuwel::drc_violations [file join $cases flow_finish.rpt]
} -returnCodes error -match glob -result {*no line of a DRC report*}

test drc-5 {a missing report fails} -body {
    inuwel::drc_violations [file join $cases no_such_file.rpt]
} -returnCodes error -match glob -result {*there is no flow report*}

test slack-1 {worst setup and hold of a known report} -body {
    set report [file join $cases flow_finish.rpt]
    list [inuwel::worst_slack $report max] [inuwel::worst_slack $report min]
} -result {0.37 0.11}

test slack-2 {each corner keeps its own worst} -body {
    set report [file join $cases flow_finish.rpt]
    list [inuwel::corner_slacks $report max] [inuwel::corner_slacks $report min]
} -result {{slow 0.37 fast 1.08} {fast 0.11 slow 0.34}}

test slack-3 {the worst corner wins when its path comes first} -body {
    set report [file join $cases flow_worst_first.rpt]
    list [inuwel::worst_slack $report max] [inuwel::worst_slack $report min]
} -result {-0.07 0.11}

test slack-4 {the worst corner wins when its path comes last} -body {
    set report [file join $cases flow_worst_last.rpt]
    list [inuwel::worst_slack $report max] [inuwel::worst_slack $report min]
} -result {-0.07 0.11}

test slack-5 {a path cut before its slack fails} -body {
    inuwel::worst_slack [file join $cases flow_cut.rpt] max
} -returnCodes error -match glob -result {*has no readable slack*}

test slack-6 {a report of one corner names none and fails} -body {
    inuwel::worst_slack [file join $cases flow_one_corner.rpt] min
} -returnCodes error -match glob -result {*names no single corner*}

test slack-7 {a report without the section fails} -body {
    inuwel::worst_slack [file join $cases flow_drc.rpt] max
} -returnCodes error -match glob -result {*no section 'report_checks -path_delay max'*}

test slack-8 {a missing report fails} -body {
    inuwel::worst_slack [file join $cases no_such_file.rpt] min
} -returnCodes error -match glob -result {*there is no flow report*}

test slack-9 {only max and min are delays} -body {
    inuwel::corner_slacks [file join $cases flow_finish.rpt] setup
} -returnCodes error -match glob -result {*must be max or min*}

test corners-1 {names the corners of a two-corner report} -body {
    inuwel::report_corners [file join $cases flow_finish.rpt]
} -result {fast slow}

test corners-2 {a report of one corner names none} -body {
    inuwel::report_corners [file join $cases flow_one_corner.rpt]
} -result {}

test setup-1 {lists what check_setup printed} -body {
    inuwel::setup_warnings [file join $cases flow_floorplan.log]
} -result {{Warning: There is 1 input port missing set_input_delay.} {Warning: There are 2 output ports missing set_output_delay.} {Warning: There are 3 unconstrained endpoints.}}

test setup-2 {complete constraints print nothing} -body {
    inuwel::setup_warnings [file join $cases flow_floorplan_clean.log]
} -result {}

test setup-3 {a log without check_setup fails} -body {
    inuwel::setup_warnings [file join $cases flow_drc.rpt]
} -returnCodes error -match glob -result {*no section 'check_setup'*}

test setup-4 {a log cut inside check_setup fails} -body {
    inuwel::setup_warnings [file join $cases flow_floorplan_cut.log]
} -returnCodes error -match glob -result {*has no end*}

cleanupTests
