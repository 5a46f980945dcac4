# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/preamp.tcl

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval preamp {
    namespace path ::draw

    # nfet rows under the second pair, top down, and between the pairs: the
    # device, how its rows go (pair: one a side; one: across both sides;
    # cross: the cross-coupled row of a stage) and its drain, gate and source
    # nets, of each side for a pair
    variable nfets {
        load1     pair  {{mid_p mid_p vss} {mid_n mid_n vss}}
        bleed1    pair  {{mid_p vbn1 vss} {mid_n vbn1 vss}}
        bleedref1 one   {vbn1 vbn1 vss}
        cross1    cross {}
        load2     pair  {{pre_p pre_p vss} {pre_n pre_n vss}}
        cross2    cross {}
        neutral2  pair  {{pre_p mid_p pre_p} {pre_n mid_n pre_n}}
        cap1      pair  {{vss mid_p vss} {vss mid_n vss}}
        cap2      pair  {{vss pre_p vss} {vss pre_n vss}}
        eq2       one   {pre_p eq pre_n}
        dummy2    pair  {{pre_p eqb pre_p} {pre_n eqb pre_n}}
        tailcap1  one   {vss cs1 vss}
    }
    variable between {
        neutral1  pair  {{mid_p inp mid_p} {mid_n inn mid_n}}
    }

    # pfet rows in the vdd well, gates on vbp, top down: the device and its
    # drain; the bleed's narrow source stays clear of the first pair's tap,
    # where the thick-oxide layer would leave a notch
    variable tails {
        tail1     cs1
        bleedsrc1 vbn1
        tail2     cs2
    }

    # nets that run on metal3 down the middle, from the tail block to the
    # nfet rows, so that both sides see them alike
    variable middle {vbn1}

    # metal1 columns of a net on the p side and on the n side; a net that
    # needs one more column a side names it here, as Le and Re
    variable columns {
        vss {La Ra} cs2 {La Ra} cs1 {Lb Rb} mid_p {Ld Ld} mid_n {Rd Rd}
        pre_p {Lc Lc} pre_n {Rc Rc} inp {Lc Lc} inn {Rc Rc}
    }
}

# input pair rows: a dummy at each end, in a diffusion of its own because its
# neighbours are drains, and beyond the dummies the pfet neutralising fingers
# of the row, if any, mid_p's on the left and mid_n's on the right
proc preamp::pairrow {name size letters side {neutral {}} {index 1}} {
    set row [list [device $name pfet $size [llength $letters] $side] \
        [device ${name}_dummy_left pfet $size 1 $side] \
        [device ${name}_dummy_right pfet $size 1 $side]]
    if {$neutral ne {}} {
        set count [expr {[dict get $neutral m] / 2}]
        lappend row [device neutral1p_$index pfet $neutral $count $side] \
            [device neutral1n_$index pfet $neutral $count $side]
    }
    return $row
}

proc preamp::pairwidth {row gap} {
    lassign $row main dummy - outer
    set width [expr {2 * ([halfwidth $main] + $gap + 2 * [halfwidth $dummy])}]
    if {$outer ne {}} {
        set width [expr {$width + 2 * ($gap + 2 * [halfwidth $outer])}]
    }
    return $width
}

# the neutralising fingers have their gate contacts in line with the pair's
proc preamp::placepair {row gap y} {
    lassign $row main left right outerleft outerright
    set offset [expr {[halfwidth $main] + $gap + [halfwidth $left]}]
    set placed [list [place $main 0 $y] [place $left [expr {-$offset}] $y] [place $right $offset $y]]
    if {$outerleft ne {}} {
        set offset [expr {$offset + [halfwidth $left] + $gap + [halfwidth $outerleft]}]
        set dy [expr {[dict get [at $main 0 0] pad] - [dict get [at $outerleft 0 0] pad]}]
        lappend placed [place $outerleft [expr {-$offset}] [expr {$y + $dy}]] \
            [place $outerright $offset [expr {$y + $dy}]]
    }
    return $placed
}

# blocks, drawn from the top down; the cell is turned over at the end

