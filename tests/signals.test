# Waveform measurements

package require tcltest
namespace import tcltest::*
package require inuwel

# A 1 GHz square wave sampled every 100 ps, rising at 0.25, 1.25, 2.25 ns
set square {}
for {set i 0} {$i <= 40} {incr i} {
    set time [expr {$i * 1e-10}]
    set phase [expr {fmod($time + 0.75e-9, 1e-9)}]
    lappend square [list $time [expr {$phase < 0.5e-9 ? 1.0 : 0.0}]]
}

test crossings-1 {rising edges of a known square wave} -body {
    lmap time [inuwel::crossings $square 0.5 rise] {format %.3g [expr {$time * 1e9}]}
} -result {0.25 1.25 2.25 3.25}

test crossings-2 {falling edges are not rising ones} -body {
    lmap time [inuwel::crossings $square 0.5 fall] {format %.3g [expr {$time * 1e9}]}
} -result {0.75 1.75 2.75 3.75}

test crossings-3 {interpolates between samples} -body {
    format %.4g [lindex [inuwel::crossings {{0 0} {1e-9 1.0}} 0.25 rise] 0]
} -result 2.5e-10

test crossings-4 {a garbled sample fails} -body {
    inuwel::crossings {{0 0} {1e-9 high}} 0.5 rise
} -returnCodes error -match glob -result {*not a time and a value*}

test crossings-5 {a single sample fails} -body {
    inuwel::crossings {{0 0}} 0.5 rise
} -returnCodes error -match glob -result {*at least two*}

test window-1 {counts edges strictly inside the window} -body {
    inuwel::count_between {1 2 3 4 5} 2 5
} -result 2

test window-2 {a reversed window fails} -body {
    inuwel::count_between {1 2 3} 3 1
} -returnCodes error -match glob -result {*before it opens*}

test level-1 {logic levels near the rails} -body {
    list [inuwel::logic_level 0.98 1.0] [inuwel::logic_level 0.02 1.0]
} -result {1 0}

test level-2 {a level between the rails fails} -body {
    inuwel::logic_level 0.5 1.0
} -returnCodes error -match glob -result {*no logic level*}

test decode-1 {n count in the upper byte, MSB first} -body {
    inuwel::decode_counts {0 0 1 0 1 1 0 1  0 0 1 0 0 1 1 0}
} -result {45 38}

test decode-2 {a swapped bit order gives another answer} -body {
    inuwel::decode_counts [lreverse {0 0 1 0 1 1 0 1  0 0 1 0 0 1 1 0}]
} -result {100 180}

test decode-3 {a short register fails} -body {
    inuwel::decode_counts {1 0 1}
} -returnCodes error -match glob -result {*16 bits*}

test decode-4 {an unknown bit fails} -body {
    inuwel::decode_counts {0 0 1 0 1 1 0 x  0 0 1 0 0 1 1 0}
} -returnCodes error -match glob -result {*not a bit*}


set cases [file join [file dirname [file normalize [info script]]] cases]

test waves-1 {reads named vectors against one time column} -body {
    set waves [inuwel::read_waves [file join $cases waves_ok.txt]]
    list [dict keys $waves] [lindex [dict get $waves v(sdo)] 2]
} -result {{v(clk) v(sdo)} {2.000000e-09 0.000000e+00}}

test waves-2 {a cut line fails} -body {
    inuwel::read_waves [file join $cases waves_cut.txt]
} -returnCodes error -match glob -result {*does not hold 3 numbers*}

