# Layout rule check

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout rule_check.py]
set folder [file join $root build rule_cases]

puts "write test layouts to $folder"
exec klayout -zz -r [file join $root tests rule_layouts.py] -rd out=$folder 2>@1

# Run a command and give its exit code and output
proc run_command {command} {
    if {![catch {exec {*}$command 2>@1} output options]} {
        return [list 0 $output]
    }
    set status [dict get $options -errorcode]
    if {[lindex $status 0] ne "CHILDSTATUS"} {
        return [list error $output]
    }
    return [list [lindex $status 2] [regsub {\nchild process exited abnormally$} $output {}]]
}

# Run the check as CI does
proc klayout_check {gds {top rule_case}} {
    run_command [list klayout -zz -r $::script -rd gds=$gds -rd top=$top]
}

# Run the check through strmrun where it is installed. It is KLayout's own script runner and
# starts in a fifth of the time of klayout -zz, which keeps the whole file within seconds.
proc rule_check {gds {top rule_case}} {
    if {[auto_execok strmrun] eq ""} {
        return [klayout_check $gds $top]
    }
    set command [list strmrun -v gds=$gds]
    if {$top ne ""} {
        lappend command -v top=$top
    }
    run_command [lappend command $::script]
}

# Check a test layout once and keep the outcome
proc outcome {case} {
    if {![info exists ::outcomes($case)]} {
        set ::outcomes($case) [rule_check [file join $::folder $case.gds]]
    }
    return $::outcomes($case)
}

# Give the exit code and the summary line of one rule
proc summary {case rule} {
    lassign [outcome $case] code output
    list $code [lsearch -inline [split $output \n] "$rule: *"]
}

# Give the violation lines of one rule
proc locations {case rule} {
    lsearch -all -inline [split [lindex [outcome $case] 1] \n] "  $rule *"
}

# Give the exit code, violation count and farthest N+ distance of a case
proc farthest {case} {
    lassign [summary $case LU.b] code line
    if {![regexp {^LU.b: (\d+) violations, farthest N\+ ([0-9.]+) um} $line -> count distance]} {
        return "no farthest distance in '$line'"
    }
    list $code $count $distance
}

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected"
}

set m1e_text "beside Metal1 wider than 0.3 um over a run above 1 um (limit 0.22 um)"
set m1f_text "beside Metal1 wider than 10 um over a run above 10 um (limit 0.6 um)"
set mxe_text "wider than 0.39 um over a run above 1 um (limit 0.24 um)"
set tm2_text "beside TopMetal2 wider than 5 um over a run above 50 um (limit 5 um)"

puts "LU.b, N+ active to a substrate tie"

test lub-1 {N+ whose far end is 19.95 um from the tie passes} -body {
    summary lub_near LU.b
} -result {0 {LU.b: 0 violations, farthest N+ 19.950 um from a substrate tie (limit 20 um)}}

test lub-2 {N+ whose far end is 20.05 um from the tie fails} -body {
    summary lub_far LU.b
} -result {1 {LU.b: 1 violations, farthest N+ 20.050 um from a substrate tie (limit 20 um)}}

test lub-3 {the failing N+ is located at its far end} -body {
    locations lub_far LU.b
} -result {{  LU.b N+ beyond 20 um at (21.000, 0.000) to (21.050, 1.000) um}}

test lub-4 {an N+ corner 14.1 um off the tie in x and in y is 19.94 um away and passes} -body {
    lassign [farthest lub_diagonal_near] code count distance
    list $code $count [within $distance 19.940 0.002]
} -result {0 0 ok}

test lub-5 {an N+ corner 14.16 um off in x and in y is 20.025 um away and fails} -body {
    lassign [farthest lub_diagonal_far] code count distance
    list $code $count [within $distance 20.025 0.002]
} -result {1 1 ok}

test lub-6 {the farther of two failing areas is the worst, on the left} -body {
    farthest lub_worst_left
} -result {1 2 20.800}

test lub-7 {the farther of two failing areas is the worst, on the right} -body {
    farthest lub_worst_right
} -result {1 2 20.800}