# tail mirrors in the vdd well, each row {name shape drain columns}, tap
# along the top and between rows where latch-up needs one; shared says that
# the next block's tap follows 0.5 um under this well. vdd and vbp are tied
# on metal2 to the columns named by supply and bias, which no other net holds
# this high, so that the rows can be as wide as those under them; returns the
# well's bottom, the lowest vbp bar and the drain lanes of each net
proc preamp::tails {rows top tailhalf shared supply bias} {
    set tapy [expr {$top - 0.5}]
    set metal [list [expr {0.06 - $tailhalf}] [expr {$tailhalf - 0.06}]]
    set diffs [list [strap $tailhalf $tapy $metal]]
    tie [expr {0.25 - $tailhalf}] $tapy $supply vdd
    set nwells {}
    set cursor [expr {$tapy - 0.47}]
    set bars {}
    set drains {}

    # p diffusion must lie within 15 um of an n-tap contact of its well; open
    # is the top of the first diffusion that the tap above does not reach
    set limit 14.0
    set last $tapy
    set open {}
    foreach entry $rows {
        lassign $entry name shape drain ends
        lassign [reach $shape 0 2] low high
        set next [expr {$cursor - $high + $low - 0.47}]
        if {$open ne {} && $open - $next > $limit} {
            set last [expr {$cursor - 0.17}]
            lappend diffs [strap $tailhalf $last $metal]
            tie [expr {0.25 - $tailhalf}] $last $supply vdd
            set open {}
            set cursor [expr {$last - 0.47}]
        }
        set row [place $shape 0 [expr {$cursor - $high}]]
        set cursor [expr {$cursor - $high + $low - 0.3}]
        lappend diffs [dict get $row diff]
        lappend nwells [dict get $row nwell]
        lassign [dict get $row diff] x1 y1 x2 y2
        if {$open eq {} && $last - $y1 > $limit} {
            set open [expr {min($y2, $last - $limit)}]
        }

        set strips [dict get $row strips]
        set nets [alternate [expr {[llength $strips] - 1}] vdd cs]
        lassign [lanes $row 2] source common
        lane $source [pick $strips $nets vdd] [list $supply] vdd $row
        lane $common [pick $strips $nets cs] $ends $drain $row
        dict lappend drains $drain $common
        set pad [dict get $row pad]
        set hw [dict get $row padhw]
        set end [expr {[lindex [dict get $row gates] end] + $hw}]
        rect metal1 [expr {[lindex [dict get $row gates] 0] - $hw}] [expr {$pad - 0.13}] \
            $end [expr {$pad + 0.13}]
        tie [expr {$end - 0.16}] $pad $bias vbp flat
        lappend bars $pad
    }
    set below [expr {[lindex [wellbox $diffs $nwells $top] 1] - 0.5}]
    if {$open ne {} && !($shared && $open - $below <= $limit)} {
        set last [expr {$cursor - 0.17}]
        lappend diffs [strap $tailhalf $last $metal]
        tie [expr {0.25 - $tailhalf}] $last $supply vdd
    }
    return [list [lindex [well $diffs $nwells $top] 1] [lindex $bars end] $drains]
}

# a via on metal1 at (x, y) and a metal2 wire from it to a column
proc preamp::tie {x y column net {landing square}} {
    via $x $y $landing
    set to [column $column]
    rect metal2 [expr {min($x, $to) - 0.16}] [expr {$y - 0.16}] [expr {max($x, $to) + 0.16}] [expr {$y + 0.16}]
    attach $column $net $y
}

