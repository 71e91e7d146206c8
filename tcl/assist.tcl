# Negative bit-line write assist

namespace eval inuwel::assist_depth {}

# Held-equivalent depth in mV of the assist mode at a corner, temperature, VDD and VSM, from the depth record
proc inuwel::held_depth {process temp vdd vsm} {
    if {![info exists inuwel::assist_depth::depths]} {
        error "the depth record holds no depths, so run make assist-depth"
    }
    set key [list $process [expr {round([number $temp temperature])}] [format %.2f [number $vdd VDD]] [format %.2f [number $vsm VSM]]]
    if {![dict exists $inuwel::assist_depth::depths $key]} {
        error "the depth record holds no depth of $process at $temp C, VDD $vdd V and VSM $vsm V"
    }
    set depth [number [dict get $inuwel::assist_depth::depths $key] "the recorded depth of $key"]
    if {$depth < 0} {
        error "the recorded depth of $process at $temp C, VDD $vdd V and VSM $vsm V is $depth mV, below zero"
    }
    return $depth
}
