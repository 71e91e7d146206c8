# Word line while VSM ramps alone with VDD off, at ramps of 10 ns, 100 ns and 1 us

lappend auto_path [file join [pwd] tcl]
package require inuwel

# Take the power-up testbench's circuit, from its held inputs to its starting states, with this run's cells, and
# drive it with VSM and VSMA alone. Simulate the ramp and as long again, with steps of at most a hundredth of it.
set text [inuwel::read_file benches/powerup.sp]
set first [string first "* inputs held low through their buffers" $text]
set last [string first "\n.save " $text]
if {$first < 0 || $last < $first} {
    error "benches/powerup.sp has no block from its held inputs to its .save line"
}
set circuit [string range $text $first $last]

set figures [dict create]
foreach ramp {10n 100n 1u} {
    set seconds [inuwel::seconds $ramp]
    set output [inuwel::simulate powerup_$ramp "[inuwel::header]
.include $::env(SIGNOFF_NETLIST)
.include $inuwel::stdcells
.option method=gear reltol=1e-4

* VSM and VSMA from 0 to their level in $ramp, VDD and the logic rail off
vdd vdd 0 0
vlogic logic 0 0
vsm vsm 0 pwl(0 0 $ramp {vsm})
vsma vsma 0 pwl(0 0 $ramp {vsm})

$circuit
.save wl
.tran [format %g [expr {$seconds / 1000}]] [format %g [expr {2 * $seconds}]] 0 [format %g [expr {$seconds / 100}]]
.control
run
meas tran wl_peak max v(wl)
let wl_peak_mv = wl_peak * 1e3
print wl_peak_mv
.endc"]
    set peak [inuwel::value $output wl_peak_mv]
    puts [format "VSM from 0 to %s V in %s with VDD off: word line at most %.1f mV" $::env(SIGNOFF_VSM) $ramp $peak]
    dict set figures wl_ramp_${ramp}_mv $peak
}
inuwel::report $figures
