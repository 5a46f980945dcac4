# lengths in um
namespace eval draw {
    variable unit 0.005
    variable magdir ""
    variable shapes {}
    variable columnx {}
    variable points {}
    variable spans {}
}

# cells

# a new empty cell, edited from here on; generated cells are written to folder
proc draw::begin {cell folder} {
    variable magdir
    variable columnx
    variable points
    variable spans
    set magdir [file normalize $folder]
    file mkdir $magdir
    set columnx {}
    set points {}
    set spans {}
    drc off
    cellname create $cell
    load $cell
    units internal
    snap internal
    box values 0 0 0 0
}

# runs main with the project's root, the sizes file (PENGM_DESIGN, or
# build/comparator/sizes.tcl) and the build folder (PENGM_LAYOUT_OUT, or
# build/comparator), then leaves Magic; an error ends Magic with status 1
proc draw::run {main} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set design [file join $root build comparator sizes.tcl]
    if {[info exists ::env(PENGM_DESIGN)] && $::env(PENGM_DESIGN) ne ""} {
        set design $::env(PENGM_DESIGN)
    }
    set build [file join $root build comparator]
    if {[info exists ::env(PENGM_LAYOUT_OUT)] && $::env(PENGM_LAYOUT_OUT) ne ""} {
        set build [file normalize $::env(PENGM_LAYOUT_OUT)]
    }
    if {[catch {$main $root $design $build} message]} {
        puts stderr $message
        exit 1
    }
    quit -noprompt
}

# moves the edited cell so that its lower left corner is at the origin,
# upside down when flip is 1; returns the bounding box that it had and the
# flip, which mapped turns into the new coordinates
proc draw::settle {{flip 0}} {
    variable unit
    select top cell
    set extent [box values]
    magic::select clear
    box values {*}$extent
    select area
    if {$flip} {
        upsidedown
    }
    lassign $extent x1 y1
    box values $x1 $y1 $x1 $y1
    move to 0 0
    magic::select clear
    return [concat [lmap value $extent {expr {$value * $unit}}] $flip]
}

# a point of the cell as it was drawn, where settle has moved it
proc draw::mapped {moved x y} {
    lassign $moved x1 y1 x2 y2 flip
    return [list [ongrid [expr {$x - $x1}]] [ongrid [expr {$flip ? $y2 - $y : $y - $y1}]]]
}

# saves the cell as .mag in the generated cells' folder, and writes its GDS
# unless gds is empty
proc draw::finish {cell {gds ""}} {
    variable magdir
    load $cell
    set here [pwd]
    cd $magdir
    save $cell
    if {$gds ne ""} {
        gds write [file normalize [file join $here $gds]]
    }
    cd $here
}

# geometry

proc draw::internal {value} {
    variable unit
    return [expr {int(round($value / $unit))}]
}

