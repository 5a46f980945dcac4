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

# instance names and labels of the top cell of a drawn case
proc drawn {name} {
    set channel [open [file join $::root build tests layout $name mag preamp.mag] r]
    set text [read $channel]
    close $channel
    set uses [regexp -all -inline -line {^use \S+\s+(\S+)} $text]
    set labels [regexp -all -inline -line {^rlabel \S+ \S+ \S+ \S+ \S+ \S+ (\S+)} $text]
    return [dict create uses [lmap {line use} $uses {set use}] labels [lmap {line label} $labels {set label}]]
}

test layout-read-12 {neutralising nfets are drawn, and an eq switch without dummy2 has no dummy and no eqb} -body {
    lassign [draw preamp_neutral] status output written
    set cell [drawn preamp_neutral]
    list $status $written [lsort [lsearch -all -inline [dict get $cell uses] neutral*]] \
        [lsearch -all -inline [dict get $cell uses] dummy2*] [expr {"eqb" in [dict get $cell labels]}]
} -result {0 1 {neutral1n_1 neutral1p_1} {} 0}

test layout-read-13 {neutralising rows between two pairs in wells of their own, beside eq dummies} -body {
    lassign [draw preamp_neutral_source] status output written
    set cell [drawn preamp_neutral_source]
    list $status $written [lsort [lsearch -all -inline [dict get $cell uses] dummy2*]] \
        [expr {"eqb" in [dict get $cell labels]}]
} -result {0 1 {dummy2n_1 dummy2p_1} 1}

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

# nfets of a drawn case, flattened: drain gate source body w l, with counts
proc extracted_nfets {name} {
    set folder [file join $::root build tests layout $name mag]
    set script [file join $folder flat.tcl]
    set channel [open $script w]
    puts $channel "load preamp\nextract all\next2spice lvs\next2spice hierarchy off\next2spice -o flat.spice\nquit -noprompt"
    close $channel
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$rc' flat.tcl </dev/null >flat.out 2>&1"
    set channel [open [file join $folder flat.spice] r]
    set text [read $channel]
    close $channel
    set counts {}
    foreach line [split $text \n] {
        if {[regexp {^X\S* (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__nfet_g5v0d10v5 .*(w=\S+) (l=\S+)} $line -> d g s b w l]} {
            dict incr counts [list $d $g $s $b $w $l]
        }
    }
    return $counts
}

# the extracted nfets on any of the given nets, sorted
proc nfets_on {nfets nets} {
    set result {}
    foreach key [lsort [dict keys $nfets]] {
        foreach net [lrange $key 0 3] {
            if {$net in $nets} {
                lappend result $key [dict get $nfets $key]
                break
            }
        }
    }
    return $result
}

test layout-nets-1 {each neutralising nfet has both strips on its own output and its gate on the input} -body {
    draw preamp_neutral
    nfets_on [extracted_nfets preamp_neutral] {inp inn eqb}
} -result {{mid_n inn mid_n vss w=2.89 l=0.5} 1 {mid_p inp mid_p vss w=2.89 l=0.5} 1}

test layout-nets-2 {neutralising units in parallel and the eq dummies on their own outputs} -body {
    draw preamp_neutral_source
    nfets_on [extracted_nfets preamp_neutral_source] {inp inn eqb}
} -result {{mid_n inn mid_n vss w=1.2 l=0.5} 3 {mid_p inp mid_p vss w=1.2 l=0.5} 3 {pre_n eqb pre_n vss w=0.42 l=0.5} 1 {pre_p eqb pre_p vss w=0.42 l=0.5} 1}

test layout-nets-3 {neutralising rows on both stages and the output capacitors of both} -body {
    lassign [draw preamp_side_rows] status output written
    list $status $written [nfets_on [extracted_nfets preamp_side_rows] {inp inn mid_p mid_n pre_p pre_n}]
} -result {0 1 {{mid_n inn mid_n vss w=1 l=0.5} 1 {mid_p inp mid_p vss w=1 l=0.5} 1 {pre_n eq pre_p vss w=0.42 l=1} 1 {pre_n mid_n pre_n vss w=0.5 l=0.5} 2 {pre_p mid_p pre_p vss w=0.5 l=0.5} 2 {vss mid_n mid_n vss w=0.84 l=3} 1 {vss mid_n vss vss w=1.5 l=1} 2 {vss mid_p mid_p vss w=0.84 l=3} 1 {vss mid_p vss vss w=1.5 l=1} 2 {vss pre_n pre_n vss w=0.42 l=4} 1 {vss pre_n vss vss w=0.42 l=2} 1 {vss pre_p pre_p vss w=0.42 l=4} 1 {vss pre_p vss vss w=0.42 l=2} 1}}

cleanupTests