test waves-3 {a missing file fails} -body {
    inuwel::read_waves [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*no waveform file*}

test value-1 {interpolates a known ramp} -body {
    inuwel::value_at {{0 0} {1e-9 1.0} {2e-9 1.0}} 0.25e-9
} -result 0.25

test value-2 {a time past the end fails} -body {
    inuwel::value_at {{0 0} {1e-9 1.0}} 2e-9
} -returnCodes error -match glob -result {*outside the waveform*}


test seconds-1 {SPICE times with and without a unit} -body {
    lmap word {15n 2.5e-9 40ps} {format %.4g [inuwel::seconds $word]}
} -result {1.5e-08 2.5e-09 4e-11}

test seconds-2 {a garbled time fails} -body {
    inuwel::seconds 15x
} -returnCodes error -match glob -result {*not a time*}

test lowest-1 {the dip of a known pulse} -body {
    inuwel::lowest {{0 0} {1e-9 -0.13} {2e-9 0.5} {3e-9 1.1}} 0 3e-9
} -result -0.13

test lowest-2 {a dip outside the window is not taken} -body {
    inuwel::lowest {{0 -0.2} {1e-9 -0.13} {2e-9 0.5} {3e-9 -0.05}} 0.5e-9 3e-9
} -result -0.13

test lowest-3 {the same dip found with the samples in either order of depth} -body {
    list [inuwel::lowest {{0 -0.1} {1e-9 -0.3}} 0 1e-9] [inuwel::lowest {{0 -0.3} {1e-9 -0.1}} 0 1e-9]
} -result {-0.3 -0.3}

test lowest-4 {a garbled sample fails} -body {
    inuwel::lowest {{0 0} {1e-9 low}} 0 1e-9
} -returnCodes error -match glob -result {*not a time and a value*}

test lowest-5 {an empty window fails} -body {
    inuwel::lowest {{0 0} {1e-9 0.1}} 2e-9 3e-9
} -returnCodes error -match glob -result {*no sample*}

# Sample a first-order step of 100 mV with a 1 ns time constant from 2 ns
proc exponential {{sign 1}} {
    set samples {}
    for {set step 0} {$step <= 1000} {incr step} {
        set time [expr {$step * 10e-12}]
        set value [expr {$time < 2e-9 ? 1.0 : 1.0 + $sign * 0.1 * (1.0 - exp(-($time - 2e-9) / 1e-9))}]
        lappend samples [list $time $value]
    }
    return $samples
}

test settle-1 {a first-order rise settles to 5 mV of 100 mV in three time constants} -body {
    format %.2f [expr {[inuwel::settle_time [exponential] 2e-9 10e-9 1.1 0.005] * 1e9}]
} -result 3.00

test settle-2 {a falling step settles in the same time} -body {
    format %.2f [expr {[inuwel::settle_time [exponential -1] 2e-9 10e-9 0.9 0.005] * 1e9}]
} -result 3.00

test settle-3 {an overshoot that leaves the band again counts from its return} -body {
    set samples {{0 1.0} {1e-9 1.2} {2e-9 1.3} {3e-9 1.2} {4e-9 1.2}}
    format %.2f [expr {[inuwel::settle_time $samples 0 4e-9 1.2 0.05] * 1e9}]
} -result 2.50

test settle-4 {a signal still outside the band at the end fails} -body {
    inuwel::settle_time [exponential] 2e-9 4e-9 1.1 0.005
} -returnCodes error -match glob -result {*not settled*}

test settle-5 {a garbled sample fails} -body {
    inuwel::settle_time {{0 1.0} {1e-9 x} {2e-9 1.1}} 0 2e-9 1.1 0.005
} -returnCodes error -match glob -result {*not a time and a value*}

test settle-6 {a window with no samples fails} -body {
    inuwel::settle_time [exponential] 20e-9 30e-9 1.1 0.005
} -returnCodes error -match glob -result {*fewer than two samples*}

test highest-1 {the highest sample inside the window wins, not one outside it} -body {
    inuwel::highest {{0 5.0} {1 2.0} {2 3.0} {3 1.0} {4 9.0}} 0.5 3.5
} -result 3.0

test highest-2 {a peak at the window's start is found} -body {
    inuwel::highest {{0 1.0} {1 4.0} {2 3.0} {3 2.0}} 1 3
} -result 4.0

test highest-3 {negative values keep their sign} -body {
    inuwel::highest {{0 -3.0} {1 -1.5} {2 -2.0}} 0 2
} -result -1.5

test highest-4 {a garbled sample fails} -body {
    inuwel::highest {{0 1.0} {1 x}} 0 1
} -returnCodes error -match glob -result {*not a time and a value*}

# Build a two-level waveform from a list of {time level} steps with 10 ps edges
proc steps {changes stop} {
    set samples {}
    set level 0.0
    foreach {time next} $changes {
        lappend samples [list $time $level] [list [expr {$time + 10e-12}] $next]
        set level $next
    }
    lappend samples [list $stop $level]
    return $samples
}

# A ring with rising edges at 1, 3, 5, ... 19 ns
proc ring {} {
    set changes {}
    for {set k 0} {$k < 10} {incr k} {
        lappend changes [expr {(2 * $k + 1) * 1e-9}] 1.0 [expr {(2 * $k + 2) * 1e-9}] 0.0
    }
    return [steps $changes 21e-9]
}

test gated-1 {edges inside the gate are counted and those outside are not} -body {
    inuwel::gated_edges [ring] [steps {4e-9 1.0 12e-9 0.0} 21e-9] 0.5 0
} -result 4

test gated-2 {a gate that opens twice fails with its own error code} -body {
    catch {inuwel::gated_edges [ring] [steps {2e-9 1.0 6e-9 0.0 10e-9 1.0 14e-9 0.0} 21e-9] 0.5 0} message options
    list [dict get $options -errorcode] $message
} -result {{INUWEL GATE} {rose 2 and fell 2 times, not once each}}

test gated-3 {edges and a gate pulse before the start time are left out} -body {
    inuwel::gated_edges [ring] [steps {0.2e-9 1.0 0.4e-9 0.0 8e-9 1.0 16e-9 0.0} 21e-9] 0.5 1e-9
} -result 4

test gated-4 {a garbled ring sample fails with an ordinary error} -body {
    catch {inuwel::gated_edges {{0 0} {1e-9 x}} [steps {4e-9 1.0 12e-9 0.0} 21e-9] 0.5 0} message options
    list [dict get $options -errorcode] $message
} -match glob -result {NONE *not a time and a value*}

test shifted-1 {a known bit pattern gives both counts, MSB first} -body {
    # n = 0x2E (46), p = 0x31 (49), bits held for 8 ns from 0 and sampled 1 ns into each
    set bits {0 0 1 0 1 1 1 0 0 0 1 1 0 0 0 1}
    set samples [list {0 0.0}]
    foreach bit $bits k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        lappend samples [list [expr {$k * 8e-9 + 10e-12}] [expr {$bit * 1.0}]] [list [expr {$k * 8e-9 + 7.9e-9}] [expr {$bit * 1.0}]]
    }
    inuwel::shifted_counts $samples 1e-9 8e-9 1.0
} -result {46 49}