proc draw::ongrid {value} {
    variable unit
    return [expr {$unit * round($value / $unit)}]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

proc draw::around {layer x y hx hy} {
    set x [ongrid $x]
    set y [ongrid $y]
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

proc draw::hull {boxes} {
    lassign [lindex $boxes 0] x1 y1 x2 y2
    foreach one [lrange $boxes 1 end] {
        lassign $one a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc draw::shift {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# vias

# via1 on a metal1 square, or on a flat landing where it sits on a gate contact
proc draw::via {x y {landing square}} {
    around metal1 $x $y 0.16 [expr {$landing eq "flat" ? 0.13 : 0.16}]
    around metal2 $x $y 0.16 0.16
    around via1 $x $y 0.13 0.13
}

# via2 between a metal2 track and a metal3 track
proc draw::via2 {x y} {
    around metal2 $x $y 0.185 0.16
    around metal3 $x $y 0.17 0.17
    around via2 $x $y 0.14 0.14
}

# via3 between metal3 and metal4
proc draw::via3 {x y} {
    around metal3 $x $y 0.16 0.19
    around metal4 $x $y 0.165 0.165
    around via3 $x $y 0.16 0.16
}

# via2 under via3, on a metal3 pad of the least area
proc draw::via23 {x y} {
    via2 $x $y
    via3 $x $y
    around metal3 $x $y 0.17 0.36
}

# smallest contact and the metal around it on every side, for the via arrays
namespace eval draw {
    variable cuts {
        via1 {size 0.26 margin 0.03 below metal1 above metal2}
        via2 {size 0.28 margin 0.045 below metal2 above metal3}
        via3 {size 0.32 margin 0.03 below metal3 above metal4}
    }
}

# both metals on the rectangle and as many cuts as fit in it; Magic cuts the
# contact area into single vias when it writes GDS
proc draw::vias {type x1 y1 x2 y2} {
    variable cuts
    if {![dict exists $cuts $type]} {
        error "vias: unknown via '$type' (known: [join [dict keys $cuts] {, }])"
    }
    dict with cuts $type {}
    lassign [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] x1 y1 x2 y2
    set least [expr {$size + 2 * $margin}]
    if {$x2 - $x1 < $least - 1e-6 || $y2 - $y1 < $least - 1e-6} {
        error [format "vias: %s on %.3f x %.3f um: one via needs at least %.3f x %.3f um" \
            $type [expr {$x2 - $x1}] [expr {$y2 - $y1}] $least $least]
    }
    rect $below $x1 $y1 $x2 $y2
    rect $above $x1 $y1 $x2 $y2
    rect $type [expr {$x1 + $margin}] [expr {$y1 + $margin}] [expr {$x2 - $margin}] [expr {$y2 - $margin}]
}

# labels

# a point label of net on layer
proc draw::pin {net layer x y} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    magic::label $net c $layer
}

# a port label over a rectangle of metal, painted here so that the label is
# in the edited cell even where the metal under it belongs to a subcell
proc draw::port {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    magic::label $net c $layer
}

# taps and wells

# horizontal tap strip, contacted through li to metal1
proc draw::tap {kind x1 x2 y {metal {}}} {
    if {$metal eq {}} {
        set metal [list [expr {$x1 + 0.06}] [expr {$x2 - 0.06}]]
    }
    rect [dict get {n mvnsd p mvpsd} $kind] $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect locali [expr {$x1 + 0.06}] [expr {$y - 0.085}] [expr {$x2 - 0.06}] [expr {$y + 0.085}]
    rect metal1 [lindex $metal 0] [expr {$y - 0.16}] [lindex $metal 1] [expr {$y + 0.16}]
    rect [dict get {n mvnsc p mvpsc} $kind] [expr {$x1 + 0.14}] [expr {$y - 0.085}] \
        [expr {$x2 - 0.14}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# n-well with the HV enclosure of the diffusions, over the generator's own wells too
proc draw::wellbox {diffs nwells {top {}}} {
    lassign [hull $diffs] x1 y1 x2 y2
    set boxes [list [list [expr {$x1 - 0.33}] [expr {$y1 - 0.33}] [expr {$x2 + 0.33}] [expr {$y2 + 0.33}]]]
    set box [hull [concat $boxes [lsearch -all -inline -not -exact $nwells {}]]]
    if {$top ne {}} {
        lset box 3 $top
    }
    return $box
}

proc draw::well {diffs nwells {top {}}} {
    set box [wellbox $diffs $nwells $top]
    rect nwell {*}$box
    return $box
}

# n-tap strip across a row of the given half width; returns its diffusion
proc draw::strap {half y metal} {
    tap n [expr {-$half}] $half $y $metal
    return [list [expr {-$half}] [expr {$y - 0.17}] $half [expr {$y + 0.17}]]
}

# p+ substrate ring on the given centre line, contacted up to metal1, with
# vias into a metal2 rail along the bottom side unless rail is 0
proc draw::guard {x1 y1 x2 y2 {rail 1}} {
    set metal [list [expr {$x1 - 0.16}] [expr {$x2 + 0.16}]]
    tap p [expr {$x1 - 0.17}] [expr {$x2 + 0.17}] $y1 $metal
    tap p [expr {$x1 - 0.17}] [expr {$x2 + 0.17}] $y2 $metal
    foreach x [list $x1 $x2] {
        rect mvpsd [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
        rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
        rect metal1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
        rect mvpsc [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
        rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    }
    if {!$rail} {
        return
    }
    set count [expr {max(1, int($x2 - $x1 - 0.5))}]
    for {set k 0} {$k <= $count} {incr k} {
        via [expr {$x1 + 0.25 + ($x2 - $x1 - 0.5) * $k / $count}] $y1
    }
}

# generated devices

proc draw::rectangles {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set scale 0.01
    if {[regexp -line {^magscale (\d+) (\d+)} $text -> numerator denominator]} {
        set scale [expr {0.01 * $numerator / $denominator}]
    }
    set layer ""
    set rects {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    return $rects
}

proc draw::centres {boxes axis} {
    set values {}
    foreach one $boxes {
        lassign $one x1 y1 x2 y2
        lappend values [format %.3f [expr {$axis eq "x" ? ($x1 + $x2) / 2.0 : ($y1 + $y2) / 2.0}]]
    }
    return [lsort -real -unique $values]
}

# terminals of a generated row, read back from its saved rectangles
proc draw::shape {path} {
    set rects [rectangles $path]
    set diffusion {}
    set gates {}
    set contacts {}
    set poly {}
    dict for {layer boxes} $rects {
        if {[regexp {^mv[pn]mos$} $layer]} {
            lappend gates {*}$boxes
        }
        if {[regexp {^mv[pn](diff|mos)$} $layer]} {
            lappend diffusion {*}$boxes
        }
        if {[regexp {^mv[pn]diffc$} $layer]} {
            lappend contacts {*}$boxes
        }
        if {[regexp {^(poly|mv[pn]mos)$} $layer]} {
            lappend poly {*}$boxes
        }
    }
    set shape [dict create diff [hull $diffusion] poly [hull $poly] \
        strips [centres $contacts x] gates [centres $gates x] nwell {}]
    if {[dict exists $rects nwell]} {
        dict set shape nwell [hull [dict get $rects nwell]]
    }

    # metal1 over the first gate contact gives the pad width
    set pad [lindex [centres [dict get $rects polycont] y] 0]
    set gate [lindex [dict get $shape gates] 0]
    set landing {}
    foreach one [concat [dict get $rects metal1] [dict get $rects viali]] {
        lassign $one x1 y1 x2 y2
        if {$y1 <= $pad && $pad <= $y2 && $x1 <= $gate && $gate <= $x2} {
            lappend landing $one
        }
    }
    lassign [hull $landing] x1 y1 x2 y2
    dict set shape pad $pad
    dict set shape padhw [expr {($x2 - $x1) / 2.0}]
    return $shape
}

# a row of nf fingers of nfet or pfet from the kit's generator, gate contacts
# on the top or bottom side only; one generated cell serves every row of the
# same size
proc draw::device {name kind size nf side} {
    variable shapes
    variable magdir
    foreach key {w l} {
        if {![dict exists $size $key] || ![string is double -strict [dict get $size $key]]} {
            error "device $name: no number for $key in '$size'"
        }
    }
    if {$kind ni {nfet pfet}} {
        error "device $name: unknown kind '$kind' (known: nfet, pfet)"
    }
    if {$side ni {top bottom}} {
        error "device $name: gate contacts go on the top or bottom side, not '$side'"
    }
    if {![string is integer -strict $nf] || $nf < 1} {
        error "device $name: '$nf' is no finger count"
    }
    set top [expr {$side eq "top"}]
    set key [list $kind [dict get $size w] [dict get $size l] $nf $top]
    if {![dict exists $shapes $key]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_g5v0d10v5 \
            w [dict get $size w] l [dict get $size l] nf $nf m 1 guard 0 \
            topc $top botc [expr {!$top}] viasrc 100 viadrn 100 viagate 100]
        set here [pwd]
        cd $magdir
        writeall force $cell
        cd $here
        set shape [shape [file join $magdir $cell.mag]]
        dict set shape cell $cell
        dict set shape kind $kind
        dict set shapes $key $shape
    }
    set shape [dict get $shapes $key]
    dict set shape name $name
    dict set shape side [expr {$top ? 1 : -1}]
    return $shape
}

# terminals of a row with its diffusion centred on (x, y)
proc draw::at {shape x y} {
    lassign [dict get $shape diff] x1 y1 x2 y2
    set dx [expr {[ongrid $x] - ($x1 + $x2) / 2.0}]
    set dy [expr {[ongrid $y] - ($y1 + $y2) / 2.0}]
    set placed $shape
    dict set placed dx $dx
    dict set placed dy $dy
    foreach key {diff poly} {
        dict set placed $key [shift [dict get $shape $key] $dx $dy]
    }
    if {[dict get $shape nwell] ne {}} {
        dict set placed nwell [shift [dict get $shape nwell] $dx $dy]
    }
    foreach key {strips gates} {
        set values {}
        foreach value [dict get $shape $key] {
            lappend values [expr {$value + $dx}]
        }
        dict set placed $key $values
    }
    dict set placed pad [expr {[dict get $shape pad] + $dy}]
    return $placed
}

proc draw::place {shape x y} {
    set placed [at $shape $x $y]
    set instance [getcell [dict get $shape cell] child 0 0 parent \
        [format %.3fum [dict get $placed dx]] [format %.3fum [dict get $placed dy]]]
    magic::select cell $instance
    identify [dict get $shape name]
    magic::select clear
    return $placed
}

proc draw::halfwidth {shape} {
    lassign [dict get $shape diff] x1 y1 x2 y2
    return [expr {($x2 - $x1) / 2.0}]
}

proc draw::halfheight {shape} {
    lassign [dict get $shape diff] x1 y1 x2 y2
    return [expr {($y2 - $y1) / 2.0}]
}

# finger counts of the rows for m units, at most a given number to a row
proc draw::counts {m most} {
    set rows [expr {($m + $most - 1) / $most}]
    set result {}
    for {set k 0} {$k < $rows} {incr k} {
        lappend result [expr {($m * ($k + 1)) / $rows - ($m * $k) / $rows}]
    }
    return $result
}

# fingers of a size that fit in a width
proc draw::most {width size} {
    return [expr {max(1, int(($width - 0.29 + 1e-6) / ([dict get $size l] + 0.29)))}]
}

# extent below and above the diffusion centre, with the gate tracks on the pad
# side and lanes that may run past the far edge of a narrow row
proc draw::reach {shape far lanes} {
    set placed [at $shape 0 0]
    set side [dict get $shape side]
    lassign [dict get $placed diff] x1 y1 x2 y2
    lassign [dict get $placed poly] p1 q1 p2 q2
    set pad [expr {abs([dict get $placed pad])}]
    set outer [expr {max($pad + 0.165, $pad + 0.16 + ($far ? 0.5 : 0))}]
    set inner [expr {max($side > 0 ? -$q1 : $q2, 0.36 + 0.5 * ($lanes - 1) - $y2)}]
    if {$side > 0} {
        return [list [expr {-$inner}] $outer]
    }
    return [list [expr {-$outer}] $inner]
}

# lane heights over the diffusion, counted from the pad side
proc draw::lanes {placed count} {
    set side [dict get $placed side]
    lassign [dict get $placed diff] x1 y1 x2 y2
    set edge [expr {$side > 0 ? $y2 : $y1}]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$edge - $side * (0.2 + 0.5 * $k)}]
    }
    return $result
}

# finger patterns

# fingers of a row: ABBA repeated, cut to the count, so that every drain strip
# of the row lies between two source strips
proc draw::sequence {count first second} {
    set letters {}
    for {set k 0} {$k < $count} {incr k} {
        lappend letters [expr {$k % 4 == 0 || $k % 4 == 3 ? $first : $second}]
    }
    return $letters
}

# strips under a pattern: drain of its first letter, source, drain of the
# second letter, source, and so on
proc draw::pairstrips {count first second common} {
    set nets {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend nets [lindex [list $first $common $second $common] [expr {$k % 4}]]
    }
    return $nets
}

proc draw::alternate {count first second} {
    set nets {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend nets [expr {$k % 2 ? $second : $first}]
    }
    return $nets
}

proc draw::pick {xs nets net} {
    set result {}
    foreach x $xs each $nets {
        if {$each eq $net} {
            lappend result $x
        }
    }
    return $result
}

# capacitors

# a cap_mim_m3_1 of w by l um from the kit's generator, nx by ny of them in
# an array with the plates of each kept apart; returns the cell, its bounding
# box and the boxes of every capacitor, top plate and bottom plate contact
proc draw::mim {name w l {nx 1} {ny 1}} {
    variable shapes
    variable magdir
    foreach {key value} [list w $w l $l] {
        if {![string is double -strict $value] || $value < 2.0} {
            error "capacitor $name: $key = '$value' is below the generator's 2 um"
        }
    }
    set key [list mim $w $l $nx $ny]
    if {![dict exists $shapes $key]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
            w $w l $l nx $nx ny $ny bconnect 0 tconnect 0]
        set here [pwd]
        cd $magdir
        writeall force $cell
        cd $here
        set rects [rectangles [file join $magdir $cell.mag]]
        set caps {}
        set plates {}
        set bottoms {}
        foreach inner [lsort -real -index 1 [lsort -real -index 0 [dict get $rects mimcapcontact]]] {
            lassign $inner x1 y1 x2 y2
            set cap [list [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]]
            lappend caps $cap
            lappend plates [list [expr {$x1 - 0.005}] [expr {$y1 - 0.005}] [expr {$x2 + 0.005}] [expr {$y2 + 0.005}]]
            lassign $cap x1 y1 x2 y2
            set x1 [expr {$x1 - 0.3}]
            set y1 [expr {$y1 - 0.3}]
            set x2 [expr {$x2 + 0.3}]
            set y2 [expr {$y2 + 0.3}]
            set under {}
            foreach one [dict get $rects metal3] {
                lassign $one a b c d
                if {$a < $x2 && $x1 < $c && $b < $y2 && $y1 < $d} {
                    lappend under $one
                }
            }
            lappend bottoms [hull $under]
        }
        set all {}
        dict for {layer boxes} $rects {
            lappend all {*}$boxes
        }
        set shape [dict create cell $cell bbox [hull $all] caps $caps tops $plates \
            bottoms $bottoms strips [dict get $rects via3]]
        dict set shapes $key $shape
    }
    set shape [dict get $shapes $key]
    dict set shape name $name
    return $shape
}

# a box turned by a multiple of 90 degrees clockwise about the origin
proc draw::turn {box angle} {
    lassign $box x1 y1 x2 y2
    switch -- $angle {
        0 {return $box}
        90 {return [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]}
        180 {return [list [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]]}
        270 {return [list [expr {-$y2}] $x1 [expr {-$y1}] $x2]}
    }
    error "turn: $angle is no multiple of 90 degrees"
}

# a capacitor turned by angle with the centre of its bounding box on (x, y);
# returns its boxes where they land
proc draw::putmim {shape angle x y} {
    set box [turn [dict get $shape bbox] $angle]
    lassign $box x1 y1 x2 y2
    set dx [ongrid [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [ongrid [expr {$y - ($y1 + $y2) / 2.0}]]
    set instance [getcell [dict get $shape cell] $angle child 0 0 parent \
        [format %.3fum $dx] [format %.3fum $dy]]
    magic::select cell $instance
    identify [dict get $shape name]
    magic::select clear
    set placed $shape
    dict set placed bbox [shift $box $dx $dy]
    foreach key {caps tops bottoms strips} {
        dict set placed $key [lmap one [dict get $shape $key] {shift [turn $one $angle] $dx $dy}]
    }
    return $placed
}

# side routing: metal2 lanes across the rows, metal1 columns at named x

proc draw::column {name {x {}}} {
    variable columnx
    if {$x ne {}} {
        dict set columnx $name $x
    }
    if {![dict exists $columnx $name]} {
        error "column $name: not set"
    }
    return [dict get $columnx $name]
}

proc draw::attach {column net y {via 1}} {
    variable points
    lappend points [list $column $net $y $via]
}

# a lane with vias on the given strips, out to named columns or plain x positions
proc draw::lane {y xs ends net placed} {
    variable columnx
    lassign [dict get $placed diff] x1 y1 x2 y2
    set reached $xs
    foreach end $ends {
        if {[dict exists $columnx $end]} {
            lappend reached [dict get $columnx $end]
            attach $end $net $y
        } else {
            lappend reached $end
        }
    }
    foreach x $xs {
        if {$y - 0.16 < $y1} {
            rect metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] $y1
        }
        if {$y + 0.16 > $y2} {
            rect metal1 [expr {$x - 0.115}] $y2 [expr {$x + 0.115}] [expr {$y + 0.16}]
        }
        via $x $y
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$reached] - 0.16}] [expr {$y - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$reached] + 0.16}] [expr {$y + 0.16}]
}

# draws the metal1 columns of every attached point; a column holds several
# nets as long as their spans keep apart
proc draw::columns {} {
    variable points
    variable columnx
    variable spans
    set joined {}
    foreach one $points {
        lassign $one column net y via
        dict lappend joined [list $column $net] [list $y $via]
    }
    set points {}
    dict for {key list} $joined {
        lassign $key column net
        set ys [lsort -real [lmap point $list {lindex $point 0}]]
        set low [lindex $ys 0]
        set high [lindex $ys end]
        dict for {other span} $spans {
            lassign $span a b
            if {[lindex $other 0] eq $column && [lindex $other 1] ne $net \
                    && $low < $b + 0.46 && $a < $high + 0.46} {
                error "column $column: $net runs into [lindex $other 1]"
            }
        }
        set x [dict get $columnx $column]
        rect metal1 [expr {$x - 0.16}] [expr {$low - 0.16}] [expr {$x + 0.16}] [expr {$high + 0.16}]
        foreach point $list {
            lassign $point y via
            if {$via} {
                via $x $y
            }
        }

        # a label goes in the longest stretch between vias
        set gap 0
        set middle [expr {($low + $high) / 2.0}]
        foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
            if {$b - $a > $gap} {
                set gap [expr {$b - $a}]
                set middle [expr {($a + $b) / 2.0}]
            }
        }
        dict set spans $key [list $low $high $middle]
    }
}

# where the label of a net on a column goes
proc draw::middle {column net} {
    variable spans
    return [lindex [dict get $spans [list $column $net]] 2]
}

# lowest and highest point of a net on a column
proc draw::spanof {column net} {
    variable spans
    return [lrange [dict get $spans [list $column $net]] 0 1]
}

# gate contacts: neighbouring fingers of one net share a metal1 bar, the near
# net takes a lane on the contacts and the far net a lane one pitch further out
proc draw::gates {placed letters near far} {
    variable columnx
    set side [dict get $placed side]
    set pad [dict get $placed pad]
    set hw [dict get $placed padhw]
    set xs [dict get $placed gates]
    set groups {}
    set start 0
    for {set k 1} {$k <= [llength $letters]} {incr k} {
        if {$k == [llength $letters] || [lindex $letters $k] ne [lindex $letters $start]} {
            lappend groups [list [lindex $letters $start] [lindex $xs $start] [lindex $xs $k-1]]
            set start $k
        }
    }
    set outer [expr {$pad + $side * 0.5}]
    set centres {}
    foreach group $groups {
        lassign $group letter first last
        rect metal1 [expr {$first - $hw}] [expr {$pad - 0.13}] [expr {$last + $hw}] [expr {$pad + 0.13}]
        set x [expr {($first + $last) / 2.0}]
        dict lappend centres $letter $x
        if {$letter eq [lindex $far 0]} {
            rect metal1 [expr {$x - 0.16}] $pad [expr {$x + 0.16}] $outer
        }
    }
    foreach lane [list $near $far] y [list $pad $outer] landing {flat square} {
        lassign $lane letter net column
        set xs [dict get $centres $letter]
        foreach x $xs {
            via $x $y $landing
        }
        lappend xs [dict get $columnx $column]
        attach $column $net $y
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - 0.16}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + 0.16}]
    }
}

