namespace eval pengm::models {}

proc pengm::models::library {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}

# one section of the combined library as its own lines, with the includes made
# absolute; ngspice's .lib would read the files of every section first
proc pengm::models::section {library corner} {
    if {![file readable $library]} {
        error "$library: cannot read the model library"
    }
    set channel [open $library r]
    set lines [split [read $channel] \n]
    close $channel

    set folder [file dirname $library]
    set inside 0
    set found 0
    set result {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $corner} {
                set inside 1
                set found $number
            }
            continue
        }
        switch -- $keyword {
            .endl {
                return [join $result \n]\n
            }
            .include {
                set path [string trim [lindex $words 1] {"'}]
                if {[file pathtype $path] ne "absolute"} {
                    set path [file join $folder $path]
                }
                lappend result ".include \"$path\""
            }
            .lib {
                error "$library:$number: nested .lib in section '$corner' is not expanded"
            }
            default {
                lappend result $line
            }
        }
    }
    if {$found} {
        error "$library:$found: section '$corner' has no .endl"
    }
    error "$library: no section '$corner'"
}

# the kit pairs its passive corners with typical devices only, so a process
# section takes the wanted resistor and capacitor files by name
proc pengm::models::passive {text res cap} {
    set names {typical {nom typical} low {low low} high {high high}}
    foreach {kind setting} [list res $res cap $cap] {
        if {![dict exists $names $setting]} {
            error "$kind setting '$setting' is not one of: [join [dict keys $names] {, }]"
        }
    }
    lassign [dict get $names $res] res_parameters res_files
    lassign [dict get $names $cap] cap_parameters cap_files
    set swaps [list \
        parameters_res_nom.spice parameters_res_$res_parameters.spice \
        parameters_cap_nom.spice parameters_cap_$cap_parameters.spice \
        res_typical__cap_typical res_${res_files}__cap_$cap_files]
    foreach {from to} $swaps {
        if {[string first $from $text] < 0} {
            error "the model section names no $from to replace"
        }
    }
    return [string map $swaps $text]
}