test shifted-2 {a mid-level bit fails} -body {
    inuwel::shifted_counts {{0 0.5} {200e-9 0.5}} 1e-9 8e-9 1.0
} -returnCodes error -match glob -result {*no logic level*}

# One edge each: a falls at 2 ns, b rises at 5 ns, sampled every nanosecond
set steps [dict create \
    a {{0 1.0} {1e-9 1.0} {2e-9 0.5} {3e-9 0.0} {4e-9 0.0} {5e-9 0.0} {6e-9 0.0}} \
    b {{0 0.0} {1e-9 0.0} {2e-9 0.0} {3e-9 0.0} {4e-9 0.25} {5e-9 0.5} {6e-9 1.0}}]

test single-1 {each named edge at its time, in the order asked} -body {
    set found [inuwel::single_edges $steps 0.5 0 {late b rise early a fall}]
    list [dict keys $found] [format %.3g [dict get $found early]] [format %.3g [dict get $found late]]
} -result {{late early} 2e-09 5e-09}

test single-2 {an edge in the other direction is not taken} -body {
    inuwel::single_edges $steps 0.5 0 {a a rise}
} -returnCodes error -match glob -result {*changed 0 times in the rise direction*}

test single-3 {an edge before the start time is left out} -body {
    inuwel::single_edges $steps 0.5 3e-9 {a a fall}
} -returnCodes error -match glob -result {*changed 0 times*}

test single-4 {two edges fail} -body {
    inuwel::single_edges [dict create c {{0 0} {1e-9 1} {2e-9 0} {3e-9 1}}] 0.5 0 {c c rise}
} -returnCodes error -match glob -result {*changed 2 times in the rise direction, not once*}

test single-5 {a missing signal fails} -body {
    inuwel::single_edges $steps 0.5 0 {d d rise}
} -returnCodes error -match glob -result {*hold no d*}