# a dummy finger shorted on metal1 over both strips and its gate contact;
# returns the x span of that metal
proc draw::short {placed} {
    set side [dict get $placed side]
    set pad [dict get $placed pad]
    lassign [dict get $placed strips] s0 s1
    lassign [dict get $placed diff] x1 y1 x2 y2
    set edge [expr {$side > 0 ? $y2 : $y1}]
    rect metal1 [expr {$s0 - 0.115}] [expr {$edge - $side * 0.3}] \
        [expr {$s1 + 0.115}] [expr {$pad + $side * 0.13}]
    return [list [expr {$s0 - 0.115}] [expr {$s1 + 0.115}]]
}

# rows of generated devices routed by net: every strip and gate is named by
# its net, each net runs on metal2 lanes along its rows and on a metal3 column
# across them, and supplies end on the metal3 rails

# a device of a row: strips and gates named left to right, nf = gates
proc draw::item {name kind size strips gates side} {
    if {[llength $strips] != [llength $gates] + 1} {
        error "item $name: [llength $strips] strips for [llength $gates] gates"
    }
    set shape [device $name $kind $size [llength $gates] $side]
    return [dict create name $name shape $shape strips $strips gates $gates side $side]
}

# strips and gates of m fingers of one device, drain first
proc draw::fingers {drain gate source m} {
    return [list [alternate $m $drain $source] [lrepeat $m $gate]]
}

