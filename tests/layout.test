package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# the layout script in batch Magic, on a design file of the cases, into a scratch folder
proc draw {name} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set out [file join $::root build tests layout $name]
    file delete -force $out
    file mkdir $out
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status [catch {
        exec env PENGM_DESIGN=[case $name] PENGM_LAYOUT_OUT=$out \
            magic -dnull -noconsole -rcfile $rc [file join $::root layout preamp.tcl] << "" 2>@1
    } output]
    return [list $status $output [file exists [file join $out preamp.gds]]]
}

test layout-read-1 {a garbled value stops the layout with its key} -body {
    lassign [draw preamp_garbled_value] status output written
    list $status [regexp {preamp_garbled_value.tcl:6: preamp.load1.w: '1,5' is not a number} $output] $written
} -result {1 1 0}

test layout-read-2 {a missing key stops the layout with its key} -body {
    lassign [draw preamp_missing_key] status output written
    list $status [regexp {preamp.in1.l: missing} $output] $written
} -result {1 1 0}

test layout-read-3 {a kit that is not on this machine stops the layout} -body {
    lassign [draw preamp_nokit] status output written
    list $status [regexp {kit: unknown kit 'nokit'} $output] $written
} -result {1 1 0}

test layout-read-4 {a width below the kit minimum stops the layout} -body {
    lassign [draw preamp_w_below_min] status output written
    list $status [regexp {preamp.cross2.w: 0.41 um is below the kit minimum} $output] $written
} -result {1 1 0}

test layout-read-5 {a first pair of an odd unit count is refused} -body {
    lassign [draw preamp_in1_odd_count] status output written
    list $status [regexp {preamp.in1.m} $output] $written
} -result {1 1 0}

test layout-read-6 {a second pair that does not interdigitate is refused} -body {
    lassign [draw preamp_in2_odd_count] status output written
    list $status [regexp {preamp.in2.m} $output] $written
} -result {1 1 0}

test layout-read-7 {grid-snapped and minimum sizes are drawn} -body {
    lassign [draw preamp_good] status output written
    list $status $written
} -result {0 1}

test layout-read-8 {two units a side are drawn as AB over BA, with no cross-coupled loads} -body {
    lassign [draw preamp_two_units] status output written
    list $status $written
} -result {0 1}

test layout-read-9 {three stages are refused rather than drawn as two} -body {
    lassign [draw preamp_three_stages] status output written
    list $status [regexp {preamp.stages: the layout draws two stages, not 3} $output] $written
} -result {1 1 0}

test layout-read-10 {the pair in the vdd well, the eq switch and its dummies are drawn} -body {
    lassign [draw preamp_vdd_well] status output written
    list $status $written
} -result {0 1}

test layout-read-11 {the eq switch, its dummies and the capacitor are drawn} -body {
    lassign [draw preamp_switched] status output written
    list $status $written
} -result {0 1}

# unit sizes of every device that Magic extracts from a drawn case
proc extracted_sizes {name} {
    set folder [file join $::root build tests layout $name mag]
    set script [file join $folder extract.tcl]
    set channel [open $script w]
    puts $channel "load preamp\nextract all\next2spice lvs\next2spice\nquit -noprompt"
    close $channel
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$rc' extract.tcl </dev/null >extract.out 2>&1"
    set channel [open [file join $folder preamp.spice] r]
    set text [read $channel]
    close $channel
    return [lsort -unique [regexp -all -inline {w=\S+ l=\S+} $text]]
}

test layout-sizes-1 {the drawn units carry the grid-snapped sizes} -body {
    lassign [draw preamp_good] status output written
    extracted_sizes preamp_good
} -result {{w=0.42 l=4} {w=0.42 l=8} {w=1 l=3} {w=2 l=2} {w=4 l=0.5} {w=4 l=1.01}}

test layout-sizes-2 {the two-row pair and plain diode loads carry their sizes} -body {
    lassign [draw preamp_two_units] status output written
    extracted_sizes preamp_two_units
} -result {{w=0.42 l=3.5} {w=0.84 l=9} {w=2 l=0.5} {w=2 l=2} {w=2.5 l=0.5}}

test layout-sizes-3 {switches, dummies and the capacitor carry their sizes} -body {
    lassign [draw preamp_switched] status output written
    extracted_sizes preamp_switched
} -result {{w=0.42 l=0.5} {w=0.42 l=1} {w=0.42 l=3} {w=0.42 l=6} {w=1.5 l=0.7} {w=12.5 l=8} {w=2 l=2} {w=5 l=0.5}}

cleanupTests