# an input pair: ABBA over BAAB, cut to length, with the gate contacts on the
# outer sides, in a well of its own tied to the common source by a tap on top,
# or in the tails' vdd well, with the neutralising fingers of each side on
# that side's drain lane and input lane; returns the well's bottom, the
# lowest metal and the pins
proc preamp::pair {upper lower gap top well supply nets} {
    dict with nets {}
    set tapy [expr {$top - 0.5}]
    lassign [reach [lindex $upper 0] 1 3] low high
    set y [expr {$tapy - 0.47 - $high}]
    set rows [list [placepair $upper $gap $y]]
    lassign [reach [lindex $lower 0] 1 3] bottom above
    set y [expr {$y + $low - 0.3 - $above}]
    lappend rows [placepair $lower $gap $y]

    # dummies: up to the tap, if the well has its own, and across the gap
    # between the rows
    set diffs {}
    set nwells {}
    foreach row [concat {*}$rows] {
        lappend diffs [dict get $row diff]
        lappend nwells [dict get $row nwell]
    }
    set spans {}
    foreach index {1 2} {
        set one [lindex $rows 0 $index]
        lassign [short $one] a b
        lassign [dict get $one diff] x1 y1 x2 y2
        if {$well ne "vdd"} {
            rect metal1 $a [expr {$y2 - 0.3}] $b $tapy
        }
        set two [lindex $rows 1 $index]
        short $two
        lassign [dict get $two diff] x1 q1 x2 q2
        rect metal1 $a [expr {$q2 - 0.3}] $b [expr {$y1 + 0.3}]
        lappend spans $a $b
    }
    lassign [hull [lmap one [lindex $rows 0] {dict get $one diff}]] x1 - x2
    if {$well eq "vdd"} {
        # the tap keeps the pair within the latch-up distance of a well tie
        tap n $x1 $x2 $tapy
        tie [expr {$x1 + 0.25}] $tapy $supply vdd
    } else {
        tap n $x1 $x2 $tapy [list [lindex $spans 0] [lindex $spans end]]
    }
    lappend diffs [list $x1 [expr {$tapy - 0.17}] $x2 [expr {$tapy + 0.17}]]

    set ends $commoncolumns
    foreach row $rows order {{A B} {B A}} {
        lassign $row main left right
        set strips [dict get $main strips]
        set count [expr {[llength $strips] - 1}]
        lassign $order near far
        set one [dict get $drains $near]
        set two [dict get $drains $far]
        set strip_nets [pairstrips $count $one $two $common]
        lassign [lanes $main 3] y1 y2 y3
        lane $y1 [pick $strips $strip_nets $one] [dict get $columns $one] $one $main
        lane $y2 [concat [lindex [dict get $left strips] 1] [pick $strips $strip_nets $common] \
            [lindex [dict get $right strips] 0]] $ends $common $main
        set ends {}
        lane $y3 [pick $strips $strip_nets $two] [dict get $columns $two] $two $main
        gates $main [sequence $count $near $far] \
            [list $near {*}[dict get $inputs $near]] [list $far {*}[dict get $inputs $far]]

        foreach placed [lrange $row 3 4] {drain gate} $neutrals {
            if {$placed eq {}} {
                continue
            }
            lane [expr {$drain eq $one ? $y1 : $y3}] [dict get $placed strips] {} $drain $placed
            set xs [dict get $placed gates]
            set pad [dict get $placed pad]
            set hw [dict get $placed padhw]
            rect metal1 [expr {[lindex $xs 0] - $hw}] [expr {$pad - 0.13}] \
                [expr {[lindex $xs end] + $hw}] [expr {$pad + 0.13}]
            set x [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
            if {$gate eq [lindex [dict get $inputs $near] 0]} {
                via $x $pad flat
            } else {
                set outer [expr {$pad + [dict get $placed side] * 0.5}]
                rect metal1 [expr {$x - 0.16}] $pad [expr {$x + 0.16}] $outer
                via $x $outer
            }
        }
    }
    set pad [dict get [lindex $rows 0 0] pad]
    set points {}
    foreach {net column offset dy} $pins {
        set point [list [expr {[column $column] + $offset}] [expr {$pad + $dy}]]
        pin $net metal2 {*}$point
        dict set points $net $point
    }
    return [list [lindex [well $diffs $nwells $top] 1] [expr {$y + $bottom}] $points]
}

# columns of a net on the p side and on the n side
proc preamp::columnsof {net sign} {
    variable columns
    if {![dict exists $columns $net]} {
        return {}
    }
    lassign [dict get $columns $net] left right
    switch -- $sign {
        -1 {return [list $left]}
        1 {return [list $right]}
    }
    return [lsort -unique [list $left $right]]
}

# wiring of one nfet row of a device {drain gate source}: strips on lanes out
# to their columns and the gate contacts on a bar out to the gate's column;
# a diode's drains run up into its bar, and a gate with no column gets a pin
# on the bar unless bar is 0; sign is -1 for the p side, 1 for the n side,
# whose strips are the p side's mirrored, and 0 for a device across both
proc preamp::wire {row nets sign {bar 1}} {
    lassign $nets drain gate source
    set strips [dict get $row strips]
    set count [expr {[llength $strips] - 1}]
    set names [alternate $count $drain $source]
    if {$sign > 0} {
        set names [lreverse $names]
    }
    set pad [dict get $row pad]
    set hw [dict get $row padhw]
    set gates [dict get $row gates]
    set x1 [expr {[lindex $gates 0] - $hw}]
    set x2 [expr {[lindex $gates end] + $hw}]
    lassign [lanes $row 2] first second

    if {$gate eq $drain} {
        set drains [pick $strips $names $drain]
        set x1 [expr {min($x1, [tcl::mathfunc::min {*}$drains] - 0.115)}]
        set x2 [expr {max($x2, [tcl::mathfunc::max {*}$drains] + 0.115)}]
        lassign [dict get $row diff] - low - high
        set edge [expr {[dict get $row side] > 0 ? $high - 0.1 : $low + 0.1}]
        foreach x $drains {
            rect metal1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] $pad
        }
        lane $first [pick $strips $names $source] [columnsof $source $sign] $source $row
    } elseif {$drain eq $source} {
        lane $first $strips [columnsof $drain $sign] $drain $row
    } elseif {$count == 1 && [column [lindex [columnsof $drain $sign] 0]] < 0
            && [column [lindex [columnsof $source $sign] end]] > 0} {
        # one finger across both sides: both strips on one lane
        lane $first [lindex $strips 0] [lindex [columnsof $drain $sign] 0] $drain $row
        lane $first [lindex $strips 1] [lindex [columnsof $source $sign] end] $source $row
    } else {
        lane $first [pick $strips $names $drain] [columnsof $drain $sign] $drain $row
        lane $second [pick $strips $names $source] [columnsof $source $sign] $source $row
    }
    if {!$bar} {
        return [list $x1 $x2]
    }
    rect metal1 $x1 [expr {$pad - 0.13}] $x2 [expr {$pad + 0.13}]
    set ends [columnsof $gate $sign]
    if {$ends eq {}} {
        pin $gate metal1 [expr {($x1 + $x2) / 2.0}] $pad
    }
    foreach end $ends {
        set x [expr {[column $end] < 0 ? $x1 + 0.16 : $x2 - 0.16}]
        via $x $pad flat
        rect metal2 $x [expr {$pad - 0.16}] [column $end] [expr {$pad + 0.16}]
        attach $end $gate $pad
    }
    return [list $x1 $x2]
}

