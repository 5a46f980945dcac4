package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set scratch [file join $root build tests guard]
file delete -force $scratch
file mkdir $scratch

# small comparators drawn with the drawing library, each a preamp cell with
# nfets and rings placed in a comparator cell. A ring is given by its centre
# lines and is 0.34 um wide, and a device's diffusion is 1.08 x 0.42 um
set cases {
    closed {
        unit n1 0 0
        ring -3 -3 3 3 vss
    }
    missing {
        unit n1 0 0
    }
    gap {
        unit n1 0 0
        ring -3 -3 3 3 vss
        cut -3.5 1 -2.5 1.005
    }
    vdd {
        unit n1 0 0
        ring -3 -3 3 3 vdd
    }
    unlabelled {
        unit n1 0 0
        ring -3 -3 3 3 {}
    }
    nplus {
        unit n1 0 0
        nring -3.17 -3.17 3.17 3.17
    }
    outside {
        unit n1 0 0
        unit n2 6 0
        ring -3 -3 3 3 vss
    }
    edge {
        unit n1 -2.29 0
        ring -3 -3 3 3 vss
    }
    past {
        unit n1 -2.295 0
        ring -3 -3 3 3 vss
    }
    inner_vss {
        unit n1 0 0
        unit n2 6 0
        ring -3 -3 3 3 vss
        ring -4 -4 9 4 vdd
    }
    inner_vdd {
        unit n1 0 0
        unit n2 6 0
        ring -3 -3 3 3 vdd
        ring -4 -4 9 4 vss
    }
    substrate {
        unit n1 0 0
        ring -3 -3 3 3 {}
        strip -3.17 3.17 4 vss
    }
}

set script [file join $scratch draw.tcl]
set channel [open $script w]
puts $channel [list source [file join $root layout draw.tcl]]
puts $channel [list set cases $cases]
puts $channel {
proc unit {name x y} {
    draw::place [draw::device $name nfet {w 0.42 l 0.5} 1 top] $x $y
}

proc ring {x1 y1 x2 y2 net} {
    draw::guard $x1 $y1 $x2 $y2 0
    if {$net ne {}} {
        draw::pin $net metal1 $x1 [expr {($y1 + $y2) / 2.0}]
    }
}

proc nring {x1 y1 x2 y2} {
    draw::rect mvnsd $x1 $y1 $x2 [expr {$y1 + 0.34}]
    draw::rect mvnsd $x1 [expr {$y2 - 0.34}] $x2 $y2
    draw::rect mvnsd $x1 $y1 [expr {$x1 + 0.34}] $y2
    draw::rect mvnsd [expr {$x2 - 0.34}] $y1 $x2 $y2
}

proc strip {x1 x2 y net} {
    draw::tap p $x1 $x2 $y
    draw::pin $net metal1 [expr {($x1 + $x2) / 2.0}] $y
}

proc cut {x1 y1 x2 y2} {
    box values [draw::internal $x1] [draw::internal $y1] [draw::internal $x2] [draw::internal $y2]
    erase
}

# cells are renamed once written, so that the next case can take their names
foreach {case body} $cases {
    set out [file join [pwd] $case]
    file mkdir $out
    draw::begin preamp [file join $out mag]
    eval $body
    draw::finish preamp
    draw::begin comparator [file join $out mag]
    getcell preamp child 0 0 parent 0 0
    draw::finish comparator [file join $out comparator.gds]
    cellname rename preamp ${case}_preamp
    cellname rename comparator ${case}_comparator
}

# a comparator with no preamp cell
set out [file join [pwd] bare]
draw::begin comparator [file join $out mag]
unit n1 0 0
ring -3 -3 3 3 vss
draw::finish comparator [file join $out comparator.gds]
quit -noprompt
}
close $channel
exec sh -c "cd '$scratch' && magic -dnull -noconsole -rcfile '$rc' draw.tcl </dev/null >draw.out 2>&1"

# layouts that Magic cannot read
file mkdir [file join $scratch garbled] [file join $scratch absent]
set channel [open [file join $scratch garbled comparator.gds] w]
puts $channel "comparator layout"
close $channel

# status and last line of the check on the comparator.gds of a folder
proc guard {folder} {
    set status [catch {
        exec env PENGM_LAYOUT_OUT=$folder magic -dnull -noconsole -rcfile $::rc \
            [file join $::root layout check_guard_ring.tcl] << "" 2>@1
    } output]
    set lines [regexp -all -inline -line {^guard ring.*$} $output]
    return [list $status [string map [list $::scratch/ {}] [lindex $lines end]] $lines]
}

proc verdict {case} {
    lrange [guard [file join $::scratch $case]] 0 1
}

test guard-case-1 {a closed p+ ring tied to vss around the device passes} -body {
    verdict closed
} -result {0 {guard ring: pass}}

test guard-case-2 {no ring at all} -body {
    verdict missing
} -result {1 {guard ring check failed: guard ring missing: no p+ tap surrounds a device of preamp}}

test guard-case-3 {a ring with a gap of 0.005 um, one grid step} -body {
    verdict gap
} -result {1 {guard ring check failed: guard ring open: the p+ tap around preamp has a gap}}