# two devices of m fingers each that share their source, mirrored about it:
# the left one's drain and gate, then the right one's
proc draw::twin {left right source m} {
    lassign $left drain gate
    lassign $right other gate2
    if {$m % 2} {
        set strips [alternate $m $drain $source]
    } else {
        set strips [alternate $m $source $drain]
    }
    lappend strips {*}[lrange [alternate $m $source $other] 1 end]
    return [list $strips [concat [lrepeat $m $gate] [lrepeat $m $gate2]]]
}

# devices of one size joined where they share a strip net, each device
# {drain gate source m}: the fingers are the edges of a graph on the strip
# nets, and each chain is a trail through it, {strips gates}, as few as the
# nets of odd degree allow
proc draw::chains {devices} {
    set edges {}
    foreach device $devices {
        lassign $device drain gate source m
        for {set k 0} {$k < $m} {incr k} {
            lappend edges [list $drain $source $gate]
        }
    }

    # nets in groups that share fingers, in the order they first appear
    set group {}
    set order {}
    foreach edge $edges {
        lassign $edge a b
        foreach net [list $a $b] {
            if {![dict exists $group $net]} {
                dict set group $net $net
                lappend order $net
            }
        }
        set ga [dict get $group $a]
        set gb [dict get $group $b]
        if {$ga ne $gb} {
            dict for {net g} $group {
                if {$g eq $gb} {
                    dict set group $net $ga
                }
            }
        }
    }

    set chains {}
    foreach root [lsort -unique [lmap net $order {dict get $group $net}]] {
        # one trail over the group: odd nets beyond the first two are paired
        # by dummy edges, where the trail is cut afterwards
        set local {}
        set degree {}
        foreach edge $edges {
            if {[dict get $group [lindex $edge 0]] eq $root} {
                lappend local $edge
                dict incr degree [lindex $edge 0]
                dict incr degree [lindex $edge 1]
            }
        }
        set odd {}
        foreach net $order {
            if {[dict exists $degree $net] && [dict get $degree $net] % 2} {
                lappend odd $net
            }
        }
        foreach {a b} [lrange $odd 2 end] {
            lappend local [list $a $b {}]
        }
        set start [expr {[llength $odd] ? [lindex $odd 0] : [lindex $local 0 0]}]

        set used [lrepeat [llength $local] 0]
        set stack [list [list $start -1]]
        set trail {}
        while {[llength $stack]} {
            lassign [lindex $stack end] here via
            set next -1
            foreach edge $local flag $used index [lsearch -all $used *] {
                if {!$flag && $here in [lrange $edge 0 1]} {
                    set next $index
                    break
                }
            }
            if {$next >= 0} {
                lset used $next 1
                lassign [lindex $local $next] a b
                lappend stack [list [expr {$a eq $here ? $b : $a}] $next]
            } else {
                set stack [lrange $stack 0 end-1]
                set trail [linsert $trail 0 [list $here $via]]
            }
        }

        # the trail as strips and gates, cut at the dummy edges
        set strips [list [lindex $trail 0 0]]
        set gates {}
        foreach step [lrange $trail 1 end] {
            lassign $step net via
            set gate [lindex $local $via 2]
            if {$gate eq {}} {
                lappend chains [list $strips $gates]
                set strips [list $net]
                set gates {}
                continue
            }
            lappend strips $net
            lappend gates $gate
        }
        lappend chains [list $strips $gates]
    }
    return $chains
}