test single-6 {a garbled sample fails} -body {
    inuwel::single_edges [dict create e {{0 0} {1e-9 high}}] 0.5 0 {e e rise}
} -returnCodes error -match glob -result {*not a time and a value*}

# Word line rising from 1 to 1.2 ns to 1.2 V and falling from 5 to 5.2 ns, sampled every 10 ps to 8 ns. bl stays at
# 1.2 V and blb falls at 0.5 V/ns from 1.1 ns, when the word line crosses half its level, to 1.0 V at 1.5 ns.
proc ramp {time start stop from to} {
    if {$time <= $start} {return $from}
    if {$time >= $stop} {return $to}
    expr {$from + ($to - $from) * ($time - $start) / ($stop - $start)}
}
proc read_waves {{bl_level 1.2}} {
    set waves [dict create v(wl) {} v(bl) {} v(blb) {}]
    for {set step 0} {$step <= 800} {incr step} {
        set time [expr {$step * 10e-12}]
        set wl [expr {$time < 3e-9 ? [ramp $time 1e-9 1.2e-9 0.0 1.2] : [ramp $time 5e-9 5.2e-9 1.2 0.0]}]
        dict lappend waves v(wl) [list $time $wl]
        dict lappend waves v(bl) [list $time $bl_level]
        dict lappend waves v(blb) [list $time [ramp $time 1.1e-9 1.5e-9 1.2 1.0]]
    }
    return $waves
}
proc millivolts {value} {format %.1f [expr {1e3 * $value}]}
proc picoseconds {value} {format %.1f [expr {1e12 * $value}]}

test single-crossing-1 {the rise inside the window, not the fall} -body {
    set wl [dict get [read_waves] v(wl)]
    list [picoseconds [inuwel::single_crossing $wl 0.6 rise 0 8e-9]] [picoseconds [inuwel::single_crossing $wl 0.6 fall 0 8e-9]]
} -result {1100.0 5100.0}

test single-crossing-2 {a window without the edge fails} -body {
    inuwel::single_crossing [dict get [read_waves] v(wl)] 0.6 rise 2e-9 8e-9
} -returnCodes error -match glob -result {*0 times*not once}

test single-crossing-3 {two edges fail} -body {
    inuwel::single_crossing {{0 0} {1e-9 1} {2e-9 0} {3e-9 1}} 0.5 rise 0 3e-9
} -returnCodes error -match glob -result {*2 times*not once}

test split-1 {bl less blb for a stored 1 and blb less bl for a stored 0} -body {
    set waves [read_waves]
    lmap value {1 0} {millivolts [inuwel::value_at [inuwel::bit_line_split [dict get $waves v(bl)] [dict get $waves v(blb)] $value] 1.4e-9]}
} -result {150.0 -150.0}

test split-2 {lines sampled at different times fail} -body {
    inuwel::bit_line_split {{0 1.2} {1e-9 1.2}} {{0 1.2} {2e-9 1.1}} 1
} -returnCodes error -match glob -result {*different times*}

test split-3 {a garbled sample fails} -body {
    inuwel::bit_line_split {{0 1.2} {1e-9 1.2}} {{0 1.2} {1e-9 high}} 1
} -returnCodes error -match glob -result {*not a time and a value*}

test split-4 {a stored value other than 0 or 1 fails} -body {
    inuwel::bit_line_split {{0 1.2} {1e-9 1.2}} {{0 1.2} {1e-9 1.1}} x
} -returnCodes error -match glob -result {*0 or 1*}

test reach-1 {a known ramp reaches 50 mV} -body {
    picoseconds [inuwel::reach_time {{0 0} {1e-9 0} {2e-9 0.2}} 0.05 0 2e-9]
} -result 1250.0

test reach-2 {a signal that never gets there fails with its own error code} -body {
    catch {inuwel::reach_time {{0 0} {1e-9 0.01} {2e-9 0.04}} 0.05 0 2e-9} message options
    dict get $options -errorcode
} -result {INUWEL REACH}

test reach-3 {a signal already above the threshold at the start fails} -body {
    inuwel::reach_time {{0 0.1} {1e-9 0.2}} 0.05 0 1e-9
} -returnCodes error -match glob -result {*already at or above*}