test guard-case-4 {a ring tied to vdd} -body {
    verdict vdd
} -result {1 {guard ring check failed: guard ring tied to vdd, not vss}}

test guard-case-5 {a ring on no labelled net} -body {
    verdict unlabelled
} -result {1 {guard ring check failed: guard ring tied to no labelled net, not vss}}

test guard-case-6 {a ring of n+ tap in place of p+} -body {
    verdict nplus
} -result {1 {guard ring check failed: guard ring of n+ tap, not p+: no p+ ring surrounds the devices of preamp}}

test guard-case-7 {a device of the preamplifier placed outside the ring} -body {
    verdict outside
} -result {1 {guard ring check failed: guard ring leaves devices of preamp outside: preamp_0/n2}}

test guard-case-8 {a diffusion that meets the ring's inner edge is inside, one 0.005 um further is not} -body {
    list [verdict edge] [verdict past]
} -result {{0 {guard ring: pass}} {1 {guard ring check failed: guard ring leaves devices of preamp outside: preamp_0/n1}}}

test guard-case-9 {of two rings, the one around every device decides, whichever net each is on} -body {
    list [verdict inner_vss] [verdict inner_vdd]
} -result {{1 {guard ring check failed: guard ring tied to vdd, not vss}} {0 {guard ring: pass}}}

test guard-case-11 {a ring with no metal tie, 0.66 um from a p+ tap on vss, is on no net} -body {
    verdict substrate
} -result {1 {guard ring check failed: guard ring tied to no labelled net, not vss}}

test guard-case-10 {a comparator with no preamp cell} -body {
    verdict bare
} -result {1 {guard ring check failed: comparator holds no instance of preamp}}

test guard-read-1 {a layout file that Magic cannot read, and one that is absent} -body {
    list [verdict garbled] [verdict absent]
} -result {{1 {guard ring check failed: cannot read garbled/comparator.gds: Magic found no cell in it}} {1 {guard ring check failed: cannot read absent/comparator.gds: no such file}}}

test guard-found-1 {what the check prints of a ring: its layers, closed, extent and net} -body {
    lrange [lindex [guard [file join $scratch closed]] 2] 1 2
} -result {{guard ring: p+ ring of mvpsubdiff mvpsubdiffcont, closed, outer edge -3.170 -3.170 3.170 3.170 um, inner edge -2.830 -2.830 2.830 2.830 um, tied to vss} {guard ring: every device of preamp inside it}}

# the built comparator, read by hand: the layout script ends the preamplifier
# cell at the ring's outer edge (the rails stop there too), so the ring's
# extent is the bounding box of the cell's instance in comparator.mag
proc placed_box {mag cell} {
    set text [file_text $mag]
    if {![regexp "use $cell +\\S+\\n\[^\\n\]*\\ntransform (\[-0-9 \]+)\\nbox (\[-0-9 \]+)\\n" $text -> transform box]} {
        error "$mag holds no instance of $cell"
    }
    lassign $transform a b c d e f
    lassign $box x1 y1 x2 y2
    if {$a != 1 || $b != 0 || $d != 0 || $e != 1} {
        error "$mag: $cell is turned, which this reading does not follow"
    }
    set scale 0.01
    regexp -line {^magscale (\d+) (\d+)} $text -> numerator denominator
    if {[info exists numerator]} {
        set scale [expr {0.01 * $numerator / $denominator}]
    }
    return [lmap value [list [expr {$x1 + $c}] [expr {$y1 + $f}] [expr {$x2 + $c}] [expr {$y2 + $f}]] {
        format %.3f [expr {$value * $scale}]
    }]
}

test guard-comparator-1 {on the built comparator, the ring's outer edge is the preamplifier's bounding box, and every device lies inside} -body {
    lassign [guard [file join $root build comparator]] status last lines
    set lines [join $lines \n]
    regexp {outer edge (\S+ \S+ \S+ \S+) um, inner edge (\S+ \S+ \S+ \S+) um, tied to (\S+)} $lines -> outer inner net
    regexp {devices of preamp over (\S+ \S+ \S+ \S+) um} $lines -> devices
    lassign $inner a b c d
    lassign $devices p q r s
    list $status $last [expr {$outer eq [placed_box [file join $root build comparator mag comparator.mag] preamp]}] \
        [expr {$a < $p && $b < $q && $r < $c && $s < $d}] $net
} -result {0 {guard ring: pass} 1 1 vss}

# the fault guard_ring_removed, planted in a copy of what make needs to
# redraw the layout, where make keeps the sizes (-o) because only the script
# changes
test guard-fault-1 {with the preamplifier's script patched to draw no ring, make check-guard-ring says the ring is missing} -body {
    set copy [file join $scratch fault]
    file mkdir [file join $copy build]
    exec cp -a {*}[lmap name {Makefile bin pengm layout} {file join $root $name}] $copy
    exec cp -a [file join $root build comparator] [file join $copy build]
    exec patch -d $copy -p1 --batch --forward -i [file join $root tests faults guard_ring_removed.patch]
    set status [catch {
        exec make -C $copy --no-print-directory -o build/comparator/sizes.tcl check-guard-ring 2>@1
    } output]
    list $status [regexp -line {^guard ring check failed: guard ring missing} $output]
} -result {1 1}

cleanupTests