proc draw::option {options key default} {
    if {[dict exists $options $key]} {
        return [dict get $options $key]
    }
    return $default
}

# items of a row side by side with gap between their diffusions, centred on
# x = 0; an item that has its own x keeps it
proc draw::pack {items {gap 0.32}} {
    set width [expr {-$gap}]
    foreach item $items {
        set width [expr {$width + 2 * [halfwidth [dict get $item shape]] + $gap}]
    }
    set x [expr {-$width / 2.0}]
    set result {}
    foreach item $items {
        set half [halfwidth [dict get $item shape]]
        if {![dict exists $item x]} {
            dict set item x [ongrid [expr {$x + $half}]]
        }
        set x [expr {$x + 2 * $half + $gap}]
        lappend result $item
    }
    return $result
}

# width of a row of items
proc draw::span {items {gap 0.32}} {
    set width [expr {-$gap}]
    foreach item $items {
        set width [expr {$width + 2 * [halfwidth [dict get $item shape]] + $gap}]
    }
    return $width
}

# terminals of the rows: strips {net x item}, gate groups {net first last
# item} of neighbouring fingers on one net, and a tap's {net x1 x2}
proc draw::terminals {row} {
    set strips {}
    set groups {}
    if {[dict exists $row tap]} {
        return [list {} {} [list [dict get $row net] [dict get $row x1] [dict get $row x2]]]
    }
    set index 0
    foreach item [dict get $row items] {
        set placed [at [dict get $item shape] [dict get $item x] 0]
        foreach x [dict get $placed strips] net [dict get $item strips] {
            lappend strips [list $net $x $index]
        }
        set xs [dict get $placed gates]
        set nets [dict get $item gates]
        set start 0
        for {set k 1} {$k <= [llength $nets]} {incr k} {
            if {$k == [llength $nets] || [lindex $nets $k] ne [lindex $nets $start]} {
                lappend groups [list [lindex $nets $start] [lindex $xs $start] [lindex $xs $k-1] $index]
                set start $k
            }
        }
        incr index
    }
    return [list $strips $groups {}]
}