test reads-1 {the split 0.3 ns after the half-level crossing and the time to 50 mV} -body {
    set result [lindex [inuwel::read_splits [read_waves] {1 0.5e-9 4.5e-9} 0.3e-9 0.05] 0]
    list [millivolts [dict get $result level]] [picoseconds [dict get $result half]] \
        [millivolts [dict get $result split]] [picoseconds [dict get $result reach]]
} -result {1200.0 1100.0 150.0 100.0}

test reads-2 {a stored 0 on the same lines gives a negative split that never reaches 50 mV} -body {
    set result [lindex [inuwel::read_splits [read_waves] {0 0.5e-9 4.5e-9} 0.3e-9 0.05] 0]
    list [millivolts [dict get $result split]] [dict get $result reach]
} -result {-150.0 {}}

test reads-3 {a slower split is smaller at the sense time and later to 50 mV} -body {
    set result [lindex [inuwel::read_splits [read_waves] {1 0.5e-9 4.5e-9} 0.1e-9 0.03] 0]
    list [millivolts [dict get $result split]] [picoseconds [dict get $result reach]]
} -result {50.0 60.0}

test reads-4 {a missing line fails} -body {
    inuwel::read_splits [dict remove [read_waves] v(blb)] {1 0.5e-9 4.5e-9} 0.3e-9 0.05
} -returnCodes error -match glob -result {*hold no v(blb)*}

test reads-5 {a garbled list of reads fails} -body {
    inuwel::read_splits [read_waves] {1 0.5e-9} 0.3e-9 0.05
} -returnCodes error -match glob -result {*for each read*}

test reads-6 {a read whose word line does not rise in the window fails} -body {
    inuwel::read_splits [read_waves] {1 2e-9 4.5e-9} 0.3e-9 0.05
} -returnCodes error -match glob -result {*0 times*}