test lub-8 {N+ inside an n-well is no N+ of the rule} -body {
    farthest lub_nwell_nplus
} -result {0 0 9.000}

test lub-9 {P+ inside an n-well is no substrate tie} -body {
    list [summary lub_nwell_tie LU.b] [locations lub_nwell_tie LU.b]
} -result {{1 {LU.b: 1 violations, no substrate tie in the layout}} {{  LU.b N+ area with no tie at (3.000, 0.000) to (10.000, 1.000) um}}}

puts "M1.e and M1.f, Metal1 beside wide Metal1"

test m1e-1 {0.21 um beside a 0.31 um line over a 1.2 um run fails} -body {
    summary m1e_fail M1.e
} -result [list 1 "M1.e: 1 violations, closest 0.210 um $m1e_text"]

test m1e-2 {the failing gap is located} -body {
    locations m1e_fail M1.e
} -result {{  M1.e 0.210 um over 1.200 um at (0.000, 0.310) to (1.200, 0.520) um}}

test m1e-3 {0.22 um beside a 0.31 um line passes} -body {
    summary m1e_pass M1.e
} -result [list 0 "M1.e: 0 violations, closest 0.220 um $m1e_text"]

test m1e-4 {0.21 um beside a line of exactly 0.3 um passes} -body {
    summary m1e_narrow M1.e
} -result [list 0 "M1.e: 0 violations, nothing within 0.44 um $m1e_text"]

test m1e-5 {0.21 um over a run of 0.9 um passes} -body {
    summary m1e_short M1.e
} -result [list 0 "M1.e: 0 violations, nothing within 0.44 um $m1e_text"]

test m1e-6 {0.21 um over a run of exactly 1 um passes} -body {
    summary m1e_run_1um M1.e
} -result [list 0 "M1.e: 0 violations, nothing within 0.44 um $m1e_text"]

test m1e-7 {two wide lines 0.21 um apart fail once} -body {
    summary m1e_both_wide M1.e
} -result [list 1 "M1.e: 1 violations, closest 0.210 um $m1e_text"]

test m1e-8 {a 1.2 um run of which 0.6 um lies beside the wide part passes} -body {
    summary m1e_stub M1.e
} -result [list 0 "M1.e: 0 violations, nothing within 0.44 um $m1e_text"]

test m1e-9 {the closer of two failing gaps is the worst, first in the file} -body {
    list [summary m1e_worst_first M1.e] [llength [locations m1e_worst_first M1.e]]
} -result [list [list 1 "M1.e: 2 violations, closest 0.200 um $m1e_text"] 2]

test m1e-10 {the closer of two failing gaps is the worst, second in the file} -body {
    list [summary m1e_worst_second M1.e] [llength [locations m1e_worst_second M1.e]]
} -result [list [list 1 "M1.e: 2 violations, closest 0.200 um $m1e_text"] 2]

test m1f-1 {0.59 um beside a 10.01 um line over a 10.2 um run fails} -body {
    summary m1f_fail M1.f
} -result [list 1 "M1.f: 1 violations, closest 0.590 um $m1f_text"]

test m1f-2 {0.6 um beside a 10.01 um line passes} -body {
    summary m1f_pass M1.f
} -result [list 0 "M1.f: 0 violations, closest 0.600 um $m1f_text"]

test m1f-3 {0.59 um beside a line of exactly 10 um passes} -body {
    summary m1f_narrow M1.f
} -result [list 0 "M1.f: 0 violations, nothing within 1.2 um $m1f_text"]

test m1f-4 {0.59 um over a run of exactly 10 um passes} -body {
    summary m1f_short M1.f
} -result [list 0 "M1.f: 0 violations, nothing within 1.2 um $m1f_text"]

puts "M2.e to M5.f, Metal2 to Metal5 beside wide metal"

test mx-1 {0.23 um beside a 0.4 um Metal2 line fails} -body {
    summary m2e_fail M2.e
} -result [list 1 "M2.e: 1 violations, closest 0.230 um beside Metal2 $mxe_text"]