# a cross-coupled row: the p half drains outp with its gates on outn, the n
# half the reverse, sources shared on vss in the middle
proc preamp::crossrow {row outp outn left right} {
    set strips [dict get $row strips]
    set count [expr {[llength $strips] - 1}]
    lassign [lanes $row 2] y1 y2
    set m [expr {$count / 2}]
    set nets {}
    for {set k 0} {$k <= $count} {incr k} {
        if {$k <= $m} {
            lappend nets [expr {($m - $k) % 2 ? $outp : "vss"}]
        } else {
            lappend nets [expr {($k - $m) % 2 ? $outn : "vss"}]
        }
    }
    gates $row [concat [lrepeat $m P] [lrepeat $m N]] [list P $outn $right] [list N $outp $left]
    lane $y1 [pick $strips $nets $outp] $left $outp $row
    lane $y1 [pick $strips $nets $outn] $right $outn $row
    lane $y2 [pick $strips $nets vss] {La Ra} vss $row
}

# rows of every nfet entry of the table that the sizes hold: a pair goes
# side by side where one finger a side fits in width, and as p rows over n
# rows where it does not, the n rows with their gate contacts below, so that
# the two sides mirror each other; each row is a list of {shape sign}
proc preamp::nfetrows {devices width table} {
    set entries {}
    foreach {name kind nets} $table {
        if {![dict exists $devices $name]} {
            continue
        }
        set size [dict get $devices $name]
        set m [dict get $size m]
        set rows {}
        switch -- $kind {
            pair {
                set one [device ${name}_probe nfet $size 1 top]
                if {4 * [halfwidth $one] + 0.32 <= $width + 1e-6} {
                    set k 0
                    set most [most [expr {($width - 0.32) / 2.0}] $size]
                    foreach count [counts $m $most] {
                        incr k
                        lappend rows [list [list [device ${name}p_$k nfet $size $count top] -1] \
                            [list [device ${name}n_$k nfet $size $count top] 1]]
                    }
                } else {
                    foreach side {p n} sign {-1 1} contacts {top bottom} {
                        set k 0
                        foreach count [counts $m [most $width $size]] {
                            lappend rows [list [list [device ${name}${side}_[incr k] nfet $size $count $contacts] $sign]]
                        }
                    }
                }
            }
            one {
                set k 0
                foreach count [counts $m [most $width $size]] {
                    lappend rows [list [list [device ${name}_[incr k] nfet $size $count top] 0]]
                }
            }
            cross {
                set k 0
                foreach count [counts $m [expr {max(1, [most $width $size] / 2)}]] {
                    lappend rows [list [list [device ${name}_[incr k] nfet $size [expr {2 * $count}] top] 0]]
                }
            }
        }
        lappend entries [dict create name $name kind $kind nets $nets rows $rows]
    }

    # pairs one over the other nest when they follow each other: the p rows
    # in reverse order, then the n rows, so that each side has the same
    # neighbours as the other
    set result {}
    set run {}
    foreach entry [concat $entries [list {}]] {
        if {$entry ne {} && [dict get $entry kind] eq "pair" && [llength [lindex [dict get $entry rows] 0]] == 1} {
            lappend run $entry
            continue
        }
        foreach one [lreverse $run] {
            dict set one rows [lsearch -all -inline -index {0 1} [dict get $one rows] -1]
            lappend result $one
        }
        foreach one $run {
            dict set one rows [lsearch -all -inline -index {0 1} [dict get $one rows] 1]
            lappend result $one
        }
        set run {}
        if {$entry ne {}} {
            lappend result $entry
        }
    }
    return $result
}

