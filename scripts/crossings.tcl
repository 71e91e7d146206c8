# Crossings of the specification's ranges

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require inuwel
cd $root
set out [file join build crossings]
set document [file join doc crossings.rst]

# Crossings: name, process, temperature, VDD, VSM
set crossings {
    ss_cold_low       ss -40  0.95 1.14
    ff_hot_low        ff 125  0.95 1.14
    sf_cold_wide      sf -40  0.95 1.26
    sf_cold_narrow    sf -40  1.05 1.14
    sf_hot_wide       sf 125  0.95 1.26
    sf_hot_narrow     sf 125  1.05 1.14
    fs_cold_wide      fs -40  0.95 1.26
    fs_cold_narrow    fs -40  1.05 1.14
    fs_hot_wide       fs 125  0.95 1.26
    fs_hot_narrow     fs 125  1.05 1.14
}

# Groups of shortest testbenches, one section each in this order
# A group runs at the crossing's VSM when vsm is 1.
set groups {
    driver {
        title Driver
        benches {level crowbar powerup deselect}
        vsm 1
        note {The deselect testbench selects and deselects the critical row at codes 15 and 0. The span and step rows are the specification's at typical process and nominal supplies. At a crossing
the level testbench runs at the crossing's own supplies, where the span equals VSM less VDD (90 mV at the narrow
gap and 310 mV at the wide one) and the steps scale with it. Those two rows are listed as signoff judged them,
but they do not apply there. The driver works at a crossing when every code lies above the one below it (the
monotonic row).}
    }
    array {
        title Array
        benches {margins system}
        vsm 1
        note {}
    }
    column {
        title Column
        benches {column}
        vsm 1
        note {The column testbench drives the word line from a source through the extracted driver's output resistance
into the monitor's column of 16 schematic cells with its precharge and write driver.}
    }
    sensor {
        title Sensor
        benches {startup}
        vsm 0
        note {The rings run from VDD alone, so these runs take no VSM.}
    }
}

# Read the options and the groups to run
set reuse 0
set parallel 4
set jobs 2
set chosen {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    switch -- $word {
        -reuse {
            set reuse 1
        }
        -runs - -jobs {
            set value [lindex $argv [incr i]]
            if {![string is integer -strict $value] || $value < 1} {
                puts stderr "crossings: $word needs a positive count, not '$value'"
                exit 2
            }
            if {$word eq "-runs"} {
                set parallel $value
            } else {
                set jobs $value
            }
        }
        default {
            if {![dict exists $groups $word]} {
                puts stderr "crossings: unknown group '$word'; the groups are [join [dict keys $groups] {, }]"
                exit 2
            }
            lappend chosen $word
        }
    }
}
if {![llength $chosen]} {
    set chosen [dict keys $groups]
}

# Read the sections of the groups that this run keeps, before any simulation
set titles [dict map {group settings} $groups {dict get $settings title}]
set kept [dict create]
if {[file exists $document] && [catch {inuwel::crossing_sections [inuwel::read_file $document] $titles} kept]} {
    puts stderr "crossings: $document can't be read ($kept)"
    exit 1
}
set keeping {}
foreach group [dict keys $kept] {
    if {$group ni $chosen} {
        lappend keeping $group
    }
}
puts "crossings: running [join $chosen {, }], keeping the sections of [expr {[llength $keeping] ? [join $keeping {, }] : {no group}}]"

