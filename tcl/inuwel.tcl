# INUWEL Tcl package

namespace eval inuwel {
    variable here [file dirname [file normalize [info script]]]
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Read a figure file, the whole text
proc inuwel::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc inuwel::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Model header of the run, with corner conditions replaced on request
proc inuwel::header {args} {
    set text [read_file $::env(SIGNOFF_HEADER)]
    while {[llength $args]} {
        set args [lassign $args option]
        switch -- $option {
            -typical {
                regsub -all {(cornerMOS[lh]v\.lib\s+)mos_(ss|ff|sf|fs)} $text {\1mos_tt} text
                regsub -all {(corner(RES|CAP|HBT)\.lib\s+)(res|cap|hbt)_(bcs|wcs)} $text {\1\3_typ} text
                regsub -all {(cornerDIO\.lib\s+)dio_(ss|ff)} $text {\1dio_tt} text
                set text [replace_card $text .temp 25]
            }
            -temp {
                set args [lassign $args value]
                set text [replace_card $text .temp [number $value temperature]]
            }
            -vdd - -vsm {
                set args [lassign $args value]
                set name [string range $option 1 end]
                set text [replace_card $text ".param $name=" [number $value $name]]
            }
            default {
                error "inuwel::header: unknown option $option"
            }
        }
    }
    return $text
}

# Replace one card's value, which must be there exactly once
proc inuwel::replace_card {text card value} {
    set pattern "(?n)^[regsub -all {[.]} $card {\\.}]\[ \t\]*\\S+\[ \t\]*$"
    set found [regexp -all -- $pattern $text]
    if {$found != 1} {
        error "the model header holds $found cards '$card', not one"
    }
    set line [expr {[string index $card end] eq "=" ? "$card$value" : "$card $value"}]
    regsub -- $pattern $text $line text
    return $text
}

proc inuwel::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$what '$value' is not a number"
    }
    return $value
}

# Folder of a command testbench's run, which signoff names, or build/work/NAME when run by hand
proc inuwel::run_folder {name} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return [file normalize $::env(SIGNOFF_DIR)]
    }
    return [file join [pwd] build work $name]
}

# Run one deck in the run folder and return its log. With -show PATTERN, the log's lines that match the
# pattern are also printed as ngspice writes them.
proc inuwel::simulate {name text args} {
    set show {}
    while {[llength $args]} {
        set args [lassign $args option]
        switch -- $option {
            -show {
                if {![llength $args]} {
                    error "inuwel::simulate: -show needs a pattern"
                }
                set args [lassign $args show]
            }
            default {
                error "inuwel::simulate: unknown option $option"
            }
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    write_file $deck "* $name\n$text\n.end\n"
    puts "simulating $name"
    set here [pwd]
    cd $folder
    if {$show eq {}} {
        set failed [catch {exec ngspice -b $deck >& $log} message]
    } else {
        # Make ngspice's output line-buffered, because into a pipe it is block-buffered and the lines
        # would come only as the run ends.
        set failed [catch {follow [list stdbuf -oL ngspice -b $deck] $log $show} message]
    }
    cd $here
    set output [read_file $log]
    set problems [run_errors $output]
    if {$failed && ![llength $problems]} {
        lappend problems "ngspice exit: [string range $message 0 200]"
    }
    if {[llength $problems]} {
        error "ngspice failed on $name ([lindex $problems 0]); see $log"
    }
    return $output
}

# Run a command with its output and errors into a log, byte for byte, and print each line that matches a pattern
# as it comes. A line is also split at carriage returns, because ngspice ends its progress lines with one and
# the next line can follow it directly. Fails as exec does when the command exits with an error.
proc inuwel::follow {command log pattern} {
    if {[catch {regexp -- $pattern {}} message]} {
        error "the pattern '$pattern' is no regular expression: $message"
    }
    set output [open $log wb]
    if {[catch {open |[concat $command [list 2>@1]] rb} pipe]} {
        close $output
        error $pipe
    }
    while {[gets $pipe line] >= 0} {
        puts -nonewline $output [expr {[eof $pipe] ? $line : "$line\n"}]
        foreach part [split $line \r] {
            if {[regexp -- $pattern $part]} {
                puts $part
                flush stdout
            }
        }
    }
    close $output
    close $pipe
}

# Lines of an ngspice log that void its results
proc inuwel::run_errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M|simulation\(s\) aborted|Timestep too small|timestep too small|no such vector|Unable to open|^Undefined parameter|Too (few|many) parameters for subcircuit|^\s*\w+\s*=\s*failed|measure.*failed} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Figures printed as name = number, the last value of each
proc inuwel::values {text} {
    variable number
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp -- "^\\s*(\[A-Za-z_\]\\w*)\\s*=\\s*($number)(\\s|$)" $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

proc inuwel::value {text name} {
    set found [values $text]
    set key [string tolower $name]
    if {![dict exists $found $key]} {
        error "the log prints no figure $name"
    }
    return [dict get $found $key]
}

# Print figures for signoff, name = number
proc inuwel::report {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

foreach inuwel::part [lsort [glob -nocomplain -directory $inuwel::here *.tcl]] {
    if {[file tail $inuwel::part] ni {inuwel.tcl pkgIndex.tcl}} {
        source $inuwel::part
    }
}
unset inuwel::part

package provide inuwel 0.1