# half width that the rows need
proc preamp::rowhalf {entries} {
    set half 0
    foreach entry $entries {
        foreach row [dict get $entry rows] {
            if {[llength $row] == 2} {
                set half [expr {max($half, 2 * [halfwidth [lindex $row 0 0]] + 0.16)}]
            } else {
                set half [expr {max($half, [halfwidth [lindex $row 0 0]])}]
            }
        }
    }
    return $half
}

# nfet rows from the top down under limit, the first kept clear of the well
# above; returns the lowest metal, the bottom of the lowest diffusion and
# the bars of the gates that have pins, as {net {{x y x1 x2} ...}}
proc preamp::nfets {entries limit wellbottom} {
    set cursor [expr {min($limit - 0.3, $wellbottom - 0.6)}]
    set opening 1
    set bars {}
    set bottom $cursor
    foreach entry $entries {
        set kind [dict get $entry kind]
        set nets [dict get $entry nets]
        foreach row [dict get $entry rows] {
            set shape [lindex $row 0 0]
            lassign [reach $shape [expr {$kind eq "cross"}] 2] low high
            set y [expr {$cursor - $high}]
            if {$opening} {
                # n diffusion must stay 0.43 um from an HV well
                set y [expr {min($y, $wellbottom - 0.6 - [lindex [dict get [at $shape 0 0] diff] 3])}]
                set opening 0
            }
            set cursor [expr {$y + $low - 0.3}]
            set bottom [expr {min($bottom, $y - [halfheight $shape])}]
            if {$kind eq "cross"} {
                set stage [string index [dict get $entry name] end]
                lassign [dict get {1 {mid_p mid_n Ld Rd} 2 {pre_p pre_n Lc Rc}} $stage] outp outn left right
                crossrow [place $shape 0 $y] $outp $outn $left $right
                continue
            }
            if {[llength $row] == 1} {
                set sign [lindex $row 0 1]
                set three [expr {$kind eq "one" ? $nets : [lindex $nets [expr {$sign > 0}]]}]
                set placed [place $shape 0 $y]
                lassign [wire $placed $three $sign] x1 x2
                if {[columnsof [lindex $three 1] $sign] eq {}} {
                    dict lappend bars [lindex $three 1] [list [expr {($x1 + $x2) / 2.0}] [dict get $placed pad] $x1 $x2]
                }
                continue
            }

            # side by side; a gate with no column joins both on one bar
            set offset [expr {[halfwidth $shape] + 0.16}]
            lassign $nets left right
            set gate [lindex $left 1]
            set joined [expr {[columnsof $gate -1] eq {} && $gate eq [lindex $right 1]}]
            set spans {}
            foreach pair $row three [list $left $right] {
                lassign $pair shape sign
                set placed [place $shape [expr {$sign * $offset}] $y]
                lappend spans {*}[wire $placed $three $sign [expr {!$joined}]]
                set pad [dict get $placed pad]
            }
            if {$joined} {
                rect metal1 [lindex $spans 0] [expr {$pad - 0.13}] [lindex $spans end] [expr {$pad + 0.13}]
                pin $gate metal1 0 $pad
                dict lappend bars $gate [list 0 $pad [lindex $spans 0] [lindex $spans end]]
            }
        }
    }
    return [list $cursor $bottom $bars]
}
# sizes that the layout cannot draw
proc preamp::check {design devices} {
    if {[dict get $devices stages] != 2} {
        error "$design: preamp.stages: the layout draws two stages, not [dict get $devices stages]"
    }
    if {[dict get $devices well2] ne "source"} {
        error "$design: preamp.well2: the layout ties the second pair's well to its common source"
    }
    foreach name {eq1 dummy1 tailcap2} {
        if {[dict exists $devices $name]} {
            error "$design: preamp.$name: the layout draws switches on the second stage\
                and a common-source capacitor on the first only"
        }
    }
    foreach name {in1 in2} {
        if {[dict get $devices $name m] % 2} {
            error "$design: preamp.$name.m: [dict get $devices $name m] is not even,\
                which the two common-centroid rows need"
        }
    }
    foreach name {bleed2 bleedref2 bleedsrc2} {
        if {[dict exists $devices $name]} {
            error "$design: preamp.$name: the layout draws the bleed on the first stage only"
        }
    }
    if {[dict get $devices neutraltype2] eq "pfet" && [dict exists $devices neutral2]} {
        error "$design: preamp.neutral2: the layout draws pfet neutralising fingers on the first stage only"
    }
    if {[dict get $devices neutraltype1] eq "pfet" && [dict exists $devices neutral1]} {
        if {[dict get $devices well1] ne "vdd"} {
            error "$design: preamp.neutral1: pfet neutralising fingers go in the first pair's\
                vdd well, and well1 is [dict get $devices well1]"
        }
        if {[dict get $devices neutral1 m] % 2} {
            error "$design: preamp.neutral1.m: [dict get $devices neutral1 m] is not even,\
                which a share on each of the first pair's rows needs"
        }
        if {[dict get $devices neutral1 w] > [dict get $devices in1 w]} {
            error "$design: preamp.neutral1.w: [dict get $devices neutral1 w] um is wider\
                than the first pair's rows of [dict get $devices in1 w] um"
        }
    }
}

