# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl

namespace eval preamp {
    variable library 1
}
source [file join [file dirname [file normalize [info script]]] preamp.tcl]

namespace eval comparator {
    namespace path ::draw

    # least half width of the column, and the width of a supply rail
    variable least 7.0
    variable rail 0.7

    # pairs of nets whose columns mirror each other, left first; the latch
    # side keeps the n nets on the left, where lat_p meets pl_n
    variable mirror {pl_n pl_p dn dp outn outp q qb}

    # nets that switch with the clock and pass the latch's pairs, drawn as
    # two mirrored columns so that both sides see them alike
    variable split {clkb ptail}
}

# rows of a device of m fingers, as many to a row as fit in width
proc comparator::single {name kind size nets width {side top}} {
    lassign $nets drain gate source
    set rows {}
    set k 0
    foreach count [counts [dict get $size m] [most $width $size]] {
        lassign [fingers $drain $gate $source $count] strips gates
        lappend rows [list [item ${name}_[incr k] $kind $size $strips $gates $side]]
    }
    return $rows
}

# rows of two devices mirrored about their shared source
proc comparator::pair {name kind size left right source width {side top}} {
    set rows {}
    set k 0
    foreach count [counts [dict get $size m] [expr {max(1, [most $width $size] / 2)}]] {
        lassign [twin $left $right $source $count] strips gates
        lappend rows [list [item ${name}_[incr k] $kind $size $strips $gates $side]]
    }
    return $rows
}

# devices of one size, joined where they share a strip, in rows of width
proc comparator::chained {name kind size devices width {side top}} {
    set items {}
    set k 0
    foreach chain [chains [lmap device $devices {concat $device [dict get $size m]}]] {
        lassign $chain strips gates
        set most [most $width $size]
        for {set start 0} {$start < [llength $gates]} {incr start $most} {
            set end [expr {min($start + $most, [llength $gates]) - 1}]
            lappend items [item ${name}_[incr k] $kind $size \
                [lrange $strips $start [expr {$end + 1}]] [lrange $gates $start $end] $side]
        }
    }
    return [fill $items $width]
}

# items in rows of at most width, in order
proc comparator::fill {items width} {
    set rows {}
    set row {}
    foreach item $items {
        if {[llength $row] && [span [concat $row [list $item]]] > $width} {
            lappend rows $row
            set row {}
        }
        lappend row $item
    }
    if {[llength $row]} {
        lappend rows $row
    }
    return $rows
}

proc comparator::rows {list} {
    return [lmap items $list {dict create side [dict get [lindex $items 0] side] items $items}]
}

# the pre-latch pair as a common centroid in its own well: rows in pairs,
# ABBA over BAAB cut to length, a dummy tied to the well at each end of each
# row, the drains' lanes and the gates' lanes swapped between the rows; the
# lanes keep a slot apart, because every fF on pl slows the pre-latch
proc comparator::centroid {size width} {
    set m [dict get $size m]
    set dummy [dict replace $size m 1]
    set one [device plp_probe pfet $size 1 top]
    set most [expr {max(1, int(($width - 2 * (2 * [halfwidth $one] + 0.32) - 0.29 + 1e-6) \
        / ([dict get $size l] + 0.29)))}]
    set rows {}
    set k 0
    foreach count [counts $m $most] {
        foreach letters [list [sequence $count A B] [sequence $count B A]] \
                side {bottom top} order {{pl_p - plcs - pl_n} {pl_n - plcs - pl_p}} \
                gateorder {{lat_n lat_p} {lat_p lat_n}} {
            incr k
            set first [lindex $letters 0]
            set second [expr {$first eq "A" ? "B" : "A"}]
            set drains {A pl_n B pl_p}
            set strips [pairstrips $count [dict get $drains $first] [dict get $drains $second] plcs]
            set gates [lmap letter $letters {dict get {A lat_p B lat_n} $letter}]
            set items [list [item pldummy_${k}l pfet $dummy {plcs plcs} plcs $side] \
                [item pl_$k pfet $size $strips $gates $side] \
                [item pldummy_${k}r pfet $dummy {plcs plcs} plcs $side]]
            lappend rows [dict create side $side items $items order $order gateorder $gateorder]
        }
    }
    return $rows
}

