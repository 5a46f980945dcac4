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