# the preamplifier as the edited cell, tails at the bottom; returns where
# its nets can be reached, as {net {layer x y}}, the metal2 supply rails as
# {net {y1 y2}} and the size
proc preamp::cell {devices} {
    # rows
    set gap 0.32
    set in1 [dict get $devices in1]
    set in2 [dict get $devices in2]
    # two rows of half the units each, ABBA over BAAB cut to length (AB over
    # BA for one unit a row), so that both drains see the same strips and
    # junctions
    set neutral {}
    if {[dict get $devices neutraltype1] eq "pfet" && [dict exists $devices neutral1]} {
        set neutral [dict get $devices neutral1]
    }
    set count [dict get $in1 m]
    set upper [pairrow in1_upper $in1 [sequence $count A B] top $neutral 1]
    set lower [pairrow in1_lower $in1 [sequence $count B A] bottom $neutral 2]
    set count [dict get $in2 m]
    set upper2 [pairrow in2_upper $in2 [sequence $count A B] top]
    set lower2 [pairrow in2_lower $in2 [sequence $count B A] bottom]
    set widest [expr {max([pairwidth $upper $gap], [pairwidth $upper2 $gap])}]

    variable between
    variable nfets
    set nfetdevices $devices
    if {$neutral ne {}} {
        dict unset nfetdevices neutral1
    }
    set betweenrows [nfetrows $nfetdevices $widest $between]
    set bottomrows [nfetrows $nfetdevices $widest $nfets]
    set half [expr {max($widest / 2.0, [rowhalf $betweenrows], [rowhalf $bottomrows])}]

    # tail rows as wide as the rows under them, at least one finger
    set tailrows {}
    set tailhalf 0
    variable tails
    variable columns
    variable middle
    set used {}
    foreach {name drain} $tails {
        if {![dict exists $devices $name]} {
            continue
        }
        set size [dict get $devices $name]
        set ends [expr {$drain in $middle ? 0.0 : [dict get $columns $drain]}]
        set k 0
        foreach count [counts [dict get $size m] [most [expr {2 * $half}] $size]] {
            set shape [device ${name}_[incr k] pfet $size $count top]
            lappend tailrows [list $name $shape $drain $ends]
            set tailhalf [expr {max($tailhalf, [halfwidth $shape])}]
        }
        if {$drain ni $middle} {
            lappend used {*}$ends
        }
    }

    # four columns a side, d innermost: mid on d, the inputs and pre on c,
    # and vdd and vbp above them in the tail block, cs1 on b, cs2 and vss on
    # a, so that both sides couple alike, then those that the tables add.
    # The outermost column runs 0.16 um from the guard ring over the whole
    # cell, which would add several fF to mid or pre. pre leaves on metal3,
    # which must keep clear of the comparator's rails over the cell's edge
    set inner [expr {max($half, $tailhalf) + 0.2}]
    foreach entry [concat $betweenrows $bottomrows] {
        foreach net [concat {*}[dict get $entry nets]] {
            if {[dict exists $columns $net]} {
                lappend used {*}[dict get $columns $net]
            }
        }
    }
    set names {d c b a}
    foreach name [lsort -unique [lmap column $used {string range $column 1 end}]] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    foreach name $names {
        set x [expr {$inner + 0.16 + 0.46 * [lsearch $names $name]}]
        column L$name [expr {-$x}]
        column R$name $x
    }
    set outer [expr {$inner + 0.32 + 0.46 * ([llength $names] - 1)}]

    # tails, first pair, neutralising rows, second pair, nfet rows, top down
    set top 0.0
    lassign [tails $tailrows $top $tailhalf [expr {[dict get $devices well1] eq "vdd"}] Lc Rc] \
        wellbottom vbpbar drains
    set nets {
        drains {A mid_n B mid_p} columns {mid_n Rd mid_p Ld}
        inputs {A {inp Lc} B {inn Rc}} common cs1 commoncolumns {Lb Rb}
        pins {inp Lc 0.25 0 inn Rc -0.25 0.5} neutrals {mid_p inp mid_n inn}
    }
    if {[dict get $devices well1] eq "vdd"} {
        lassign [pair $upper $lower $gap $wellbottom vdd Lc $nets] wellbottom reached inputs
    } else {
        lassign [pair $upper $lower $gap [expr {$wellbottom - 2.0}] source Lc $nets] wellbottom reached inputs
    }
    set nets {
        drains {A pre_n B pre_p} columns {pre_n Rc pre_p Lc}
        inputs {A {mid_p Ld} B {mid_n Rd}} common cs2 commoncolumns {La Ra}
        pins {} neutrals {}
    }
    # the first stage's neutralising rows go between the pairs, where inp and
    # inn still own the columns that pre takes further down
    set ceiling [expr {$wellbottom - 2.0}]
    if {[llength $betweenrows]} {
        lassign [nfets $betweenrows $reached $wellbottom] reached below
        set ceiling [expr {min($ceiling, $below - 0.6)}]
    }
    lassign [pair $upper2 $lower2 $gap [expr {min($ceiling, $reached - 0.3)}] source Lc $nets] \
        wellbottom reached
    lassign [nfets $bottomrows $reached $wellbottom] reached below bars

    # the middle nets on metal3, from the tail block's lanes to every gate bar
    foreach net $middle {
        set ys {}
        if {[dict exists $drains $net]} {
            foreach y [dict get $drains $net] {
                via2 0 $y
                lappend ys $y
            }
        }
        if {[dict exists $bars $net]} {
            foreach bar [dict get $bars $net] {
                lassign $bar x y x1 x2
                if {$x1 > -0.16 || $x2 < 0.16} {
                    error "preamp: the gate bar of $net at y = $y does not cross the middle"
                }
                via 0 $y flat
                via2 0 $y
                lappend ys $y
            }
        }
        if {[llength $ys] > 1} {
            rect metal3 -0.17 [expr {[tcl::mathfunc::min {*}$ys] - 0.17}] \
                0.17 [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
        }
    }

    # vss column ends in the bottom rail
    set railtop [expr {$reached - 0.1}]
    set viay [expr {$railtop - 0.16}]
    attach La vss $viay
    attach Ra vss $viay
    columns
    set reachable {}
    foreach {net column} {mid_p Ld mid_n Rd pre_p Lc pre_n Rc} {
        set x [column $column]
        set y [middle $column $net]
        pin $net metal1 $x $y
        dict set reachable $net [list metal1 $x $y]
    }
    pin vbp metal1 [column Rc] [middle Rc vbp]
    dict for {net point} $inputs {
        dict set reachable $net [list metal2 {*}$point]
    }

    # guard ring, with the rails over its top and bottom sides
    set ringx [expr {$outer + 0.32}]
    set ringtop [expr {$top + 0.67}]
    set ringbottom [expr {$viay - 0.53}]
    guard [expr {-$ringx}] $ringbottom $ringx $ringtop

    set edge [expr {$ringx + 0.17}]
    set tapy [expr {$top - 0.5}]
    rect metal2 [expr {-$edge}] [expr {$tapy - 0.16}] $edge [expr {$ringtop + 0.17}]
    for {set x [expr {0.5 - $tailhalf}]} {$x < $tailhalf - 0.3} {set x [expr {$x + 1.0}]} {
        via $x $tapy
    }
    rect metal2 [expr {-$edge}] [expr {$ringbottom - 0.17}] $edge $railtop
    pin vdd metal2 0 $ringtop
    pin vss metal2 0 $viay
    set rails [dict create vdd [list [expr {$tapy - 0.16}] [expr {$ringtop + 0.17}]] \
        vss [list [expr {$ringbottom - 0.17}] $railtop]]
    dict set reachable vdd [list metal2 0 $ringtop]
    dict set reachable vss [list metal2 0 $viay]

    # pre, eq and eqb leave on metal3 through the bottom side, which faces
    # the capacitors once the cell is turned over
    set bottom [expr {$ringbottom - 0.17}]
    set exits {}
    foreach {net column} {pre_p Lc pre_n Rc} {
        set x [column $column]
        set y [lindex [spanof $column $net] 0]
        via2 $x $y
        lappend exits $net $x $y
    }
    foreach {net dx} {eq 0 eqb 0.64} {
        if {[dict exists $bars $net]} {
            lassign [lindex [dict get $bars $net] 0] x y
            set x [expr {$x + $dx}]
            via $x $y flat
            via2 $x $y
            lappend exits $net $x $y
        }
    }
    foreach {net x y} $exits {
        rect metal3 [expr {$x - 0.17}] $bottom [expr {$x + 0.17}] [expr {$y + 0.17}]
        dict set reachable $net [list metal3 $x [expr {$bottom + 0.2}]]
    }

    # vbp goes over the middle on metal4, so that both sides see it alike
    set y $vbpbar
    set x [column Rc]
    via23 $x $y
    rect metal4 -0.15 [expr {$y - 0.165}] $x [expr {$y + 0.165}]
    rect metal4 -0.15 $bottom 0.15 [expr {$y + 0.165}]
    dict set reachable vbp [list metal4 0 [expr {$bottom + 0.2}]]

    # tails at the bottom, origin at the lower left corner
    set moved [settle 1]
    dict for {net point} $reachable {
        lassign $point layer x y
        dict set reachable $net [list $layer {*}[mapped $moved $x $y]]
    }
    dict for {net span} $rails {
        lassign $span a b
        set ends [lsort -real [list [lindex [mapped $moved 0 $a] 1] [lindex [mapped $moved 0 $b] 1]]]
        dict set rails $net $ends
    }
    lassign $moved x1 y1 x2 y2
    return [dict create nets $reachable rails $rails width [expr {$x2 - $x1}] height [expr {$y2 - $y1}]]
}

proc preamp::main {root design build} {
    lappend ::auto_path [file join $root pengm]
    package require pengm
    set devices [dict get [pengm::design::sizes $design preamp] preamp]
    check $design $devices
    set magdir [file join $build mag]
    file mkdir $magdir
    file delete {*}[glob -nocomplain -directory $magdir *.mag]
    puts "preamp: drawing from $design"
    begin preamp $magdir
    set drawn [cell $devices]
    finish preamp [file join $build preamp.gds]
    puts [format "preamp: %.2f x %.2f um (%.0f um2), wrote %s" [dict get $drawn width] \
        [dict get $drawn height] [expr {[dict get $drawn width] * [dict get $drawn height]}] \
        [file join $build preamp.gds]]
}

# sourced by another cell script, the procedures alone are wanted
if {[info exists preamp::library]} {
    return
}
draw::run preamp::main