# one half of the nor set-reset latch and the inverters: with one finger a
# device, the latch is one row mirrored about its middle strip, where outn
# and outp meet, and otherwise its devices are chained as they come
proc comparator::latch {kind size mirrored devices supply eqb width} {
    set rows {}
    if {[dict get $size m] == 1} {
        lassign $mirrored strips gates
        set item [item sr$kind $kind $size $strips $gates top]
        dict set item x [expr {-([dict get $size l] + 0.29) / 2.0}]
        lappend rows [list $item]
    } else {
        lappend rows {*}[chained sr$kind $kind $size $devices $width]
    }
    set inverters [list [list out qb $supply] [list clkb clk $supply]]
    if {$eqb} {
        lappend inverters [list eqb eq $supply]
    }
    lappend rows {*}[chained inv$kind $kind $size $inverters $width]
    return $rows
}

# the latch side from the pre-latch up, as groups of rows for draw::block
proc comparator::latchside {sizes width} {
    set prelatch [dict get $sizes prelatch]
    set latch [dict get $sizes latch]
    set n [dict get $sizes logic n]
    set p [dict get $sizes logic p]
    set eqb [expr {[dict exists $sizes preamp dummy2]}]

    # pre-latch tail, then its pair
    set groups {}
    lappend groups [dict create kind pfet well vdd tap bottom \
        rows [rows [single pltail pfet [dict get $prelatch tail] {plcs vbp vdd} $width]]]
    lappend groups [dict create kind pfet well plcs tap top \
        rows [centroid [dict get $prelatch in] $width]]

    # pre-latch loads, auto-zero and eq switches, latch input pair and tail
    set rows [pair plload nfet [dict get $prelatch load] {pl_n pl_n} {pl_p pl_p} vss $width]
    set az [dict get $sizes autozero]
    set switches {}
    lappend switches {*}[lindex [single azp nfet $az {lat_p az pl_n} $width] 0]
    if {[dict exists $prelatch eq]} {
        lappend switches {*}[lindex [single pleq nfet [dict get $prelatch eq] {pl_n eq pl_p} $width] 0]
    }
    lappend switches {*}[lindex [single azn nfet $az {pl_p az lat_n} $width] 0]
    if {[dict get $az m] > [most $width $az] || [span $switches] > $width} {
        set switches {}
        lappend rows {*}[single azp nfet $az {lat_p az pl_n} $width]
        if {[dict exists $prelatch eq]} {
            lappend rows {*}[single pleq nfet [dict get $prelatch eq] {pl_n eq pl_p} $width]
        }
        lappend rows {*}[single azn nfet $az {pl_p az lat_n} $width]
    } else {
        lappend rows $switches
    }
    lappend rows {*}[pair input nfet [dict get $latch input] {dn pl_n} {dp pl_p} tail $width]
    lappend rows {*}[single tail nfet [dict get $latch tail] {tail clk vss} $width]
    lappend groups [dict create kind nfet tap top rows [rows $rows]]

    # latch pfets and the logic's pfets in the vdd well
    set rows {}
    lappend rows {*}[pair precharge pfet [dict get $latch precharge] {dn clk} {dp clk} vdd $width]
    lappend rows {*}[single outtail pfet [dict get $latch outtail] {ptail clkb vdd} $width]
    lappend rows {*}[pair outputp pfet [dict get $latch outputp] {outn outp} {outp outn} ptail $width]
    lappend rows {*}[latch pfet $p {
        {q q_r q_s vdd qb_s qb} {qb az outn outp q}
    } {
        {q_s outn vdd} {q_r az q_s} {q qb q_r} {qb_s outp vdd} {qb q qb_s}
    } vdd $eqb $width]
    lappend groups [dict create kind pfet well vdd tap bottom rows [rows $rows]]

    # latch nfets and the logic's nfets
    set rows {}
    lappend rows {*}[pair reset nfet [dict get $latch reset] {outn dn} {outp dp} vss $width]
    lappend rows {*}[pair outputn nfet [dict get $latch outputn] {outn outp} {outp outn} vss $width]
    lappend rows {*}[latch nfet $n {
        {q vss q vss qb vss} {az qb outn outp q}
    } {
        {q outn vss} {q qb vss} {q az vss} {qb outp vss} {qb q vss}
    } vss $eqb $width]
    lappend groups [dict create kind nfet tap top rows [rows $rows]]
    return $groups
}

