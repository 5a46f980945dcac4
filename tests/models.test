package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc library_case {name} {
    return [file join $::here cases $name.spice]
}

test models-section-1 {a section of the kit's library becomes absolute includes} -body {
    set text [pengm::models::section [pengm::models::library] ss]
    set includes [regexp -all -inline -line {^\.include "([^"]+)"} $text]
    set missing {}
    foreach {line path} $includes {
        if {![file readable $path]} {
            lappend missing $path
        }
    }
    list [expr {[llength $includes] > 10}] $missing [string match *parameters_fet_ss.spice* $text]
} -result {1 {} 1}

test models-section-2 {sections do not run into each other} -body {
    set text [pengm::models::section [pengm::models::library] tt]
    list [string match *parameters_fet_tt.spice* $text] [string match *_ss.spice* $text]
} -result {1 0}

test models-section-3 {a section that is not in the library} -body {
    pengm::models::section [pengm::models::library] xx
} -returnCodes error -match glob -result {*sky130.lib.spice: no section 'xx'}

test models-section-4 {a section without its end is refused with its line} -body {
    pengm::models::section [library_case library_no_endl] tt
} -returnCodes error -match glob -result {*library_no_endl.spice:2: section 'tt' has no .endl}

test models-section-5 {a nested .lib is refused, not skipped} -body {
    pengm::models::section [library_case library_nested] tt
} -returnCodes error -match glob -result {*library_nested.spice:7: nested .lib in section 'tt' is not expanded}

test models-section-6 {a missing library} -body {
    pengm::models::section [library_case no_such_library] tt
} -returnCodes error -match glob -result {*no_such_library.spice: cannot read the model library}

test models-spice-1 {bin/pengm spice refuses a missing deck} -body {
    catch {exec tclsh [file join $root bin pengm] spice [file join $here cases no_such_deck.spice] 2>@1} output
    set output
} -match glob -result {pengm: *no_such_deck.spice: cannot read the deck*}

test models-spice-2 {bin/pengm spice fails on an ngspice error} -body {
    catch {exec tclsh [file join $root bin pengm] spice [file join $here cases deck_unknown_model.spice] 2>@1} output
    set output
} -match glob -result {*pengm: *deck_unknown_model.spice: ngspice failed at tt, 27 C, 3.3 V*}

test models-spice-3 {two runs of decks of the same name side by side keep their own figures} -body {
    set channel [open [file join $here cases deck_figure.spice] r]
    set text [read $channel]
    close $channel
    set pipes {}
    foreach figure {1.25 2.5} {
        set folder [file join $root build tests spice_$figure]
        file mkdir $folder
        set channel [open [file join $folder same.spice] w]
        puts -nonewline $channel [string map [list figure=1 figure=$figure] $text]
        close $channel
        lappend pipes [open |[list tclsh [file join $root bin pengm] spice [file join $folder same.spice] 2>@1] r]
    }
    set figures {}
    foreach pipe $pipes {
        set output [read $pipe]
        close $pipe
        regexp -line {^figure = (\S+)$} $output -> value
        lappend figures $value
    }
    set figures
} -result {1.25 2.5}

cleanupTests
