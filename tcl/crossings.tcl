# Crossing tables

# Rows of a table.md that signoff sim wrote, each as about, limit, worst, unit, where, least, greatest, status
proc inuwel::spec_table_rows {path} {
    set lines [split [string trim [read_file $path]] \n]
    if {![string match "| Row | Limit | Worst | Unit |*" [lindex $lines 0]] || ![string match "|---|*" [lindex $lines 1]]} {
        error "$path has no table header"
    }
    set rows {}
    foreach line [lrange $lines 2 end] {
        if {![string match |*| [string trim $line]]} {
            error "the line '$line' of $path is no table line"
        }
        set cells [lmap cell [lrange [split [string trim $line] |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 8} {
            error "the line '$line' of $path has no eight columns"
        }
        lappend rows $cells
    }
    if {![llength $rows]} {
        error "$path holds no row"
    }
    return $rows
}

# Cells that a run folder of signoff sim simulated, as a dict of extracted and schematic names
proc inuwel::run_views {folder} {
    set netlists [file join $folder netlists]
    if {![file isdirectory $netlists]} {
        error "$folder holds no netlists folder"
    }
    set views [dict create extracted {} schematic {}]
    foreach path [lsort [glob -nocomplain -types f -directory $netlists *.spice]] {
        set name [file tail $path]
        if {[regexp {^(\w+)\.schematic\.spice$} $name -> cell]} {
            dict lappend views schematic $cell
            continue
        }

        # Take a netlist that is not a schematic as extracted only where its title says so.
        set title [lindex [split [read_file $path] \n] 0]
        if {![regexp {^(\w+)\.spice$} $name -> cell] || ![string match "* $cell, extracted by *" $title]} {
            error "the netlist $path is neither a schematic nor an extraction"
        }
        dict lappend views extracted $cell
    }
    if {![llength [dict get $views extracted]] && ![llength [dict get $views schematic]]} {
        error "$netlists holds no netlist"
    }
    return $views
}

# Join names as English, a, b and c
proc inuwel::english_list {names} {
    if {[llength $names] < 3} {
        return [join $names " and "]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

# Sentence that names the run of a group, its commit, uncommitted files and views
proc inuwel::run_sentence {benches commit changed views} {
    if {![regexp {^[0-9a-f]{7,40}$} $commit]} {
        error "'$commit' is no commit"
    }
    if {[llength $benches] == 1} {
        set text "The [lindex $benches 0] testbench was run at every crossing on commit $commit"
        set pronoun It
    } else {
        set text "The [english_list $benches] testbenches were run at every crossing on commit $commit"
        set pronoun They
    }
    if {[llength $changed]} {
        append text ", with uncommitted changes to [english_list $changed]"
    }
    append text ". $pronoun simulated "
    set extracted [lsort [dict get $views extracted]]
    set schematic [lsort [dict get $views schematic]]
    set parts {}
    if {[llength $extracted] == 1} {
        lappend parts "the extracted layout of $extracted"
    } elseif {[llength $extracted]} {
        lappend parts "the extracted layouts of [english_list $extracted]"
    }
    if {[llength $schematic] == 1} {
        lappend parts "the schematic of $schematic"
    } elseif {[llength $schematic]} {
        lappend parts "the schematics of [english_list $schematic]"
    }
    if {![llength $parts]} {
        error "the run simulated no cell"
    }
    append text "[join $parts { and }]."
    return $text
}

# Section of one group: heading, paragraphs, and a list table of crossing, conditions, row, limit, figure, status
proc inuwel::crossing_section {title paragraphs rows} {
    set text "$title\n[string repeat - [string length $title]]\n\n"
    foreach paragraph $paragraphs {
        append text "$paragraph\n\n"
    }
    append text ".. list-table::\n   :header-rows: 1\n\n"
    append text "   * - Crossing\n     - Conditions\n     - Row\n     - Limit\n     - Figure\n     - Status\n"
    foreach row $rows {
        if {[llength $row] != 6} {
            error "the crossing row '$row' has no six cells"
        }
        set cells [lassign $row first]
        append text "   * - $first\n"
        foreach cell $cells {
            append text "     - $cell\n"
        }
    }
    return $text
}

# Section of a group that has not been run
proc inuwel::crossing_placeholder {title} {
    return "$title\n[string repeat - [string length $title]]\n\nThis group has not been run at the crossings yet.\n"
}

# Sections of a crossings document by group, each from its heading to the next heading or the end
proc inuwel::crossing_sections {text titles} {
    set groups [dict create]
    dict for {group title} $titles {
        dict set groups $title $group
    }
    set lines [split $text \n]
    set sections [dict create]
    set current ""
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        set next [lindex $lines $i+1]
        if {$line ne "" && [regexp {^-+$} $next] && [string length $next] >= [string length $line]} {
            if {![dict exists $groups $line]} {
                error "the section '$line' belongs to no group"
            }
            set current [dict get $groups $line]
            if {[dict exists $sections $current]} {
                error "the section '$line' is there twice"
            }
            dict set sections $current {}
        }
        if {$current ne ""} {
            dict lappend sections $current $line
        } elseif {[regexp {^\.\. list-table::} $line]} {
            error "the document holds a table outside every group's section"
        }
    }
    dict for {group section} $sections {
        set section "[string trim [join $section \n]]\n"
        if {![regexp -line {^\.\. list-table::$} $section] && $section ne [crossing_placeholder [dict get $titles $group]]} {
            error "the section of group $group holds no table"
        }
        dict set sections $group $section
    }
    return $sections
}
