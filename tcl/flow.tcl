# OpenROAD flow reports

proc inuwel::read_report {path} {
    if {![file readable $path]} {
        error "there is no flow report $path"
    }
    return [read_file $path]
}

# Violations in the detailed router's DRC report, which is empty when routing is clean
proc inuwel::drc_violations {path} {
    set count 0
    set pending 0
    foreach line [split [read_report $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            if {$pending} {
                error "$path: violation $count has no bbox line"
            }
            incr count
            set pending 1
        } elseif {$pending && [regexp {^\s+bbox = \(\s*[-0-9.]+,\s*[-0-9.]+\s*\) - \(\s*[-0-9.]+,\s*[-0-9.]+\s*\) on Layer \S+\s*$} $line]} {
            set pending 0
        } elseif {!$pending || ![regexp {^\s+\w+( \w+)*:} $line]} {
            error "$path: '[string range $line 0 60]' is no line of a DRC report"
        }
    }
    if {$pending} {
        error "$path: violation $count has no bbox line"
    }
    return $count
}

# Text of one titled section of a stage report, up to the next rule of equals signs
proc inuwel::report_section {path title} {
    set found 0
    set lines {}
    foreach line [split [read_report $path] \n] {
        if {$found} {
            if {[string match ====* $line]} {
                break
            }
            lappend lines $line
        } elseif {[regexp {^\S+ (.*\S)\s*$} $line -> name] && $name eq $title} {
            set found 1
        }
    }
    if {!$found} {
        error "$path has no section '$title'"
    }
    return [join $lines \n]
}

# Worst slack of each corner among the paths of report_checks, with delay max for setup and min for hold
proc inuwel::corner_slacks {path delay} {
    variable number
    if {$delay ni {max min}} {
        error "inuwel::corner_slacks: delay must be max or min, not '$delay'"
    }
    set section [report_section $path "report_checks -path_delay $delay"]

    # Cut the section into paths at each start point
    set starts [lmap range [regexp -all -inline -indices -line {^Startpoint: } $section] {lindex $range 0}]
    if {![llength $starts]} {
        error "$path: report_checks -path_delay $delay holds no path"
    }
    lappend starts [string length $section]

    set worst [dict create]
    foreach begin [lrange $starts 0 end-1] end [lrange $starts 1 end] {
        set text [string range $section $begin [expr {$end - 1}]]
        set start [lindex [split $text \n] 0]
        set corners [regexp -all -inline -line {^Corner: (\S+)\s*$} $text]
        if {[llength $corners] != 2} {
            error "$path: the path from '[string range $start 12 60]' names no single corner"
        }
        set slacks [regexp -all -inline -line -- "^\\s*($number)\\s+slack \\((MET|VIOLATED)\\)\\s*$" $text]
        if {[llength $slacks] != 3} {
            error "$path: the path from '[string range $start 12 60]' has no readable slack"
        }
        set corner [lindex $corners 1]
        set slack [lindex $slacks 1]
        if {![dict exists $worst $corner] || $slack < [dict get $worst $corner]} {
            dict set worst $corner $slack
        }
    }
    return $worst
}

# Worst slack over all corners
proc inuwel::worst_slack {path delay} {
    return [tcl::mathfunc::min {*}[dict values [corner_slacks $path $delay]]]
}

# Corners that a stage report names anywhere
proc inuwel::report_corners {path} {
    set corners {}
    foreach {line corner} [regexp -all -inline -line {^Corner: (\S+)\s*$} [read_report $path]] {
        lappend corners $corner
    }
    return [lsort -unique $corners]
}

# Lines that check_setup printed in a stage log, none for complete constraints
proc inuwel::setup_warnings {path} {
    set problems {}
    foreach line [split [report_section $path check_setup] \n] {
        if {[string match "number instances*" $line]} {
            return $problems
        }
        if {[string trim $line] ne "" && ![string match ---* $line]} {
            lappend problems [string trim $line]
        }
    }
    error "$path: the check_setup section has no end"
}