# lanes of one kind on slots: each lane is {net xs column}, and those named
# in order take the first slots in that order, where - leaves a slot empty;
# returns {net slot ...}
proc draw::slots {lanes order} {
    set taken {}
    set result {}
    set intervals {}
    foreach lane $lanes {
        lassign $lane net xs column
        set all [concat $xs $column]
        dict set intervals $net [list [expr {[tcl::mathfunc::min {*}$all] - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$all] + 0.2}]]
    }
    set named [lmap net $order {if {$net eq "-" || [dict exists $intervals $net]} {set net} continue}]
    set rest [lsort -command [list apply {{intervals a b} {
        set d [expr {[lindex [dict get $intervals $a] 0] - [lindex [dict get $intervals $b] 0]}]
        expr {$d < 0 ? -1 : ($d > 0 ? 1 : [string compare $a $b])}
    }} $intervals] [lmap lane $lanes {
        set net [lindex $lane 0]
        if {$net in $named} continue
        set net
    }]]
    set slot 0
    foreach net $named {
        if {$net ne "-"} {
            dict set result $net $slot
            dict lappend taken $slot [dict get $intervals $net]
        }
        incr slot
    }
    foreach net $rest {
        lassign [dict get $intervals $net] a b
        for {set slot 0} {1} {incr slot} {
            set free 1
            if {[dict exists $taken $slot]} {
                foreach other [dict get $taken $slot] {
                    lassign $other c d
                    if {$a < $d + 0.14 && $c < $b + 0.14} {
                        set free 0
                    }
                }
            }
            if {$free} {
                break
            }
        }
        dict set result $net $slot
        dict lappend taken $slot [list $a $b]
    }
    return $result
}

