# Counter logic and reset testbenches

lappend auto_path [file join [pwd] tcl]
package require inuwel

set root [pwd]
set folder [inuwel::run_folder logic]
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set kit_verilog [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell verilog]

# Ring corners
set processes {tt ss ff sf fs}
set temps {-40 25 125}
set supplies {0.95 1.0 1.05}
set gate_ns 128.0

file mkdir $folder

# Take the clock gate and buffer models that the Makefile picks out of the kit's library
set kit_cells [file join $root build kit_cells.v]
if {![file exists $kit_cells]} {
    puts "there is no $kit_cells; run make first"
    exit 1
}

# compile the benches
foreach bench {logic reset} {
    puts "compiling inuwel_${bench}_tb"
    set sources [list rtl/inuwel_${bench}_tb.sv rtl/inuwel_counter.sv $kit_cells [file join $kit_verilog sg13g2_udp.v]]
    if {[catch {exec iverilog -g2012 -s inuwel_${bench}_tb -o [file join $folder $bench.vvp] {*}$sources 2>@1} message]} {
        puts "iverilog failed on inuwel_${bench}_tb:\n$message"
        exit 1
    }
}

# Run one compiled bench and return its log
proc run_bench {folder bench name arguments} {
    set log [file join $folder $name.log]
    if {[catch {exec vvp -n [file join $folder $bench.vvp] {*}$arguments > $log 2>@1} message]} {
        puts "vvp failed on $name: [string range $message 0 300]; see $log"
        exit 1
    }
    return [inuwel::read_file $log]
}

# Read a bench's summary, or stop
proc summary {text names name folder} {
    if {[catch {inuwel::bench_summary $text $names} figures]} {
        puts "$name: $figures; see [file join $folder $name.log]"
        exit 1
    }
    return $figures
}

# ring periods from the model's counts
set points {}
foreach process $processes {
    foreach temp $temps {
        foreach vdd $supplies {
            lappend points [list $process $temp $vdd]
        }
    }
}

puts "model counts at [llength $points] points"
if {[catch {inuwel::model_counts $points $folder} counts]} {
    puts "model counts failed: $counts"
    exit 1
}

# Run the logic bench at each point, with a fixed seed for the ring phases.
set failures 0
set seed 1
foreach point $points pair $counts {
    lassign $point process temp vdd
    set name [format "logic_%s_%s_%s" $process $temp $vdd]
    set periods {}
    foreach count $pair {
        if {![string is double -strict $count] || $count <= 1.0} {
            puts "$name: the model gives the count '$count'"
            exit 1
        }
        lappend periods [expr {$gate_ns / $count}]
    }
    lassign $periods period_n period_p
    set arguments [list [format +period_n=%.6f $period_n] [format +period_p=%.6f $period_p] +seed=$seed]
    set log [run_bench $folder logic $name $arguments]
    lassign [summary $log failures $name $folder] found
    puts [format "%s %4s C %.2f V  periods %.4f and %.4f ns  failures %d" $process $temp $vdd $period_n $period_p $found]
    incr failures $found
    incr seed
}

# reset test
set log [run_bench $folder reset reset {}]
lassign [summary $log {failures reset_unknowns} reset $folder] found unknowns
puts "reset test  failures $found  unknown outputs $unknowns"
incr failures $found

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