proc comparator::main {root design build} {
    variable least
    variable rail
    variable mirror
    variable split

    lappend ::auto_path [file join $root pengm]
    package require pengm
    set sizes [pengm::design::sizes $design comparator]
    set devices [dict get $sizes preamp]
    preamp::check $design $devices
    set magdir [file join $build mag]
    file mkdir $magdir
    puts "comparator: drawing from $design"

    # the preamplifier cell, placed at the bottom of the column
    begin preamp $magdir
    set drawn [preamp::cell $devices]
    finish preamp
    begin comparator $magdir
    set width [dict get $drawn width]
    set left [ongrid [expr {-$width / 2.0}]]
    set top [dict get $drawn height]
    getcell preamp child 0 0 parent [format %.3fum $left] 0
    set reach {}
    dict for {net point} [dict get $drawn nets] {
        lassign $point layer x y
        dict set reach $net [list $layer [expr {$x + $left}] $y]
    }

    # coupling capacitors one over the other with their bottom plate
    # contacts facing down, plate capacitors above them
    set coupling [dict get $sizes coupling]
    set shape [mim cp [dict get $coupling w] [dict get $coupling l]]
    lassign [turn [dict get $shape bbox] 90] x1 y1 x2 y2
    set capheight [expr {$y2 - $y1}]
    lassign [turn [lindex [dict get $shape caps] 0] 90] a b c d
    set capedge [expr {max($c, -$a)}]

    # the rails keep 1.34 um from the capacitors and may pass over the
    # preamplifier's edge, which holds no metal3
    set half [expr {max($least, $capedge + 1.34 + $rail, $width / 2.0)}]

    # metal2 wires beside the capacitors, metal3 tracks of the latch side,
    # the plates on metal4 on the outermost tracks, or clear of the contact
    # strips where those are wider, and where the wires from below enter the
    # latch side
    set channel [dict create pre_p [expr {-$capedge - 0.475}] pre_n [expr {$capedge + 0.475}] \
        eq [expr {-$capedge - 1.075}] eqright [expr {$capedge + 1.075}] \
        vbp [expr {-$capedge - 1.675}] eqb [expr {$capedge + 1.675}]]
    set count [expr {int(($half - 1.24) / 0.64 + 1e-6)}]
    set tracks {}
    for {set k -$count} {$k <= $count} {incr k} {
        lappend tracks [ongrid [expr {0.64 * $k}]]
    }
    set outer [expr {max([lindex $tracks end], [ongrid [expr {$capedge + 0.61}]])}]
    set plates [dict create lat_p [expr {-$outer}] lat_n $outer]
    set entries [dict create lat_p [expr {-$outer}] lat_n $outer \
        vbp [expr {0.64 - $outer}] eq 0.0 eqb [expr {$outer - 0.64}]]

    # pre, eq, eqb and vbp turn from metal3 to metal2 above the preamplifier,
    # vbp lowest, then eqb, eq and pre, and run up beside the capacitors
    set turns {vbp 0.6 eqb 1.2 eq 1.8 pre_p 2.4 pre_n 2.4}
    set wires {}
    dict for {net dy} $turns {
        if {![dict exists $reach $net]} {
            continue
        }
        lassign [dict get $reach $net] layer x y
        set y [expr {$top + $dy}]
        if {$layer eq "metal4"} {
            # vbp leaves the middle, where eq still runs on metal3
            rect metal4 [expr {$x - 0.15}] $top [expr {$x + 0.15}] [expr {$y + 0.165}]
            set x [expr {$x - 1.28}]
            rect metal4 $x [expr {$y - 0.165}] [expr {$x + 1.28 + 0.15}] [expr {$y + 0.165}]
            via23 $x $y
        } elseif {$net in {pre_p pre_n}} {
            # pre turns to its channel on metal3, because it may leave the
            # preamplifier outside the eq and vbp wires
            set to [dict get $channel $net]
            rect metal3 [expr {$x - 0.17}] $top [expr {$x + 0.17}] [expr {$y + 0.17}]
            rect metal3 [expr {min($x, $to) - 0.17}] [expr {$y - 0.17}] \
                [expr {max($x, $to) + 0.17}] [expr {$y + 0.17}]
            set x $to
            via2 $x $y
        } else {
            rect metal3 [expr {$x - 0.17}] $top [expr {$x + 0.17}] [expr {$y + 0.17}]
            via2 $x $y
        }
        if {$net eq "eq"} {
            set to [list [dict get $channel eq] [dict get $channel eqright]]
        } else {
            set to [list [dict get $channel $net]]
        }
        rect metal2 [expr {[tcl::mathfunc::min $x {*}$to] - 0.15}] [expr {$y - 0.16}] \
            [expr {[tcl::mathfunc::max $x {*}$to] + 0.15}] [expr {$y + 0.16}]
        foreach x $to {
            dict lappend wires $net [list $x $y]
        }
    }
    set capbottom [expr {$top + 3.0}]

    set cp [putmim $shape 90 0 [expr {$capbottom + $capheight / 2.0}]]
    set shape [mim cn [dict get $coupling w] [dict get $coupling l]]
    set cnbottom [expr {$capbottom + $capheight + 1.2}]
    set cn [putmim $shape 90 0 [expr {$cnbottom + $capheight / 2.0}]]

    # bottom plates: a metal2 jog and via2 under the contact strip of each;
    # both pre wires pass both capacitors, so that each sees the other's
    # plate as the other sees its own
    set pretop [expr {$cnbottom + $capheight}]
    foreach net {pre_p pre_n} placed [list $cp $cn] sign {-1 1} {
        lassign [lindex [dict get $placed bottoms] 0] a b c d
        set y [expr {$b + 0.9}]
        set x [expr {$sign < 0 ? $a + 0.22 : $c - 0.22}]
        via2 $x $y
        lassign [lindex [dict get $wires $net] 0] wx wy
        rect metal2 [expr {min($x, $wx) - 0.15}] [expr {$y - 0.16}] [expr {max($x, $wx) + 0.15}] [expr {$y + 0.16}]
        rect metal2 [expr {$wx - 0.15}] $wy [expr {$wx + 0.15}] $pretop
    }

    # plate capacitors side by side, or one over the other where they do not
    # fit between the plates' wires, their bottom plates tied to the vss rail
    set ceiling [expr {$cnbottom + $capheight}]
    set platecaps {}
    if {[dict exists $sizes plate]} {
        set plate [dict get $sizes plate]
        set shape [mim cvp [dict get $plate w] [dict get $plate l]]
        lassign [turn [dict get $shape bbox] 90] x1 y1 x2 y2
        set platewidth [expr {$x2 - $x1}]
        set plateheight [expr {$y2 - $y1}]
        set platebottom [expr {$ceiling + 1.2}]
        set room [expr {[dict get $plates lat_n] - 0.6}]
        if {0.7 + $platewidth <= $room} {
            set x [expr {0.7 + $platewidth / 2.0}]
            set y [expr {$platebottom + $plateheight / 2.0}]
            lappend platecaps [putmim $shape 90 [expr {-$x}] $y]
            lappend platecaps [putmim [mim cvn [dict get $plate w] [dict get $plate l]] 90 $x $y]
            set ceiling [expr {$platebottom + $plateheight}]
        } elseif {$platewidth <= 2 * $room} {
            set y [expr {$platebottom + $plateheight / 2.0}]
            lappend platecaps [putmim $shape 90 0 $y]
            set y [expr {$y + $plateheight + 1.2}]
            lappend platecaps [putmim [mim cvn [dict get $plate w] [dict get $plate l]] 90 0 $y]
            set ceiling [expr {$platebottom + 2 * $plateheight + 1.2}]
        } else {
            error "$design: plate.w: a plate capacitor [format %.2f $platewidth] um wide\
                does not fit between the plates' wires, [format %.2f [expr {2 * $room}]] um apart"
        }

        # metal3 within 1.34 um of a capacitor counts as unrelated to it, so
        # the ties run along the far edge of the contact strips
        set joined {}
        foreach placed $platecaps {
            lassign [lindex [dict get $placed bottoms] 0] a b c d
            set key [format %.3f $b]
            if {[dict exists $joined $key]} {
                rect metal3 [dict get $joined $key] $b $a [expr {$b + 0.3}]
            }
            rect metal3 $c $b [expr {$half - $rail / 2.0}] [expr {$b + 0.3}]
            dict set joined $key $c
        }
    }

    # the plates on metal4 beside the capacitors, each reaching its own
    # coupling and plate capacitor, both from the lower coupling capacitor up
    set latbottom [expr {[lindex [dict get $cp tops] 0 1] + 0.5}]
    set latside [expr {$ceiling + 2.6}]
    foreach net {lat_p lat_n} placed [list $cp $cn] sign {-1 1} index {0 1} {
        set x [dict get $plates $net]
        rect metal4 [expr {$x - 0.15}] $latbottom [expr {$x + 0.15}] [expr {$latside - 0.03}]
        set joins [list [lindex [dict get $placed tops] 0]]
        if {[llength $platecaps]} {
            lappend joins [lindex [dict get [lindex $platecaps $index] tops] 0]
        }
        foreach box $joins {
            lassign $box a b c d
            set y [expr {($b + $d) / 2.0}]
            set inner [expr {$sign < 0 ? $a + 0.3 : $c - 0.3}]
            rect metal4 [expr {min($x, $inner) - 0.15}] [expr {$y - 0.5}] \
                [expr {max($x, $inner) + 0.15}] [expr {$y + 0.5}]
        }
    }

    # eq's two wires join under the latch side, then eq, vbp and eqb turn in
    # to their columns, innermost first so that no wire crosses another
    set latchbottom $latside
    set via [expr {$latchbottom - 0.45}]
    foreach net {vbp eq eqb} {
        if {[dict exists $wires $net]} {
            foreach wire [dict get $wires $net] {
                lassign $wire x y
                rect metal2 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$latchbottom - 1.8}]
            }
        }
    }
    set join [expr {$latchbottom - 2.1}]
    rect metal2 [expr {[dict get $channel eq] - 0.15}] [expr {$join - 0.15}] \
        [expr {[dict get $channel eqright] + 0.15}] [expr {$join + 0.15}]
    foreach {net dy} {eq -2.1 vbp -1.0 eqb -1.0} {
        if {![dict exists $wires $net]} {
            continue
        }
        set from [dict get $channel $net]
        set to [dict get $entries $net]
        set y [expr {$latchbottom + $dy}]
        rect metal2 [expr {$from - 0.15}] $join [expr {$from + 0.15}] [expr {$y + 0.15}]
        rect metal2 [expr {min($from, $to) - 0.15}] [expr {$y - 0.15}] [expr {max($from, $to) + 0.15}] [expr {$y + 0.15}]
        rect metal2 [expr {$to - 0.15}] $y [expr {$to + 0.15}] $via
        via2 $to $via
        rect metal3 [expr {$to - 0.17}] [expr {$via - 0.17}] [expr {$to + 0.17}] $latchbottom
    }
    foreach net {lat_p lat_n} {
        set x [dict get $plates $net]
        via3 $x $via
        rect metal3 [expr {$x - 0.17}] [expr {$via - 0.17}] [expr {$x + 0.17}] $latchbottom
    }

    # the latch side, routed between the rails
    set fixed {}
    set exits {az top clk top out top}
    foreach {net x} $entries {
        if {$net ne "eqb" || [dict exists $wires eqb]} {
            dict set fixed $net $x
            dict set exits $net bottom
        }
    }

    # clk shares the middle track with eq, whose column ends at the eq
    # switch unless eqb's inverter takes eq up to the logic
    if {![dict exists $wires eqb]} {
        dict set fixed clk 0.0
    }
    set groups [latchside $sizes [expr {2 * ($half - 0.8)}]]
    set rails [dict create vdd [expr {-$half + $rail / 2.0}] vss [expr {$half - $rail / 2.0}]]
    set block [block $groups $latchbottom [dict create tracks $tracks fixed $fixed \
        mirror $mirror split $split rails $rails exits $exits]]
    set ceiling [dict get $block top]

    # supply rails, tied to the preamplifier's rails, and the labels
    rect metal3 [expr {-$half}] 0 [expr {-$half + $rail}] $ceiling
    rect metal3 [expr {$half - $rail}] 0 $half $ceiling
    foreach net {vdd vss} sign {-1 1} {
        lassign [dict get $drawn rails $net] y1 y2
        set edge [expr {$sign * $width / 2.0}]
        set outer [expr {$sign * $half}]
        rect metal2 [expr {min($edge, $outer)}] $y1 [expr {max($edge, $outer)}] $y2
        set inner [expr {$outer - $sign * $rail}]
        vias via2 [expr {min($inner, $outer)}] $y1 [expr {max($inner, $outer)}] $y2
        port $net metal3 [expr {min($inner, $outer)}] [expr {$ceiling - 1.0}] [expr {max($inner, $outer)}] [expr {$ceiling - 0.5}]
    }
    foreach net {inp inn mid_p mid_n pre_p pre_n} {
        lassign [dict get $reach $net] layer x y
        port $net $layer [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    }
    set columns [dict get $block columns]
    foreach net {vbp az eq clk out lat_p lat_n pl_p pl_n} {
        lassign [dict get $columns $net] x y1 y2
        set y [expr {($y1 + $y2) / 2.0}]
        port $net metal3 [expr {$x - 0.17}] [expr {$y - 0.2}] [expr {$x + 0.17}] [expr {$y + 0.2}]
    }

    # origin at the lower left corner
    set moved [settle]
    lassign $moved x1 y1 x2 y2
    finish comparator [file join $build comparator.gds]
    puts [format "comparator: %.2f x %.2f um (%.0f um2), wrote %s" [expr {$x2 - $x1}] \
        [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}] [file join $build comparator.gds]]
}

draw::run comparator::main