# draws groups of rows from y0 upwards and routes them; a group is a dict of
# kind (nfet or pfet), well (the n-well's net, pfet only), tap (bottom, top
# or none) and rows, a row is a dict of side (top or bottom), items and the
# optional order and gateorder of its lanes; options are tracks (x of the
# metal3 columns), fixed (net and x of columns placed by hand), mirror
# (pairs of nets whose columns go at -x and x, the first on the left), split
# (nets with a column at both -x and x, joined on every lane), rails
# (net and x of the supply rails), exits (net and bottom, top or both for
# columns that leave the block) and gap (between rows); returns
# a dict of top, columns {net {x y1 y2}}, wells and rows
proc draw::block {groups y0 options} {
    set tracks [option $options tracks {}]
    set fixed [option $options fixed {}]
    set rails [option $options rails {}]
    set exits [option $options exits {}]
    set mirror [option $options mirror {}]
    set split [option $options split {}]
    set gap [option $options gap 0.3]

    # rows, with the taps as rows of their own
    set rows {}
    set index 0
    foreach group $groups {
        set kind [dict get $group kind]
        set tapkind [expr {$kind eq "pfet" ? "n" : "p"}]
        set tapnet [expr {$kind eq "pfet" ? [dict get $group well] : "vss"}]
        set packed {}
        set x1 {}
        set x2 {}
        foreach row [dict get $group rows] {
            dict set row items [pack [dict get $row items]]
            dict set row kind $kind
            dict set row group $index
            foreach item [dict get $row items] {
                set placed [at [dict get $item shape] [dict get $item x] 0]
                lassign [dict get $placed diff] a b c d
                lappend x1 $a
                lappend x2 $c
            }
            lappend packed $row
        }
        set width [option $group tapwidth {}]
        if {$width ne {}} {
            set tap [dict create tap $tapkind net $tapnet x1 [expr {-$width / 2.0}] \
                x2 [expr {$width / 2.0}] kind $kind group $index]
        } else {
            set tap [dict create tap $tapkind net $tapnet x1 [tcl::mathfunc::min {*}$x1] \
                x2 [tcl::mathfunc::max {*}$x2] kind $kind group $index]
        }
        set where [option $group tap bottom]
        if {$where ni {bottom top none}} {
            error "block: a tap goes at the bottom or top of a group, or none"
        }

        # latch-up: no diffusion more than 15 um from a tap of its own kind,
        # counted here on a generous height of each row
        if {$where ne "none"} {
            if {$where eq "top"} {
                set packed [lreverse $packed]
            }
            set tapped [list $tap]
            set since 0
            foreach row $packed {
                set tall 0
                foreach item [dict get $row items] {
                    set tall [expr {max($tall, 2 * [halfheight [dict get $item shape]])}]
                }
                set since [expr {$since + $tall + 2.0}]
                if {$since > 11.0} {
                    lappend tapped $tap
                    set since [expr {$tall + 2.0}]
                }
                lappend tapped $row
            }
            set packed $tapped
            if {$where eq "top"} {
                set packed [lreverse $packed]
            }
        }
        lappend rows {*}$packed
        incr index
    }

    # nets: rows they occur in and what they touch there
    set nets {}
    set terminals {}
    foreach row $rows number [lsearch -all $rows *] {
        lassign [terminals $row] strips gategroups tap
        lappend terminals [list $strips $gategroups $tap]
        foreach strip $strips {
            dict set nets [lindex $strip 0] rows $number 1
            dict lappend nets [lindex $strip 0] xs [lindex $strip 1]
            dict set nets [lindex $strip 0] strip $number 1
        }
        foreach gategroup $gategroups {
            lassign $gategroup net a b
            dict set nets $net rows $number 1
            dict lappend nets $net xs [expr {($a + $b) / 2.0}]
            dict set nets $net gate $number 1
        }
        if {$tap ne {}} {
            lassign $tap net a b
            dict set nets $net rows $number 1
            dict lappend nets $net xs [expr {($a + $b) / 2.0}]
            dict set nets $net tapped $number 1
        }
    }

    # columns: nets across rows, nets with strips and gates in one row, and
    # nets that leave the block
    set count [llength $rows]
    set needs {}
    dict for {net info} $nets {
        if {[dict exists $rails $net]} {
            continue
        }
        set in [dict keys [dict get $info rows]]
        set both 0
        foreach number $in {
            set kinds 0
            foreach key {strip gate tapped} {
                if {[dict exists $info $key $number]} {
                    incr kinds
                }
            }
            if {$kinds > 1} {
                set both 1
            }
        }
        if {[llength $in] > 1 || $both || [dict exists $exits $net] || [dict exists $fixed $net]} {
            set low [tcl::mathfunc::min {*}$in]
            set high [tcl::mathfunc::max {*}$in]
            switch -- [option $exits $net none] {
                bottom {set low -1}
                top {set high $count}
                both {set low -1; set high $count}
            }
            set xs [dict get $info xs]
            dict set needs $net [list $low $high [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]]
        }
    }
    foreach net [dict keys $exits] {
        if {![dict exists $needs $net] && ![dict exists $rails $net]} {
            error "block: $net leaves the block but no row holds it"
        }
    }
    set columns {}
    set taken {}
    foreach net [dict keys $fixed] {
        if {![dict exists $needs $net]} {
            error "block: column of $net placed by hand, but no row holds it"
        }
        lassign [dict get $needs $net] low high
        set x [dict get $fixed $net]
        foreach one $taken {
            lassign $one u p q other
            if {abs($u - $x) < 0.64 - 1e-6 && $low <= $q && $p <= $high} {
                error "block: the columns of $net and $other placed by hand run into each other"
            }
        }
        dict set columns $net $x
        lappend taken [list $x $low $high $net]
    }
    set order [lsort -command [list apply {{needs a b} {
        lassign [dict get $needs $a] p q
        lassign [dict get $needs $b] r s
        set d [expr {($s - $r) - ($q - $p)}]
        expr {$d != 0 ? $d : [string compare $a $b]}
    }} $needs] [dict keys $needs]]
    set partner {}
    foreach {left right} $mirror {
        if {[dict exists $needs $left] && [dict exists $needs $right]} {
            dict set partner $left [list $right 1]
            dict set partner $right [list $left -1]
        }
    }
    foreach net $split {
        if {[dict exists $needs $net]} {
            dict set partner $net [list $net 1]
        }
    }
    foreach net $order {
        if {[dict exists $columns $net]} {
            continue
        }
        lassign [dict get $needs $net] low high centre

        # a mirrored pair takes tracks at x and -x, the left one at x <= 0
        set other {}
        if {[dict exists $partner $net]} {
            lassign [dict get $partner $net] other sign
            lassign [dict get $needs $other] low2 high2 centre2
            set centre [expr {$sign > 0 ? min(0.0, ($centre - $centre2) / 2.0) : max(0.0, ($centre - $centre2) / 2.0)}]
        }
        set best {}
        foreach x [lsort -real -command [list apply {{centre a b} {
            set d [expr {abs($a - $centre) - abs($b - $centre)}]
            expr {$d < 0 ? -1 : ($d > 0 ? 1 : ($a < $b ? -1 : 1))}
        }} $centre] $tracks] {
            set wanted [list [list $x $low $high]]
            if {$other ne {}} {
                if {$sign * $x > -0.64 + 1e-6 || [lsearch -real $tracks [expr {-$x}]] < 0} {
                    continue
                }
                lappend wanted [list [expr {-$x}] $low2 $high2]
            }
            set free 1
            foreach want $wanted {
                lassign $want v a b
                foreach one $taken {
                    lassign $one u p q
                    if {abs($u - $v) < 0.64 - 1e-6 && $a <= $q && $p <= $b} {
                        set free 0
                    }
                }
            }
            if {$free} {
                set best $x
                break
            }
        }
        if {$best eq {}} {
            error "block: no free metal3 track for $net"
        }
        dict set columns $net $best
        lappend taken [list $best $low $high $net]
        if {$other eq $net} {
            dict set columns $net [list $best [expr {-$best}]]
            lappend taken [list [expr {-$best}] $low $high $net]
        } elseif {$other ne {}} {
            dict set columns $other [expr {-$best}]
            lappend taken [list [expr {-$best}] $low2 $high2 $other]
        }
    }

    # lanes of every row
    set plans {}
    foreach row $rows term $terminals {
        lassign $term strips gategroups tap
        set striplanes {}
        set gatelanes {}
        set taplane {}
        set bynet {}
        foreach strip $strips {
            dict lappend bynet [list [lindex $strip 0] strip] [lindex $strip 1]
        }
        foreach gategroup $gategroups {
            lassign $gategroup net a b
            dict lappend bynet [list $net gate] [ongrid [expr {($a + $b) / 2.0}]]
        }
        dict for {key xs} $bynet {
            lassign $key net kind
            set column {}
            if {[dict exists $columns $net]} {
                set column [dict get $columns $net]
            } elseif {[dict exists $rails $net]} {
                set column [dict get $rails $net]
            }
            if {$column ne {} || [llength $xs] > 1} {
                lappend ${kind}lanes [list $net $xs $column]
            }
        }
        if {$tap ne {}} {
            lassign $tap net a b
            if {[dict exists $columns $net]} {
                set column [dict get $columns $net]
            } elseif {[dict exists $rails $net]} {
                set column [dict get $rails $net]
            } else {
                error "block: the tap on $net reaches no column or rail"
            }
            set x [expr {min(max([lindex $column 0], $a + 0.3), $b - 0.3)}]
            set taplane [list $net [list [ongrid $x]] $column]
        }
        lappend plans [dict create strip $striplanes gate $gatelanes tap $taplane \
            stripslots [slots $striplanes [option $row order {}]] \
            gateslots [slots $gatelanes [option $row gateorder {}]]]
    }

    # vertical extents about the gate contacts: v runs outwards from them
    set cursor $y0
    set previous {}
    set placedrows {}
    foreach row $rows plan $plans {
        if {[dict exists $row tap]} {
            set lo -0.17
            set hi 0.17
        } else {
            set side [expr {[dict get $row side] eq "top" ? 1 : -1}]
            set vmin 0
            set vmax 0.13
            set edge {}
            foreach item [dict get $row items] {
                set placed [at [dict get $item shape] 0 0]
                set pad [dict get $placed pad]
                foreach key {diff poly} {
                    lassign [dict get $placed $key] a b c d
                    foreach y [list $b $d] {
                        set v [expr {$side * ($y - $pad)}]
                        set vmin [expr {min($vmin, $v)}]
                        set vmax [expr {max($vmax, $v)}]
                    }
                }
                lassign [dict get $placed diff] a b c d
                set near [expr {$side > 0 ? $d - $pad : $pad - $b}]
                set edge [expr {$edge eq {} ? $near : max($edge, $near)}]
            }
            dict set row edge $edge
            foreach {net slot} [dict get $plan stripslots] {
                set vmin [expr {min($vmin, $edge - 0.2 - 0.5 * $slot - 0.16)}]
            }
            foreach {net slot} [dict get $plan gateslots] {
                set vmax [expr {max($vmax, 0.5 * $slot + 0.16)}]
            }
            if {$side > 0} {
                set lo $vmin
                set hi $vmax
            } else {
                set lo [expr {-$vmax}]
                set hi [expr {-$vmin}]
            }
        }

        # spacing to the row below, wider between groups for the wells
        set space 0
        if {$previous ne {}} {
            set space $gap
            if {[dict exists $row tap] || [dict exists $previous tap]} {
                set space 0.4
            }
            if {[dict get $row group] != [dict get $previous group]} {
                set kinds [list [dict get $previous kind] [dict get $row kind]]
                if {$kinds eq {nfet nfet}} {
                    set space 0.45
                } elseif {$kinds eq {pfet pfet}} {
                    set space 2.7
                } else {
                    set space 1.0
                }
            }
        }
        set centre [ongrid [expr {$cursor + $space - $lo}]]
        dict set row y $centre
        set cursor [expr {$centre + $hi}]
        lappend placedrows $row
        set previous $row
    }

    # devices and lanes
    set lanes {}
    set diffs {}
    set nwells {}
    foreach row $placedrows plan $plans term $terminals {
        set group [dict get $row group]
        set y [dict get $row y]
        if {[dict exists $row tap]} {
            tap [dict get $row tap] [dict get $row x1] [dict get $row x2] $y
            dict lappend diffs $group [list [dict get $row x1] [expr {$y - 0.17}] [dict get $row x2] [expr {$y + 0.17}]]
            lassign [dict get $plan tap] net xs column
            via [lindex $xs 0] $y
            set all [concat $xs $column]
            rect metal2 [expr {[tcl::mathfunc::min {*}$all] - 0.2}] [expr {$y - 0.16}] \
                [expr {[tcl::mathfunc::max {*}$all] + 0.2}] [expr {$y + 0.16}]
            foreach x $column {
                via2 $x $y
            }
            dict lappend lanes $net $y
            continue
        }
        set side [expr {[dict get $row side] eq "top" ? 1 : -1}]
        set placed {}
        foreach item [dict get $row items] {
            set shape [dict get $item shape]
            set pad [dict get [at $shape 0 0] pad]
            set one [place $shape [dict get $item x] [expr {$y - $pad}]]
            lappend placed $one
            dict lappend diffs $group [dict get $one diff]
            dict lappend nwells $group [dict get $one nwell]
        }
        lassign $term strips gategroups

        # gate bars, then the gate lanes
        foreach gategroup $gategroups {
            lassign $gategroup net a b index
            set hw [dict get [lindex $placed $index] padhw]
            rect metal1 [expr {$a - $hw}] [expr {$y - 0.13}] [expr {$b + $hw}] [expr {$y + 0.13}]
        }
        foreach lane [dict get $plan gate] {
            lassign $lane net xs column
            set slot [dict get $plan gateslots $net]
            set v [expr {$y + $side * 0.5 * $slot}]
            foreach x $xs {
                if {$slot == 0} {
                    via $x $y flat
                } else {
                    rect metal1 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $v
                    via $x $v
                }
            }
            set all [concat $xs $column]
            foreach x $column {
                via2 $x $v
            }
            rect metal2 [expr {[tcl::mathfunc::min {*}$all] - 0.2}] [expr {$v - 0.16}] \
                [expr {[tcl::mathfunc::max {*}$all] + 0.2}] [expr {$v + 0.16}]
            dict lappend lanes $net $v
        }

        # strip lanes, with metal1 down or up to lanes past the diffusion
        set edge [expr {$y + $side * [dict get $row edge]}]
        foreach lane [dict get $plan strip] {
            lassign $lane net xs column
            set slot [dict get $plan stripslots $net]
            set v [expr {$edge - $side * (0.2 + 0.5 * $slot)}]
            foreach strip $strips {
                lassign $strip name x index
                if {$name ne $net} {
                    continue
                }
                lassign [dict get [lindex $placed $index] diff] a b c d
                if {$v - 0.16 < $b} {
                    rect metal1 [expr {$x - 0.115}] [expr {$v - 0.16}] [expr {$x + 0.115}] $b
                }
                if {$v + 0.16 > $d} {
                    rect metal1 [expr {$x - 0.115}] $d [expr {$x + 0.115}] [expr {$v + 0.16}]
                }
                via $x $v
            }
            set all [concat $xs $column]
            foreach x $column {
                via2 $x $v
            }
            rect metal2 [expr {[tcl::mathfunc::min {*}$all] - 0.2}] [expr {$v - 0.16}] \
                [expr {[tcl::mathfunc::max {*}$all] + 0.2}] [expr {$v + 0.16}]
            dict lappend lanes $net $v
        }
    }

    # columns, wells
    set bottom $y0
    set top $cursor
    set drawn {}
    dict for {net xs} $columns {
        set ys [dict get $lanes $net]
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.17}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
        switch -- [option $exits $net none] {
            bottom {set low $bottom}
            top {set high $top}
            both {set low $bottom; set high $top}
        }
        foreach x $xs {
            rect metal3 [expr {$x - 0.17}] $low [expr {$x + 0.17}] $high
        }
        dict set drawn $net [list [lindex $xs 0] $low $high]
    }
    set wells {}
    foreach group $groups number [lsearch -all $groups *] {
        if {[dict get $group kind] eq "pfet"} {
            lappend wells [well [dict get $diffs $number] [dict get $nwells $number]]
        }
    }
    return [dict create top $top bottom $bottom columns $drawn wells $wells rows $placedrows lanes $lanes]
}