# Record the commit and the uncommitted files outside doc/, which every run of this call shares
set commit [exec git rev-parse --short HEAD]
set changed {}
foreach line [split [exec git status --porcelain --untracked-files=all] \n] {
    set path [lindex [split [string range $line 3 end] { }] end]
    if {$path ne "" && ![string match doc/* $path]} {
        lappend changed $path
    }
}

# Build the runs, one signoff sim for each crossing and chosen group
set runs {}
foreach {name process temp vdd vsm} $crossings {
    foreach group $chosen {
        set command [list signoff sim signoff/inuwel.toml {*}[dict get $groups $group benches] -j $jobs --corner $process --at temp=$temp --at vdd=$vdd]
        if {[dict get $groups $group vsm]} {
            lappend command --at vsm=$vsm
        }
        lappend command --out [file join $out ${name}_$group]
        lappend runs [list $name $group $command]
    }
}

# Check that every run to be reused is there, before the document is touched
if {$reuse} {
    foreach run $runs {
        set folder [lindex $run 2 end]
        foreach path [list [file join $folder spec table.md] $folder.source] {
            if {![file readable $path]} {
                puts stderr "crossings: there is no $path to reuse"
                exit 1
            }
        }
    }
}

# Run a few at a time
# signoff sim exits non-zero when a row is missed, so a run counts as done when it wrote its table.
file mkdir $out
set pending [expr {$reuse ? {} : $runs}]
set active 0
proc start_next {} {
    global pending active commit changed
    if {![llength $pending]} {
        return
    }
    set pending [lassign $pending run]
    lassign $run name group command
    puts "crossings: starting $name $group"
    set folder [lindex $command end]
    file delete -force $folder $folder.source
    set source "commit $commit\n"
    foreach path $changed {
        append source "changed $path\n"
    }
    inuwel::write_file $folder.source $source
    set log [open $folder.log w]
    set pipe [open [list | {*}$command 2>@1] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list collect $pipe $log $name $group [clock seconds]]
    incr active
}
proc collect {pipe log name group started} {
    global active
    if {[gets $pipe line] >= 0} {
        puts $log $line
        return
    }
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status "exit 0"
    if {[catch {close $pipe}]} {
        set status "exit non-zero"
    }
    close $log
    puts "crossings: finished $name $group ($status, [expr {[clock seconds] - $started}] s)"
    incr active -1
    start_next
}
for {set k 0} {$k < $parallel} {incr k} {
    start_next
}
while {$active > 0} {
    vwait active
}

# Read the commit of a run from the file written beside its folder
proc run_source {folder} {
    set commit ""
    set changed {}
    foreach line [split [string trim [inuwel::read_file $folder.source]] \n] {
        if {[regexp {^commit (\S+)$} $line -> commit]} {
            continue
        }
        if {![regexp {^changed (\S+)$} $line -> path]} {
            error "crossings: the line '$line' of $folder.source is garbled"
        }
        lappend changed $path
    }
    if {$commit eq ""} {
        error "crossings: $folder.source names no commit"
    }
    return [list $commit $changed]
}

# Write the section of each group that ran from its runs' tables
set missing 0
set sections [dict create]
foreach group $chosen {
    set benches [dict get $groups $group benches]
    set rows {}
    set sources {}
    set views [dict create extracted {} schematic {}]
    foreach {name process temp vdd vsm} $crossings {
        set conditions "$process, $temp C, VDD $vdd V"
        if {[dict get $groups $group vsm]} {
            append conditions ", VSM $vsm V"
        }
        set folder [file join $out ${name}_$group]
        set table [file join $folder spec table.md]
        if {![file readable $table]} {
            puts "crossings: $name $group wrote no table, see $folder.log"
            lappend rows [list $name $conditions [join $benches {, }] "" "" "not run, see $folder.log"]
            incr missing
            continue
        }
        lappend sources [run_source $folder]
        dict for {view cells} [inuwel::run_views $folder] {
            dict set views $view [lsort -unique [concat [dict get $views $view] $cells]]
        }
        foreach cells [inuwel::spec_table_rows $table] {
            lassign $cells about limit worst unit where least greatest status
            lappend rows [list $name $conditions $about "$limit $unit" "$worst $unit" $status]
        }
    }

    # Name the run only where every crossing ran on the same tree
    set sources [lsort -unique $sources]
    if {[llength $sources] > 1} {
        error "crossings: the runs of group $group come from different trees ([join $sources {; }])"
    }
    foreach cell [dict get $views extracted] {
        if {$cell in [dict get $views schematic]} {
            error "crossings: $cell is extracted at some crossings of group $group and a schematic at others"
        }
    }
    set paragraphs {}
    if {[llength $sources]} {
        lassign [lindex $sources 0] commit changed
        lappend paragraphs [inuwel::run_sentence $benches $commit $changed $views]
    } else {
        lappend paragraphs "No crossing of this group wrote a table."
    }
    set note [dict get $groups $group note]
    if {$note ne ""} {
        lappend paragraphs $note
    }
    dict set sections $group [inuwel::crossing_section [dict get $groups $group title] $paragraphs $rows]
}

# Write the document, with the new sections and the kept ones in the groups' order
set text "Crossings\n=========\n\n"
append text "Each block's shortest testbench is run once with \`\`signoff sim\`\` at the crossings of the specification's\n"
append text "ranges, and each group of testbenches has a section below. This file is generated by scripts/crossings.tcl\n"
append text "(\`\`make crossings\`\`) from the tables that those runs wrote, and every verdict in it is signoff's. Do not\n"
append text "edit it by hand. When you name groups (\`\`tclsh scripts/crossings.tcl sensor\`\`), only their sections are\n"
append text "replaced, and the others keep the runs that made them. The options -runs and -jobs set how many runs go at\n"
append text "once and how many simulations each run starts at once (4 and 2 by default).\n\n"
append text "Each section names the commit that its runs were made on and the views that they simulated. Signoff's\n"
append text "status reads \"on the schematic\" wherever a run simulated any schematic, kit cells included. The design has\n"
append text "no kit resistor or capacitor, so the crossing of passives against transistors does not apply.\n"
dict for {group settings} $groups {
    if {[dict exists $sections $group]} {
        append text "\n[dict get $sections $group]"
    } elseif {[dict exists $kept $group]} {
        append text "\n[dict get $kept $group]"
    } else {
        append text "\n[inuwel::crossing_placeholder [dict get $settings title]]"
    }
}
inuwel::write_file $document $text
puts "crossings: wrote $document"
if {$missing} {
    puts "crossings: $missing runs wrote no table"
    exit 1
}