test reads-7 {a sense time past the window fails} -body {
    inuwel::read_splits [read_waves] {1 0.5e-9 1.3e-9} 0.3e-9 0.05
} -returnCodes error -match glob -result {*past the read's end*}

test worst-read-1 {smallest split and longest time, in both orders} -body {
    set early [dict create split 0.12 reach 0.1e-9]
    set late [dict create split 0.15 reach 0.2e-9]
    list [inuwel::worst_read [list $early $late]] [inuwel::worst_read [list $late $early]]
} -result {{split 0.12 reach 2e-10} {split 0.12 reach 2e-10}}

test worst-read-2 {a read that never reached the threshold leaves no time, in both orders} -body {
    set never [dict create split 0.02 reach {}]
    set late [dict create split 0.15 reach 0.2e-9]
    list [inuwel::worst_read [list $never $late]] [inuwel::worst_read [list $late $never]]
} -result {{split 0.02 reach {}} {split 0.02 reach {}}}

test worst-read-3 {no reads or a read without its split fails} -body {
    list [catch {inuwel::worst_read {}}] [catch {inuwel::worst_read {{reach 1e-10}}}]
} -result {1 1}

test high-line-1 {a 1 pulls blb low and leaves bl high, a 0 the other way} -body {
    list [inuwel::write_high_line 1] [inuwel::write_high_line 0]
} -result {v(bl) v(blb)}

test high-line-2 {a value other than 0 or 1 fails} -body {
    inuwel::write_high_line {}
} -returnCodes error -match glob -result {*0 or 1*}

# bl dips to 1.1 V at 3 ns while the word line is high and to 1.0 V at 6 ns after it fell
proc write_waves {} {
    set waves [read_waves]
    dict set waves v(bl) [lmap sample [dict get $waves v(bl)] {
        lassign $sample time
        list $time [expr {1.2 - [ramp $time 2.5e-9 3e-9 0.0 0.1] + [ramp $time 3e-9 3.5e-9 0.0 0.1] \
            - [ramp $time 5.5e-9 6e-9 0.0 0.2] + [ramp $time 6e-9 6.5e-9 0.0 0.2]}]
    }]
    return $waves
}

test high-levels-1 {the high line's dip until the word line falls, not after} -body {
    set result [lindex [inuwel::write_high_levels [write_waves] {1 0.5e-9 5e-9}] 0]
    list [dict get $result line] [picoseconds [dict get $result fall]] [millivolts [dict get $result lowest]]
} -result {v(bl) 5100.0 1100.0}

test high-levels-1b {a dip before the word line rises is not the written cell's} -body {
    set waves [write_waves]
    dict set waves v(bl) [lmap sample [dict get $waves v(bl)] {
        lassign $sample time volts
        list $time [expr {$volts - [ramp $time 0.5e-9 0.7e-9 0.0 0.3] + [ramp $time 0.7e-9 0.9e-9 0.0 0.3]}]
    }]
    set result [lindex [inuwel::write_high_levels $waves {1 0.2e-9 5e-9}] 0]
    list [picoseconds [dict get $result rise]] [millivolts [dict get $result lowest]]
} -result {1100.0 1100.0}

test high-levels-2 {a written 0 takes blb} -body {
    set result [lindex [inuwel::write_high_levels [write_waves] {0 0.5e-9 5e-9}] 0]
    list [dict get $result line] [millivolts [dict get $result lowest]]
} -result {v(blb) 1000.0}

test high-levels-3 {a missing high line fails} -body {
    inuwel::write_high_levels [dict remove [write_waves] v(bl)] {1 0.5e-9 5e-9}
} -returnCodes error -match glob -result {*hold no v(bl)*}

test high-levels-4 {a garbled list of writes fails} -body {
    inuwel::write_high_levels [write_waves] {1 0.5e-9 5e-9 0}
} -returnCodes error -match glob -result {*for each write*}

test least-1 {the smaller value, in both orders} -body {
    set low [dict create lowest 1.10]
    set high [dict create lowest 1.15]
    list [inuwel::least [list $low $high] lowest] [inuwel::least [list $high $low] lowest]
} -result {1.1 1.1}

test least-2 {a result without the key or with a garbled value fails} -body {
    list [catch {inuwel::least {{lowest 1.1} {other 1.0}} lowest}] [catch {inuwel::least {{lowest 1.1} {lowest x}} lowest}] [catch {inuwel::least {} lowest}]
} -result {1 1 1}

test most-1 {the larger value, in both orders} -body {
    set low [dict create deselect 0.4e-9]
    set high [dict create deselect 0.6e-9]
    list [picoseconds [inuwel::most [list $low $high] deselect]] [picoseconds [inuwel::most [list $high $low] deselect]]
} -result {600.0 600.0}

test most-2 {a result without the key, with a garbled value, or no result fails} -body {
    list [catch {inuwel::most {{deselect 1} {other 2}} deselect}] [catch {inuwel::most {{deselect 1} {deselect x}} deselect}] [catch {inuwel::most {} deselect}]
} -result {1 1 1}

proc femtocoulombs {value} {format %.2f [expr {1e15 * $value}]}

test charge-1 {1 mA for 2 ns is 2 pC, the window's ends interpolated between samples} -body {
    femtocoulombs [inuwel::charge {{0 1e-3} {1e-9 1e-3} {4e-9 1e-3}} 0.5e-9 2.5e-9]
} -result 2000.00

test charge-2 {a ramp's area, less a steady draw over the window} -body {
    list [femtocoulombs [inuwel::charge {{0 0} {2e-9 2e-3}} 0 2e-9]] [femtocoulombs [inuwel::charge {{0 0} {2e-9 2e-3}} 0 2e-9 1e-3]]
} -result {2000.00 0.00}

test charge-3 {a reversed window, a window past the samples, or a garbled sample fails} -body {
    list [catch {inuwel::charge {{0 0} {2e-9 1}} 1e-9 0.5e-9}] [catch {inuwel::charge {{0 0} {2e-9 1}} 1e-9 3e-9}] \
        [catch {inuwel::charge {{0 0} {1e-9 x} {2e-9 1}} 0 2e-9}]
} -result {1 1 1}

# One select, sampled every 10 ps to 8 ns. sel rises from 1.0 to 1.1 ns and falls from 5.0 to 5.1 ns to and from 1 V.
# The word line rises linearly from 1.2 to 2.2 ns to 1.2 V and falls linearly from 5.2 ns to 0 over fall_time.
# pre_n falls from 1 V over 0.1 ns from pre_at. VSM delivers 50 uA from 1.05 ns, 200 uA more from 1.05 to 1.55 ns,
# and 150 uA from 5.05 to 5.35 ns, then nothing, each change over 10 ps: 99.75 fC above the steady draw at the select
# (the steady draw ramps in over its first 10 ps) and 45.25 fC at the deselect.
proc select_waves {{fall_time 0.6e-9} {pre_at 5.5e-9} {floor 0.0} {sign -1}} {
    set waves [dict create v(sel) {} v(wl) {} v(pre_n) {} i(vsm) {}]
    for {set step 0} {$step <= 800} {incr step} {
        set time [expr {$step * 10e-12}]
        set sel [expr {$time < 3e-9 ? [ramp $time 1e-9 1.1e-9 0.0 1.0] : [ramp $time 5e-9 5.1e-9 1.0 0.0]}]
        set wl [expr {$time < 3e-9 ? [ramp $time 1.2e-9 2.2e-9 0.0 1.2] : [ramp $time 5.2e-9 [expr {5.2e-9 + $fall_time}] 1.2 $floor]}]
        if {$time < 3e-9} {
            set draw [expr {[ramp $time 1.05e-9 1.06e-9 0.0 50e-6] + [ramp $time 1.05e-9 1.06e-9 0.0 200e-6] - [ramp $time 1.55e-9 1.56e-9 0.0 200e-6]}]
        } else {
            set draw [expr {[ramp $time 5.05e-9 5.06e-9 50e-6 150e-6] - [ramp $time 5.35e-9 5.36e-9 0.0 150e-6]}]
        }
        dict lappend waves v(sel) [list $time $sel]
        dict lappend waves v(wl) [list $time $wl]
        dict lappend waves v(pre_n) [list $time [ramp $time $pre_at [expr {$pre_at + 0.1e-9}] 1.0 0.0]]
        dict lappend waves i(vsm) [list $time [expr {$sign * $draw}]]
    }
    return $waves
}
proc timing_figures {result} {
    list [picoseconds [dict get $result select]] [picoseconds [dict get $result deselect]] [millivolts [dict get $result at_open]] \
        [femtocoulombs [dict get $result select_charge]] [femtocoulombs [dict get $result deselect_charge]]
}

test timing-1 {a known select: within 5 mV of its level 1146 ps after sel's rise, below 50 mV 725 ps after its fall, and its charges} -body {
    timing_figures [lindex [inuwel::select_timing [select_waves] {0.5e-9 7.9e-9} 1.0 5e-3 50e-3 2e-9] 0]
} -result {1145.8 725.0 500.0 99.75 45.25}

test timing-2 {a fall twice as long lengthens the deselect and leaves the word line higher when the precharge opens} -body {
    set result [lindex [inuwel::select_timing [select_waves 1.2e-9] {0.5e-9 7.9e-9} 1.0 5e-3 50e-3 2e-9] 0]
    list [picoseconds [dict get $result deselect]] [millivolts [dict get $result at_open]]
} -result {1300.0 850.0}

test timing-3 {a later precharge finds the word line lower} -body {
    millivolts [dict get [lindex [inuwel::select_timing [select_waves 0.6e-9 5.95e-9] {0.5e-9 7.9e-9} 1.0 5e-3 50e-3 2e-9] 0] at_open]
} -result 0.0

test timing-4 {VSM's current taken with the other sign gives charges of the other sign} -body {
    set result [lindex [inuwel::select_timing [select_waves 0.6e-9 5.5e-9 0.0 1] {0.5e-9 7.9e-9} 1.0 5e-3 50e-3 2e-9] 0]
    list [femtocoulombs [dict get $result select_charge]] [femtocoulombs [dict get $result deselect_charge]]
} -result {-99.75 -45.25}

test timing-5 {a word line that stays above 50 mV fails} -body {
    inuwel::select_timing [select_waves 0.6e-9 5.5e-9 0.1] {0.5e-9 7.9e-9} 1.0 5e-3 50e-3 2e-9
} -returnCodes error -match glob -result {*stays above 0.05 V*}

test timing-6 {a missing current, a garbled list of windows, or a window without the precharge's fall fails} -body {
    list [catch {inuwel::select_timing [dict remove [select_waves] i(vsm)] {0.5e-9 7.9e-9} 1.0 5e-3 50e-3 2e-9} message] [string match {*hold no i(vsm)*} $message] \
        [catch {inuwel::select_timing [select_waves] {0.5e-9} 1.0 5e-3 50e-3 2e-9}] \
        [catch {inuwel::select_timing [select_waves] {0.5e-9 5.4e-9} 1.0 5e-3 50e-3 2e-9}]
} -result {1 1 1 1}

test select-figures-1 {the longest deselect and the highest word line at the precharge, with the selects in either order} -body {
    set quick [lindex [inuwel::select_timing [select_waves] {0.5e-9 7.9e-9} 1.0 5e-3 50e-3 2e-9] 0]
    set slow [lindex [inuwel::select_timing [select_waves 1.2e-9] {0.5e-9 7.9e-9} 1.0 5e-3 50e-3 2e-9] 0]
    lmap order [list [list $quick $slow] [list $slow $quick]] {
        set figures [inuwel::select_figures $order]
        list [format %.4f [dict get $figures select_ns]] [format %.3f [dict get $figures deselect_ns]] \
            [format %.1f [dict get $figures wl_at_precharge_mv]] [format %.2f [dict get $figures deselect_charge_fc]]
    }
} -result {{1.1458 1.300 850.0 45.25} {1.1458 1.300 850.0 45.25}}

test select-line-1 {a select's line in ns, mV and fC} -body {
    inuwel::select_line {read 1} [lindex [inuwel::select_timing [select_waves] {0.5e-9 7.9e-9} 1.0 5e-3 50e-3 2e-9] 0]
} -result {read 1: word line at 1200.0 mV, within 5 mV 1.146 ns after sel rises, below 50 mV 0.725 ns after sel falls, 500.0 mV when the precharge opens; VSM charge 99.7 fC at the select and 45.2 fC at the deselect}

puts "boost timing"

# nbl high from 2 to 4 ns, the word line at 1.1 V falling from 3 to 3.2 ns, we falling at 4.5 ns
proc boost_waves {{nbl_rise 2e-9} {nbl_fall 4e-9}} {
    dict create \
        v(nbl) [list {0 0.0} [list [expr {$nbl_rise - 1e-11}] 0.0] [list [expr {$nbl_rise + 1e-11}] 1.0] [list [expr {$nbl_fall - 1e-11}] 1.0] [list [expr {$nbl_fall + 1e-11}] 0.0] {6e-9 0.0}] \
        v(wl) {{0 1.1} {1e-9 1.1} {2e-9 1.1} {3e-9 1.1} {3.2e-9 0.0} {6e-9 0.0}} \
        v(we) {{0 1.0} {4.49e-9 1.0} {4.51e-9 0.0} {6e-9 0.0}}
}

test boost-1 {the advance, the clearance and the time before we falls of a known write} -body {
    set timing [inuwel::boost_timing [boost_waves] 1e-9 5.5e-9 1.0 0.05]
    lmap key {advance clearance before_we} {format %.3f [expr {1e9 * [dict get $timing $key]}]}
} -result {1.100 0.809 0.500}

test boost-2 {nbl rising as the word line falls gives a short advance from its full level, and falling early a negative clearance} -body {
    set timing [inuwel::boost_timing [boost_waves 3.05e-9 3.15e-9] 1e-9 5.5e-9 1.0 0.05]
    lmap key {advance clearance} {format %.3f [expr {1e9 * [dict get $timing $key]}]}
} -result {0.050 -0.041}

test boost-2b {nbl rising after the word line's half point fails} -body {
    inuwel::boost_timing [boost_waves 3.15e-9 3.3e-9] 1e-9 5.5e-9 1.0 0.05
} -returnCodes error -match glob -result {*not once*}

test boost-3 {a missing node fails} -body {
    inuwel::boost_timing [dict remove [boost_waves] v(we)] 1e-9 5.5e-9 1.0 0.05
} -returnCodes error -match glob -result {*no v(we)*}

test boost-4 {nbl that never rises in the window fails} -body {
    inuwel::boost_timing [boost_waves] 2.5e-9 5.5e-9 1.0 0.05
} -returnCodes error -match glob -result {*not once*}

cleanupTests
