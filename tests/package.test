# Package helpers

package require tcltest
namespace import tcltest::*
package require inuwel

set cases [file join [file dirname [file normalize [info script]]] cases]

test values-1 {reads name = number lines, last value wins} -body {
    inuwel::values "tpd = 1.5e-11\nnoise line\nTPD = 2.5e-11 at= 3e-9\nlevel_mv=1100"
} -result {tpd 2.5e-11 level_mv 1100}

test values-2 {a failed measure is no figure} -body {
    inuwel::value "trise = failed\n" trise
} -returnCodes error -match glob -result {*no figure trise*}

test values-3 {a missing figure fails} -body {
    inuwel::value "" level_mv
} -returnCodes error -match glob -result {*no figure level_mv*}

test header-1 {the typical header swaps every corner section and the temperature} -setup {
    set env(SIGNOFF_HEADER) [file join $cases header_ss.spice]
} -body {
    set text [inuwel::header -typical]
    list [regexp {mos_tt\M} $text] [regexp {mos_ss|res_wcs|cap_wcs|hbt_wcs|dio_ss} $text] [regexp -line {^\.temp 25$} $text]
} -result {1 0 1}

test header-2 {the supplies and temperature can be set apart} -setup {
    set env(SIGNOFF_HEADER) [file join $cases header_ss.spice]
} -body {
    set text [inuwel::header -temp 25 -vdd 1.0 -vsm 1.2]
    list [regexp -line {^\.param vdd=1.0$} $text] [regexp -line {^\.param vsm=1.2$} $text] [regexp -line {^\.temp 25$} $text] [regexp {mos_ss\M} $text]
} -result {1 1 1 1}

test header-5 {every card stays on its own line} -setup {
    set env(SIGNOFF_HEADER) [file join $cases header_ss.spice]
} -body {
    set text [inuwel::header -vsm 1.14 -temp 125]
    list [llength [split [string trim $text] \n]] [regexp -line {^\.param vsm=1.14$} $text] [regexp -line {^\.temp 125$} $text]
} -result {11 1 1}

test header-3 {a garbled value fails} -setup {
    set env(SIGNOFF_HEADER) [file join $cases header_ss.spice]
} -body {
    inuwel::header -temp hot
} -returnCodes error -match glob -result {*not a number*}

test header-4 {a header without the card fails} -setup {
    set env(SIGNOFF_HEADER) [file join $cases header_no_temp.spice]
} -body {
    inuwel::header -temp 25
} -returnCodes error -match glob -result {*holds 0 cards*}

test conditions-1 {a script sees the new conditions, and the old ones come back} -setup {
    set env(SIGNOFF_HEADER) [file join $cases header_ss.spice]
    set env(SIGNOFF_DIR) [makeDirectory conditions]
    array set env {SIGNOFF_TEMP -40 SIGNOFF_VDD 0.95 SIGNOFF_VSM 1.14}
} -body {
    set inside [inuwel::at_conditions nominal 25 1.0 1.2 {
        list $env(SIGNOFF_TEMP) $env(SIGNOFF_VDD) $env(SIGNOFF_VSM) [regexp -line {^\.temp 25$} [inuwel::read_file $env(SIGNOFF_HEADER)]]
    }]
    list $inside $env(SIGNOFF_TEMP) $env(SIGNOFF_VDD) $env(SIGNOFF_VSM) [file tail $env(SIGNOFF_HEADER)]
} -cleanup {
    removeDirectory conditions
} -result {{25 1.0 1.2 1} -40 0.95 1.14 header_ss.spice}

test conditions-2 {an error inside the script still restores the conditions} -setup {
    set env(SIGNOFF_HEADER) [file join $cases header_ss.spice]
    set env(SIGNOFF_DIR) [makeDirectory conditions]
    array set env {SIGNOFF_TEMP -40 SIGNOFF_VDD 0.95 SIGNOFF_VSM 1.14}
} -body {
    list [catch {inuwel::at_conditions hot 125 1.0 1.2 {error "deck failed"}} message] $message $env(SIGNOFF_TEMP) [file tail $env(SIGNOFF_HEADER)]
} -cleanup {
    removeDirectory conditions
} -result {1 {deck failed} -40 header_ss.spice}

test errors-1 {ngspice errors are found} -body {
    llength [inuwel::run_errors "ok\nError: no such vector v(x)\ndoAnalyses: TRAN:  Timestep too small\nfine"]
} -result 2

