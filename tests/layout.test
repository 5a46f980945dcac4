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

test layout-read-14 {pfet neutralising fingers beside a pair in a well of its own are refused} -body {
    lassign [draw preamp_neutral_source_well] status output written
    list $status [regexp {preamp.neutral1: pfet neutralising fingers go in the first pair's vdd well, and well1 is source} $output] $written
} -result {1 1 0}

test layout-read-15 {an odd count of pfet neutralising fingers is refused} -body {
    lassign [draw preamp_neutral_odd] status output written
    list $status [regexp {preamp.neutral1.m: 3 is not even} $output] $written
} -result {1 1 0}

test layout-read-16 {pfet neutralising fingers 0.01 um wider than the first pair are refused} -body {
    lassign [draw preamp_neutral_wide] status output written
    list $status [regexp {preamp.neutral1.w: 2.77 um is wider than the first pair's rows of 2.76 um} $output] $written
} -result {1 1 0}

test layout-read-17 {a bleed on the second stage is refused} -body {
    lassign [draw preamp_bleed_second] status output written
    list $status [regexp {preamp.bleed2: the layout draws the bleed on the first stage only} $output] $written
} -result {1 1 0}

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

# devices of one kind of a drawn case, flattened: drain gate source body w l,
# with counts
proc extracted_devices {name {kind nfet}} {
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
        if {[regexp "^X\\S* (\\S+) (\\S+) (\\S+) (\\S+) sky130_fd_pr__${kind}_g5v0d10v5 .*(w=\\S+) (l=\\S+)" $line -> d g s b w l]} {
            dict incr counts [list $d $g $s $b $w $l]
        }
    }
    return $counts
}

# the extracted devices on any of the given nets, sorted
proc devices_on {devices nets} {
    set result {}
    foreach key [lsort [dict keys $devices]] {
        foreach net [lrange $key 0 3] {
            if {$net in $nets} {
                lappend result $key [dict get $devices $key]
                break
            }
        }
    }
    return $result
}

# devices with drain and source in sorted order, those on unlabelled nets left out
proc labelled {devices} {
    set result {}
    dict for {key count} $devices {
        lassign $key d g s b w l
        if {[string match *#* $key]} {
            continue
        }
        lassign [lsort [list $d $s]] d s
        dict incr result [list $d $g $s $b $w $l] $count
    }
    return $result
}

test layout-nets-1 {each neutralising nfet has both strips on its own output and its gate on the input} -body {
    draw preamp_neutral
    devices_on [extracted_devices preamp_neutral] {inp inn eqb}
} -result {{mid_n inn mid_n vss w=2.89 l=0.5} 1 {mid_p inp mid_p vss w=2.89 l=0.5} 1}

test layout-nets-2 {neutralising units in parallel and the eq dummies on their own outputs} -body {
    draw preamp_neutral_source
    devices_on [extracted_devices preamp_neutral_source] {inp inn eqb}
} -result {{mid_n inn mid_n vss w=1.2 l=0.5} 3 {mid_p inp mid_p vss w=1.2 l=0.5} 3 {pre_n eqb pre_n vss w=0.42 l=0.5} 1 {pre_p eqb pre_p vss w=0.42 l=0.5} 1}

test layout-nets-3 {neutralising rows on both stages and the output capacitors of both} -body {
    lassign [draw preamp_side_rows] status output written
    list $status $written [devices_on [labelled [extracted_devices preamp_side_rows]] {inp inn mid_p mid_n pre_p pre_n}]
} -result {0 1 {{mid_n inn mid_n vss w=1 l=0.5} 1 {mid_n mid_n vss vss w=0.84 l=3} 1 {mid_p inp mid_p vss w=1 l=0.5} 1 {mid_p mid_p vss vss w=0.84 l=3} 1 {pre_n eq pre_p vss w=0.42 l=1} 1 {pre_n mid_n pre_n vss w=0.5 l=0.5} 2 {pre_n pre_n vss vss w=0.42 l=4} 1 {pre_p mid_p pre_p vss w=0.5 l=0.5} 2 {pre_p pre_p vss vss w=0.42 l=4} 1 {vss mid_n vss vss w=1.5 l=1} 2 {vss mid_p vss vss w=1.5 l=1} 2 {vss pre_n vss vss w=0.42 l=2} 1 {vss pre_p vss vss w=0.42 l=2} 1}}

test layout-nets-4 {bleed fingers and their reference diode on vbn1, its pfet from vbp, and two pfet neutralising fingers a side in the vdd well} -body {
    lassign [draw preamp_bleed] status output written
    list $status $written [devices_on [labelled [extracted_devices preamp_bleed]] vbn1] \
        [devices_on [labelled [extracted_devices preamp_bleed pfet]] {vbn1 inp inn}]
} -result {0 1 {{mid_n vbn1 vss vss w=0.42 l=8} 5 {mid_p vbn1 vss vss w=0.42 l=8} 5 {vbn1 vbn1 vss vss w=0.42 l=8} 1} {{mid_n inn mid_n vdd w=2.76 l=0.5} 2 {mid_p inp mid_p vdd w=2.76 l=0.5} 2 {vbn1 vbp vdd vdd w=0.45 l=4} 1}}

# the drawing library's procedures that need no Magic, in this interpreter
source [file join $root layout draw.tcl]

test layout-library-counts-1 {units spread over the fewest rows, the larger rows last} -body {
    list [draw::counts 7 3] [draw::counts 6 3] [draw::counts 1 4]
} -result {{2 2 3} {3 3} 1}

test layout-library-most-1 {fingers that fit in a width, at the width of two and just under it} -body {
    list [draw::most 2.87 {w 1 l 1}] [draw::most 2.865 {w 1 l 1}] [draw::most 0.5 {w 1 l 1}]
} -result {2 1 1}

test layout-library-patterns-1 {alternating strips, ABBA fingers and the strips under them} -body {
    list [draw::alternate 3 a b] [draw::sequence 6 A B] [draw::pairstrips 4 da db s] \
        [draw::pick {1 2 3 4} {a b a b} a]
} -result {{a b a b} {A B B A A B} {da s db s da} {1 3}}

test layout-library-boxes-1 {hull and shift of boxes} -body {
    list [draw::hull {{0 0 1 1} {-1 0.5 0.5 2}}] [draw::shift {0 0 1 1} 2 -1]
} -result {{-1 0 1 2} {2 -1 3 0}}

test layout-library-turn-1 {a box turned clockwise by each multiple of 90 degrees} -body {
    lmap angle {0 90 180 270} {draw::turn {1 2 3 5} $angle}
} -result {{1 2 3 5} {2 -3 5 -1} {-3 -5 -1 -2} {-5 1 -2 3}}

test layout-library-turn-2 {an angle that is no multiple of 90 degrees is refused} -body {
    draw::turn {1 2 3 5} 45
} -returnCodes error -result {turn: 45 is no multiple of 90 degrees}

test layout-library-fingers-1 {three fingers of one device start and end on the drain side} -body {
    draw::fingers d g s 3
} -result {{d s d s} {g g g}}

test layout-library-twin-1 {two devices share their source in the middle, one and two fingers a side} -body {
    list [draw::twin {dl gl} {dr gr} s 1] [draw::twin {dl gl} {dr gr} s 2]
} -result {{{dl s dr} {gl gr}} {{s dl s dr s} {gl gl gr gr}}}

# unordered finger edges of chains, to compare with the devices they come from
proc chain_edges {chains} {
    set edges {}
    foreach chain $chains {
        lassign $chain strips gates
        foreach a [lrange $strips 0 end-1] b [lrange $strips 1 end] gate $gates {
            lappend edges [list {*}[lsort [list $a $b]] $gate]
        }
    }
    return [lsort $edges]
}

test layout-library-chains-1 {the nor latch's nfets make one chain with every finger once} -body {
    set devices {{q outn vss 1} {q qb vss 1} {q az vss 1} {qb outp vss 1} {qb q vss 1}}
    set chains [draw::chains $devices]
    list [llength $chains] [expr {[chain_edges $chains] eq [chain_edges [lmap device $devices {
        lassign $device d g s; list [list $d $s] [list $g]}]]}]
} -result {1 1}

test layout-library-chains-2 {a stack of three with two units each closes on itself} -body {
    set devices {{q_s outn vdd 2} {q_r az q_s 2} {q qb q_r 2}}
    set chains [draw::chains $devices]
    list [llength $chains] [expr {[lindex $chains 0 0 0] eq [lindex $chains 0 0 end]}] \
        [expr {[chain_edges $chains] eq [chain_edges [concat {*}[lmap device $devices {
            lassign $device d g s; lrepeat 2 [list [list $d $s] [list $g]]}]]]}]
} -result {1 1 1}

test layout-library-chains-4 {four nets of odd degree give two chains, cut where a dummy finger joined them} -body {
    set chains [draw::chains {{q outn vss 1} {q qb vss 1} {q az vss 1} {out qb vss 1} {clkb clk vss 1}}]
    list [llength $chains] [llength [concat {*}[lmap chain $chains {lindex $chain 1}]]]
} -result {2 5}

test layout-library-chains-3 {nets with no shared strip give a chain each} -body {
    llength [draw::chains {{a g1 b 1} {c g2 d 1}}]
} -result 2

test layout-library-slots-1 {lanes that keep apart share a slot, in either order} -body {
    list [draw::slots {{a {0 1} {}} {b {2 3} {}}} {}] [draw::slots {{b {2 3} {}} {a {0 1} {}}} {}]
} -result {{a 0 b 0} {a 0 b 0}}

test layout-library-slots-2 {overlapping lanes take slots from the left, in either order} -body {
    list [draw::slots {{a {0 3} {}} {b {1 2} {}}} {}] [draw::slots {{b {1 2} {}} {a {0 3} {}}} {}]
} -result {{a 0 b 1} {a 0 b 1}}

test layout-library-slots-3 {a lane out to its column reaches it, and named lanes take the first slots} -body {
    list [draw::slots {{a {0} 2.5} {b {2} {}}} {}] [draw::slots {{a {0 3} {}} {b {1 2} {}}} {b a}]
} -result {{a 0 b 1} {b 0 a 1}}

test layout-library-slots-4 {lanes 0.14 um apart share a slot, and 0.135 um apart do not} -body {
    list [draw::slots {{a {0} {}} {b {0.54} {}}} {}] [draw::slots {{a {0} {}} {b {0.535} {}}} {}]
} -result {{a 0 b 0} {a 0 b 1}}

test layout-library-vias-1 {a via array on a rectangle too small for one via is refused} -body {
    draw::vias via2 0 0 0.365 0.5
} -returnCodes error -result {vias: via2 on 0.365 x 0.500 um: one via needs at least 0.370 x 0.370 um}

test layout-library-vias-2 {a via that the library does not know is refused} -body {
    draw::vias via4 0 0 1 1
} -returnCodes error -result {vias: unknown via 'via4' (known: via1, via2, via3)}

test layout-library-device-1 {a device with no width, of an unknown kind or with no fingers is refused} -body {
    lmap call {
        {draw::device a nfet {l 1} 1 top}
        {draw::device a nfet {w wide l 1} 1 top}
        {draw::device a nokit {w 1 l 1} 1 top}
        {draw::device a nfet {w 1 l 1} 1 left}
        {draw::device a nfet {w 1 l 1} 0 top}
    } {catch $call message; set message}
} -result {{device a: no number for w in 'l 1'} {device a: no number for w in 'w wide l 1'} {device a: unknown kind 'nokit' (known: nfet, pfet)} {device a: gate contacts go on the top or bottom side, not 'left'} {device a: '0' is no finger count}}

test layout-library-mim-1 {a capacitor below the generator's 2 um is refused} -body {
    list [catch {draw::mim c 1.99 5} message] $message
} -result {1 {capacitor c: w = '1.99' is below the generator's 2 um}}

test layout-library-item-1 {an item whose strips do not follow its gates is refused} -body {
    draw::item a nfet {w 1 l 1} {d s d} {g} top
} -returnCodes error -result {item a: 3 strips for 1 gates}

# a script of the drawing library in batch Magic, in a scratch folder; returns
# what it printed and the rectangles and labels of the cell it saved
proc library_run {name body} {
    set out [file join $::root build tests layout $name]
    file delete -force $out
    file mkdir $out
    set channel [open [file join $out body.tcl] w]
    puts $channel $body
    close $channel
    set channel [open [file join $out script.tcl] w]
    puts $channel [list source [file join $::root layout draw.tcl]]
    puts $channel {if {[catch {source body.tcl} message]} {puts "error: $message"}}
    puts $channel {quit -noprompt}
    close $channel
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    catch {exec sh -c "cd '$out' && magic -dnull -noconsole -rcfile '$rc' script.tcl </dev/null 2>&1"} output
    set results {}
    foreach line [split $output \n] {
        if {[regexp {^(result|error):? (.*)$} $line -> key value]} {
            dict lappend results $key $value
        }
    }
    return $results
}

# rectangles {layer {x1 y1 x2 y2 ...}} and labels {text layer} of a saved cell, in um
proc saved {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set layer ""
    set rects {}
    set labels {}
    foreach line [split $text \n] {
        regexp {^<< (\S+) >>} $line -> layer
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend rects $layer [lmap value [list $a $b $c $d] {expr {$value * 0.005}}]
        }
        if {[regexp {^rlabel (\S+) .* (\S+)$} $line -> on text]} {
            lappend labels $text $on
        }
    }
    return [dict create rects $rects labels $labels]
}

set unit [library_run unit {
    draw::begin unit [file join [pwd] mag]
    set shape [draw::device n1 nfet {w 0.42 l 0.5} 1 top]
    lassign [dict get $shape diff] x1 y1 x2 y2
    puts "result [format {%.3f %.3f} [expr {$x2 - $x1}] [expr {$y2 - $y1}]]"
    set shape [draw::device p4 pfet {w 2 l 1} 4 bottom]
    lassign [dict get $shape diff] x1 y1 x2 y2
    puts "result [format {%.3f %.3f} [expr {$x2 - $x1}] [expr {$y2 - $y1}]]"
    puts "result [llength [dict get $shape strips]] [llength [dict get $shape gates]] [expr {[dict get $shape pad] < $y1}]"
    set placed [draw::place $shape 1.0 2.0]
    puts "result [lmap value [dict get $placed diff] {format %.3f $value}]"
    draw::rect metal2 0 10 1 10.5
    draw::pin foo metal2 0.5 10.25
    draw::port bar metal3 0 11 1 12
    draw::vias via2 5 5 5.37 5.37
    draw::via 8 8
    draw::via2 9 8
    draw::via3 10 8
    draw::tap p 0 3 15
    set box [draw::well {{20 20 22 21}} {}]
    puts "result $box"
    draw::guard 30 30 34 33 0
    set cap [draw::mim cx 5 4]
    lassign [lindex [dict get $cap caps] 0] x1 y1 x2 y2
    puts "result [format {%.3f %.3f} [expr {$x2 - $x1}] [expr {$y2 - $y1}]]"
    set cap [draw::putmim $cap 90 0 40]
    lassign [lindex [dict get $cap caps] 0] x1 y1 x2 y2
    puts "result [format {%.3f %.3f} [expr {$x2 - $x1}] [expr {$y2 - $y1}]]"
    lassign [dict get $cap bbox] x1 y1 x2 y2
    puts "result [format {%.3f} [expr {($y1 + $y2) / 2.0}]]"
    draw::finish unit unit.gds
    puts "result [file exists unit.gds]"
    set array [draw::mim pair 3 3 2 1]
    puts "result [llength [dict get $array caps]] [llength [dict get $array tops]]"
    draw::begin turned [file join [pwd] mag]
    draw::rect metal1 2 3 4 4
    draw::rect metal1 2 9 4 10
    set moved [draw::settle 1]
    puts "result [draw::mapped $moved 3 9.5] [draw::mapped $moved 3 3.5]"
}]

proc unit_result {index} {
    lindex [dict get $::unit result] $index
}

test layout-library-device-2 {a generated device has the diffusion of its size} -body {
    list [unit_result 0] [unit_result 1] [unit_result 2]
} -result {{1.080 0.420} {5.450 2.000} {5 4 1}}

test layout-library-place-1 {a placed device has its diffusion centred where it was placed} -body {
    unit_result 3
} -result {-1.725 1.000 3.725 3.000}

test layout-library-pin-1 {a pin lands on its layer with its name, and a port with its metal} -body {
    set cell [saved [file join $root build tests layout unit mag unit.mag]]
    list [dict get $cell labels] [expr {{0.0 11.0 1.0 12.0} in [dict get $cell rects metal3]}]
} -result {{foo metal2 bar metal3} 1}

test layout-library-vias-3 {vias, a via array at its least size, a tap and a guard ring draw their layers} -body {
    set rects [dict get [saved [file join $root build tests layout unit mag unit.mag]] rects]
    lmap layer {via1 via2 via3 mvpsubdiff mvpsubdiffcont viali} {dict exists $rects $layer}
} -result {1 1 1 1 1 1}

test layout-library-well-1 {a well encloses its diffusion by 0.33 um} -body {
    unit_result 4
} -result {19.67 19.67 22.33 21.33}

test layout-library-mim-2 {a capacitor of w by l, and the same turned on its side} -body {
    list [unit_result 5] [unit_result 6] [unit_result 7] [unit_result 8]
} -result {{5.000 4.000} {4.000 5.000} 40.000 1}

test layout-library-mim-3 {an array of two capacitors keeps two top plates} -body {
    unit_result 9
} -result {2 2}

test layout-library-settle-1 {a cell turned over with its corner at the origin, and its points with it} -body {
    unit_result 10
} -result {1.0 0.5 1.0 6.5}

set routed [library_run routed {
    draw::begin routed [file join [pwd] mag]
    set n {w 0.42 l 0.5}
    set p {w 0.84 l 0.5}
    lassign [draw::twin {outp clk} {outn clk} vss 1] strips gates
    set down [dict create side top items [list [draw::item low nfet $n $strips $gates top]]]
    set up [dict create side top items [list [draw::item high pfet $p {outp vdd outn} {outn outp} top]]]
    set groups [list [dict create kind nfet tap bottom rows [list $down]] \
        [dict create kind pfet well vdd tap top rows [list $up]]]
    draw::rect metal3 -7 0 -6.3 12
    draw::rect metal3 6.3 0 7 12
    set block [draw::block $groups 1.0 [dict create tracks {-1.28 -0.64 0 0.64 1.28} \
        mirror {outp outn} rails {vdd -6.65 vss 6.65} exits {clk bottom}]]
    dict for {net column} [dict get $block columns] {
        lassign $column x y1 y2
        draw::port $net metal3 [expr {$x - 0.17}] [expr {$y2 - 0.4}] [expr {$x + 0.17}] $y2
        puts "result $net $x"
    }
    draw::port vdd metal3 -7 11 -6.3 12
    draw::port vss metal3 6.3 11 7 12
    draw::finish routed routed.gds
}]

test layout-library-block-1 {a routed block: mirrored columns, and a column that leaves the block} -body {
    lsort [dict get $routed result]
} -result {{clk 0} {outn 0.64} {outp -0.64}}

test layout-library-block-2 {a routed block extracts with the nets it was given} -body {
    set folder [file join $root build tests layout routed mag]
    set channel [open [file join $folder flat.tcl] w]
    puts $channel "load routed\nextract all\next2spice lvs\next2spice hierarchy off\next2spice -o flat.spice\nquit -noprompt"
    close $channel
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$rc' flat.tcl </dev/null >flat.out 2>&1"
    set channel [open [file join $folder flat.spice] r]
    set text [read $channel]
    close $channel
    set devices {}
    foreach line [split $text \n] {
        if {[regexp {^X\S* (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\w+)_g5v0d10v5} $line -> d g s b kind]} {
            lappend devices [list $kind {*}[lsort [list $d $s]] $g $b]
        }
    }
    lsort $devices
} -result {{nfet outn vss clk vss} {nfet outp vss clk vss} {pfet outn vdd outp vdd} {pfet outp vdd outn vdd}}

test layout-library-block-3 {a column placed by hand for a net that no row holds is refused} -body {
    dict get [library_run unheld {
        draw::begin unheld [file join [pwd] mag]
        set row [dict create side top items [list [draw::item a nfet {w 0.42 l 0.5} {x vss} {y} top]]]
        draw::block [list [dict create kind nfet tap none rows [list $row]]] 0 \
            [dict create tracks {0 0.64} fixed {z 0} rails {vss 5}]
    }] error
} -result {{block: column of z placed by hand, but no row holds it}}

# the whole comparator from a sizes case, into a scratch folder
proc draw_comparator {name} {
    set out [file join $::root build tests layout $name]
    file delete -force $out
    file mkdir $out
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status [catch {
        exec env PENGM_DESIGN=[case $name] PENGM_LAYOUT_OUT=$out \
            magic -dnull -noconsole -rcfile $rc [file join $::root layout comparator.tcl] << "" 2>@1
    } output]
    set labels {}
    set mag [file join $out mag comparator.mag]
    if {[file exists $mag]} {
        set labels [dict keys [dict get [saved $mag] labels]]
    }
    return [list $status $output [file exists [file join $out comparator.gds]] $labels]
}

set probed {vdd vss inp inn vbp az eq clk out mid_p mid_n pre_p pre_n lat_p lat_n pl_p pl_n}

test layout-comparator-1 {the comparator with eq dummies and no plate capacitors, every port and probe labelled} -body {
    lassign [draw_comparator comparator_sizes] status output written labels
    list $status $written [lmap net $probed {expr {$net in $labels ? {} : $net}}]
} -result {0 1 {{} {} {} {} {} {} {} {} {} {} {} {} {} {} {} {} {}}}

test layout-comparator-2 {the comparator with plate capacitors and a pre-latch eq switch, every port and probe labelled} -body {
    lassign [draw_comparator comparator_plate] status output written labels
    list $status $written [lmap net $probed {expr {$net in $labels ? {} : $net}}]
} -result {0 1 {{} {} {} {} {} {} {} {} {} {} {} {} {} {} {} {} {}}}

test layout-comparator-3 {a garbled or missing size stops the comparator with its key} -body {
    lassign [draw_comparator comparator_sizes_garbled] status output written
    lassign [draw_comparator comparator_sizes_missing] status2 output2 written2
    list $status [regexp {latch.tail.m: 'two' is not a whole number} $output] $written \
        $status2 [regexp {latch.outtail: missing} $output2] $written2
} -result {1 1 0 1 1 0}

# capacitance on each net of the comparator drawn from the design's own sizes,
# from Magic's extraction with every coupling kept, against the wiring that the
# equation set assumes; the larger side of each pair, in fF
proc extracted_wiring {} {
    set out [file join $::root build tests layout wiring]
    file delete -force $out
    file mkdir $out
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec env PENGM_DESIGN=[file join $::root build comparator sizes.tcl] PENGM_LAYOUT_OUT=$out \
        magic -dnull -noconsole -rcfile $rc [file join $::root layout comparator.tcl] << "" 2>@1
    set folder [file join $out mag]
    set channel [open [file join $folder wiring.tcl] w]
    puts $channel "load comparator\nextract all\next2spice hierarchy off\next2spice cthresh 0\next2spice -o wiring.spice\nquit -noprompt"
    close $channel
    exec sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$rc' wiring.tcl </dev/null >wiring.out 2>&1"
    set channel [open [file join $folder wiring.spice] r]
    set text [read $channel]
    close $channel
    set total {}
    foreach line [split $text \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
            set value [expr {[string map {f e-15 a e-18} $value] * 1e15}]
            foreach net [list $a $b] {
                set net [string map {xpre/ "" xpre_ ""} $net]
                if {![dict exists $total $net]} {
                    dict set total $net 0
                }
                dict set total $net [expr {[dict get $total $net] + $value}]
            }
        }
    }
    return $total
}

test layout-wiring-1 {extracted capacitance on mid, pre, the plates (lat) and pl within a factor of 2 of the equation set's wiring} -body {
    set total [extracted_wiring]
    set assumed [dict get [dict get [pengm::design::read [file join $root design comparator.tcl]] text] wiring]
    lmap net {mid pre lat pl} {
        set extracted [expr {max([dict get $total ${net}_p], [dict get $total ${net}_n])}]
        set ratio [expr {$extracted / ([dict get $assumed $net] * 1e15)}]
        list $net [expr {$ratio > 0.5 && $ratio < 2 ? "within" : [format "%.1f fF against %.1f" $extracted [expr {[dict get $assumed $net] * 1e15}]]}]
    }
} -result {{mid within} {pre within} {lat within} {pl within}}

# nfets of a flat extraction of a drawn comparator with a strip on lat_p or
# lat_n, as {drain-or-source gate source-or-drain} in sorted strip order
proc plate_switches {folder} {
    set channel [open [file join $folder flat.tcl] w]
    puts $channel "load comparator\nextract all\next2spice lvs\next2spice hierarchy off\next2spice -o flat.spice\nquit -noprompt"
    close $channel
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$rc' flat.tcl </dev/null >flat.out 2>&1"
    set switches {}
    foreach line [split [file_text [file join $folder flat.spice]] \n] {
        if {[regexp {^X\S* (\S+) (\S+) (\S+) \S+ sky130_fd_pr__nfet_g5v0d10v5} $line -> d g s]
                && ($d in {lat_p lat_n} || $s in {lat_p lat_n})} {
            lassign [lsort [list $d $s]] a b
            lappend switches [list $a $g $b]
        }
    }
    return [lsort $switches]
}

test layout-fault-1 {the patch of the fault az_switch_open ties both switches' gates to vss and keeps their strips on the plates and on pl} -body {
    set copy [file join $root build tests layout az_switch_open]
    file delete -force $copy
    file mkdir [file join $copy build]
    exec cp -a [file join $root layout] [file join $root pengm] $copy
    exec patch -d $copy -p1 --batch --forward -i [file join $root tests faults az_switch_open.patch]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status [catch {
        exec env PENGM_DESIGN=[case comparator_sizes] PENGM_LAYOUT_OUT=[file join $copy build] \
            magic -dnull -noconsole -rcfile $rc [file join $copy layout comparator.tcl] << "" 2>@1
    } output]
    draw_comparator comparator_sizes
    list $status [plate_switches [file join $copy build mag]] \
        [plate_switches [file join $root build tests layout comparator_sizes mag]]
} -result {0 {{lat_n vss pl_p} {lat_p vss pl_n}} {{lat_n az pl_p} {lat_p az pl_n}}}

cleanupTests