test mx-2 {0.24 um beside a 0.4 um Metal2 line passes} -body {
    summary m2e_pass M2.e
} -result [list 0 "M2.e: 0 violations, closest 0.240 um beside Metal2 $mxe_text"]

test mx-3 {0.23 um beside a Metal2 line of exactly 0.39 um passes} -body {
    summary m2e_narrow M2.e
} -result [list 0 "M2.e: 0 violations, nothing within 0.48 um beside Metal2 $mxe_text"]

test mx-4 {0.23 um beside a 0.4 um Metal5 line fails} -body {
    summary m5e_fail M5.e
} -result [list 1 "M5.e: 1 violations, closest 0.230 um beside Metal5 $mxe_text"]

test mx-5 {0.59 um beside a 10.01 um Metal3 line fails} -body {
    summary m3f_fail M3.f
} -result {1 {M3.f: 1 violations, closest 0.590 um beside Metal3 wider than 10 um over a run above 10 um (limit 0.6 um)}}

puts "TM2.bR, TopMetal2 beside wide TopMetal2"

test tm2-1 {4.99 um beside a 5.01 um line over a 50.2 um run fails} -body {
    summary tm2_fail TM2.bR
} -result [list 1 "TM2.bR: 1 violations, closest 4.990 um $tm2_text"]

test tm2-2 {5 um beside a 5.01 um line passes} -body {
    summary tm2_pass TM2.bR
} -result [list 0 "TM2.bR: 0 violations, closest 5.000 um $tm2_text"]

test tm2-3 {4.99 um beside a line of exactly 5 um passes} -body {
    summary tm2_narrow TM2.bR
} -result [list 0 "TM2.bR: 0 violations, nothing within 10 um $tm2_text"]

test tm2-4 {4.99 um over a run of exactly 50 um passes} -body {
    summary tm2_short TM2.bR
} -result [list 0 "TM2.bR: 0 violations, nothing within 10 um $tm2_text"]

test tm2-5 {a wide line under an inductor marker is left out} -body {
    summary tm2_inductor TM2.bR
} -result [list 0 "TM2.bR: 0 violations, nothing within 10 um $tm2_text"]

puts "inputs the check cannot measure"

test input-1 {a missing GDS fails} -body {
    rule_check [file join $folder absent.gds]
} -match glob -result {2 *absent.gds does not exist*FAIL, the check could not run*}

test input-2 {a file of text bytes fails} -body {
    outcome garbled
} -match glob -result {2 *garbled.gds is not a GDS stream*FAIL, the check could not run*}

test input-3 {a truncated GDS fails} -body {
    outcome truncated
} -match glob -result {2 *cannot read*Unexpected end-of-file*FAIL, the check could not run*}

test input-4 {a missing top cell fails} -body {
    rule_check [file join $folder m1e_pass.gds] nocell
} -match glob -result {2 *has no cell named nocell*FAIL, the check could not run*}

test input-5 {a layout without Activ fails} -body {
    summary no_activ LU.b
} -result {2 {LU.b: cannot run, the layout holds no Activ (1/0)}}

test input-6 {a layout without metal fails} -body {
    summary no_metal {wide-metal spacing}
} -result {2 {wide-metal spacing: cannot run, the layout holds no Metal1 to Metal5 or TopMetal2}}

test input-7 {no GDS given fails} -body {
    rule_check {} {}
} -match glob -result {2 *no layout given*}

puts "the klayout command"

test klayout-1 {a clean layout passes} -body {
    lassign [klayout_check [file join $folder lub_near.gds]] code output
    list $code [lindex [split $output \n] end]
} -result {0 {rule_check: PASS}}

test klayout-2 {a failing layout fails} -body {
    lassign [klayout_check [file join $folder m1e_fail.gds]] code output
    list $code [lindex [split $output \n] end]
} -result {1 {rule_check: FAIL, 1 violations}}

test klayout-3 {a garbled file fails} -body {
    lassign [klayout_check [file join $folder garbled.gds]] code output
    list $code [lindex [split $output \n] end]
} -result {2 {rule_check: FAIL, the check could not run}}

cleanupTests