test errors-2 {a failed measure is an error, a recovered gmin step is not} -body {
    inuwel::run_errors "Warning: Dynamic gmin stepping failed\nperiod_n = failed\nok"
} -result {{period_n = failed}}

test follow-1 {prints the matching lines as they come, also after a carriage return, and keeps the log byte for byte} -setup {
    set folder [makeDirectory follow]
} -body {
    set text "progress 1\rphase wake starts at 0 ns\nnoise 3\nphase wake ends at 162 ns\nlast"
    inuwel::follow [list printf %s $text] [file join $folder run.log] {^phase }
    set handle [open [file join $folder run.log] rb]
    set logged [read $handle]
    close $handle
    string equal $logged $text
} -cleanup {
    removeDirectory follow
} -output "phase wake starts at 0 ns\nphase wake ends at 162 ns\n" -result 1

test follow-2 {error output is followed and logged too} -setup {
    set folder [makeDirectory follow]
} -body {
    inuwel::follow [list sh -c {echo "phase drive starts at 0 ns" >&2}] [file join $folder run.log] {^phase }
    inuwel::read_file [file join $folder run.log]
} -cleanup {
    removeDirectory follow
} -output "phase drive starts at 0 ns\n" -result "phase drive starts at 0 ns\n"

test follow-3 {a command that exits with an error fails after its lines are logged} -setup {
    set folder [makeDirectory follow]
} -body {
    list [catch {inuwel::follow [list sh -c {echo "phase shift starts at 358 ns"; exit 3}] [file join $folder run.log] {^phase }}] \
        [inuwel::read_file [file join $folder run.log]]
} -cleanup {
    removeDirectory follow
} -output "phase shift starts at 358 ns\n" -result [list 1 "phase shift starts at 358 ns\n"]

test follow-4 {a command that cannot start fails} -setup {
    set folder [makeDirectory follow]
} -body {
    inuwel::follow [list no_such_command_here] [file join $folder run.log] {^phase }
} -cleanup {
    removeDirectory follow
} -returnCodes error -match glob -result {*no_such_command_here*}

test follow-5 {a garbled pattern fails} -body {
    inuwel::follow [list printf x] [file join [temporaryDirectory] unused.log] {(}
} -returnCodes error -match glob -result {*no regular expression*}

test simulate-1 {an unknown option or -show without a pattern fails} -body {
    list [catch {inuwel::simulate deck "" -quiet} first] $first [catch {inuwel::simulate deck "" -show} second] $second
} -result {1 {inuwel::simulate: unknown option -quiet} 1 {inuwel::simulate: -show needs a pattern}}

# A signoff output folder with runs of a bench, each with its cells, header and log
proc bench_runs {folder bench runs cells} {
    foreach run $runs {
        set path [file join $folder spec $bench $run]
        file mkdir $path
        inuwel::write_file [file join $path cells.spice] $cells
        inuwel::write_file [file join $path header.spice] ".temp -40\n"
        inuwel::write_file [file join $path command.log] "run $run\n"
    }
}

test driver-run-1 {the one run's view, header and log, extracted or schematic} -setup {
    set folder [makeDirectory runs]
    bench_runs [file join $folder a] settling ss "* The cells of bench settling\n* inuwel_driver, extracted by Magic\n.subckt inuwel_driver\n"
    bench_runs [file join $folder b] settling ss "* The cells of bench settling\n* inuwel_driver\n.subckt inuwel_driver\n"
} -body {
    set a [inuwel::driver_run [file join $folder a] settling]
    set b [inuwel::driver_run [file join $folder b] settling]
    list [dict get $a view] [dict get $b view] [string trim [dict get $a header]] [string trim [dict get $a log]] [file tail [dict get $a run]]
} -cleanup {
    removeDirectory runs
} -result {{extracted layout} schematic {.temp -40} {run ss} ss}

test driver-run-2 {two runs, no run, or a run without the driver fails} -setup {
    set folder [makeDirectory runs]
    bench_runs [file join $folder two] settling {ss ff} "* inuwel_driver, extracted by Magic\n"
    bench_runs [file join $folder none] other ss "* inuwel_driver\n"
    bench_runs [file join $folder nodriver] settling ss "* inuwel_sensor, extracted by Magic\n"
} -body {
    lmap case {two none nodriver} {
        catch {inuwel::driver_run [file join $folder $case] settling} message
        set message
    }
} -cleanup {
    removeDirectory runs
} -match glob -result {{found 2 runs of settling*not one} {found 0 runs of settling*not one} {*holds no inuwel_driver}}

cleanupTests
