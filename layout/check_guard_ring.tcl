# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/check_guard_ring.tcl

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval guard {
    # the cell whose devices the ring must surround, and the ring's net
    variable cell preamp
    variable net vss

    # Magic's layer names, where a contact takes the place of the diffusion
    # under it
    variable ptap {^(mv)?psubdiff(cont)?$}
    variable ntap {^(mv)?nsubdiff(cont)?$}
    variable device {^(mv)?n?[np](mos\w*|diffc?)$}

    variable saved {}
    variable flats {}
}

# reading

# paint and subcells of a cell that Magic saved in folder: a dict of rects
# {layer {x1 y1 x2 y2} ...} and uses {{child instance transform} ...}, in
# units of 0.5 nm, because Magic saves each cell at the coarsest scale that
# holds it
proc guard::cellfile {folder def} {
    variable saved
    if {[dict exists $saved $def]} {
        return [dict get $saved $def]
    }
    set path [file join $folder $def.mag]
    if {![file readable $path]} {
        error "cell $def was not saved by Magic"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set factor 20
    set layer ""
    set rects {}
    set uses {}
    set use {}
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            if {(20 * $numerator) % $denominator} {
                error "$def is saved at a scale finer than 0.5 nm"
            }
            set factor [expr {20 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {$layer ne "checkpaint"} {
                dict lappend rects $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $factor}}]
            }
        } elseif {[regexp {^use (\S+) +(\S+)} $line -> child name]} {
            set use [list $child $name]
        } elseif {[regexp {^array } $line]} {
            error "$def: [lindex $use 1] is an array of cells, which the check does not read"
        } elseif {[regexp {^transform( -?\d+){6}$} $line]} {
            lassign [lrange $line 1 6] a b c d e f
            lappend uses [list {*}$use [list $a $b [expr {$c * $factor}] $d $e [expr {$f * $factor}]]]
        }
    }
    set cell [dict create rects $rects uses $uses]
    dict set saved $def $cell
    return $cell
}

# a box placed by a transform {a b c d e f}: x' = a x + b y + c, y' = d x + e y + f
proc guard::place {transform box} {
    lassign $transform a b c d e f
    lassign $box x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        lappend xs [expr {$a * $x + $b * $y + $c}]
        lappend ys [expr {$d * $x + $e * $y + $f}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# {layer x1 y1 x2 y2} of every rectangle whose layer matches pattern, in a
# cell and every cell under it, in the cell's coordinates
proc guard::flat {folder def pattern} {
    variable flats
    set key [list $def $pattern]
    if {[dict exists $flats $key]} {
        return [dict get $flats $key]
    }
    set cell [cellfile $folder $def]
    set result {}
    dict for {layer boxes} [dict get $cell rects] {
        if {[regexp $pattern $layer]} {
            foreach box $boxes {
                lappend result [list $layer {*}$box]
            }
        }
    }
    foreach use [dict get $cell uses] {
        lassign $use child name transform
        foreach rect [flat $folder $child $pattern] {
            lappend result [list [lindex $rect 0] {*}[place $transform [lrange $rect 1 4]]]
        }
    }
    dict set flats $key $result
    return $result
}

# devices of every instance of the cell in top: each subcell of it that holds
# device layers is one device, named by its instance, and so is each device
# rectangle painted in the cell itself; returns {name box ...}
proc guard::devices {folder top} {
    variable cell
    variable device
    set placements {}
    if {$top eq $cell} {
        lappend placements [list $cell {1 0 0 0 1 0}]
    }
    foreach use [dict get [cellfile $folder $top] uses] {
        lassign $use child name transform
        if {$child eq $cell} {
            lappend placements [list $name $transform]
        }
    }
    if {![llength $placements]} {
        error "$top holds no instance of $cell"
    }
    set found {}
    foreach placement $placements {
        lassign $placement instance outer
        foreach use [dict get [cellfile $folder $cell] uses] {
            lassign $use child name transform
            set boxes [lmap rect [flat $folder $child $device] {
                place $outer [place $transform [lrange $rect 1 4]]
            }]
            if {[llength $boxes]} {
                dict set found $instance/$name [draw::hull $boxes]
            }
        }
        dict for {layer boxes} [dict get [cellfile $folder $cell] rects] {
            if {[regexp $device $layer]} {
                foreach box $boxes {
                    set box [place $outer $box]
                    dict set found "$instance/$layer at [lrange $box 0 1]" $box
                }
            }
        }
    }
    if {![dict size $found]} {
        error "$cell holds no device"
    }
    return $found
}

# geometry

# rectangles of one row or column joined where they abut, so that the
# contacts of a tap strip do not cut it into pieces
proc guard::merge {boxes axis} {
    if {$axis eq "x"} {
        set order [lsort -integer -index 1 [lsort -integer -index 3 [lsort -integer -index 0 $boxes]]]
        set result {}
        foreach box $order {
            lassign $box x1 y1 x2 y2
            lassign [lindex $result end] a b c d
            if {[llength $result] && $b == $y1 && $d == $y2 && $x1 <= $c} {
                lset result end [list $a $b [expr {max($c, $x2)}] $d]
            } else {
                lappend result $box
            }
        }
        return $result
    }
    set turned [merge [lmap box $boxes {lassign $box x1 y1 x2 y2; list $y1 $x1 $y2 $x2}] x]
    return [lmap box $turned {lassign $box y1 x1 y2 x2; list $x1 $y1 $x2 $y2}]
}

# a grid over the edges of the boxes with one cell of margin all round, and
# the cells that the boxes cover numbered by the shape they belong to (0 for
# none), where shapes join through shared edges, never through a corner alone
proc guard::grid {boxes} {
    lassign [draw::hull $boxes] x1 y1 x2 y2
    set xs [list [expr {$x1 - 1}] [expr {$x2 + 1}]]
    set ys [list [expr {$y1 - 1}] [expr {$y2 + 1}]]
    foreach box $boxes {
        lassign $box a b c d
        lappend xs $a $c
        lappend ys $b $d
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set cover [lrepeat [expr {$nx * $ny}] 0]
    foreach box $boxes {
        lassign $box a b c d
        set i1 [lsearch -sorted -integer $xs $a]
        set i2 [lsearch -sorted -integer $xs $c]
        set j1 [lsearch -sorted -integer $ys $b]
        set j2 [lsearch -sorted -integer $ys $d]
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                lset cover [expr {$i * $ny + $j}] -1
            }
        }
    }

    set shapes 0
    for {set start 0} {$start < $nx * $ny} {incr start} {
        if {[lindex $cover $start] != -1} {
            continue
        }
        incr shapes
        lset cover $start $shapes
        set queue [list $start]
        while {[llength $queue]} {
            set next {}
            foreach index $queue {
                set i [expr {$index / $ny}]
                set j [expr {$index % $ny}]
                foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                    set u [expr {$i + $di}]
                    set v [expr {$j + $dj}]
                    if {$u >= 0 && $u < $nx && $v >= 0 && $v < $ny} {
                        set other [expr {$u * $ny + $v}]
                        if {[lindex $cover $other] == -1} {
                            lset cover $other $shapes
                            lappend next $other
                        }
                    }
                }
            }
            set queue $next
        }
    }
    return [dict create xs $xs ys $ys nx $nx ny $ny cover $cover shapes $shapes]
}

# cells that a shape encloses: those that no path from the margin reaches
# without crossing the shape, where a path may pass between two cells of the
# shape that touch at a corner only; 1 for enclosed, 0 otherwise
proc guard::enclosed {grid shape} {
    dict with grid {}
    set reached [lrepeat [expr {$nx * $ny}] 0]
    lset reached 0 1
    set queue {0}
    while {[llength $queue]} {
        set next {}
        foreach index $queue {
            set i [expr {$index / $ny}]
            set j [expr {$index % $ny}]
            foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
                set u [expr {$i + $di}]
                set v [expr {$j + $dj}]
                if {$u >= 0 && $u < $nx && $v >= 0 && $v < $ny} {
                    set other [expr {$u * $ny + $v}]
                    if {![lindex $reached $other] && [lindex $cover $other] != $shape} {
                        lset reached $other 1
                        lappend next $other
                    }
                }
            }
        }
        set queue $next
    }
    return [lmap seen $reached owner $cover {expr {!$seen && $owner != $shape}}]
}

# cells of the grid under a box, as {i1 i2 j1 j2} with the ends included, or
# {} where the box reaches beyond the grid
proc guard::under {grid box} {
    dict with grid {}
    lassign $box x1 y1 x2 y2
    if {$x1 <= [lindex $xs 0] || $y1 <= [lindex $ys 0] || $x2 >= [lindex $xs end] || $y2 >= [lindex $ys end]} {
        return {}
    }
    set i1 [lsearch -sorted -integer -bisect $xs $x1]
    set i2 [lsearch -sorted -integer -bisect $xs $x2]
    if {[lindex $xs $i2] == $x2} {
        incr i2 -1
    }
    set j1 [lsearch -sorted -integer -bisect $ys $y1]
    set j2 [lsearch -sorted -integer -bisect $ys $y2]
    if {[lindex $ys $j2] == $y2} {
        incr j2 -1
    }
    return [list $i1 $i2 $j1 $j2]
}

proc guard::inside {grid flags box} {
    set range [under $grid $box]
    if {$range eq {}} {
        return 0
    }
    lassign $range i1 i2 j1 j2
    set ny [dict get $grid ny]
    for {set i $i1} {$i <= $i2} {incr i} {
        for {set j $j1} {$j <= $j2} {incr j} {
            if {![lindex $flags [expr {$i * $ny + $j}]]} {
                return 0
            }
        }
    }
    return 1
}

# bounding box of the flagged cells
proc guard::extent {grid flags} {
    dict with grid {}
    set boxes {}
    foreach flag $flags index [lsearch -all $flags *] {
        if {$flag} {
            set i [expr {$index / $ny}]
            set j [expr {$index % $ny}]
            lappend boxes [list [lindex $xs $i] [lindex $ys $j] [lindex $xs $i+1] [lindex $ys $j+1]]
        }
    }
    return [draw::hull $boxes]
}

# tap shapes of one kind around the devices: under rings, a dict by shape
# number of the closed ones with their layers, outer and inner extent, the
# devices inside and outside and a rectangle to look up the net on, and under
# open the extent of those that span a device but enclose nothing
proc guard::rings {rects devices} {
    set boxes [merge [merge [lmap rect $rects {lrange $rect 1 4}] x] y]
    set result [dict create rings {} open {}]
    if {![llength $boxes]} {
        return $result
    }
    set grid [grid $boxes]
    set ny [dict get $grid ny]
    set layers {}
    foreach rect $rects {
        set range [under $grid [lrange $rect 1 4]]
        if {$range eq {}} {
            continue
        }
        lassign $range i1 i2 j1 j2
        dict lappend layers [lindex [dict get $grid cover] [expr {$i1 * $ny + $j1}]] [lindex $rect 0]
    }
    for {set shape 1} {$shape <= [dict get $grid shapes]} {incr shape} {
        set own [lmap owner [dict get $grid cover] {expr {$owner == $shape}}]
        lassign [extent $grid $own] x1 y1 x2 y2
        set spans 0
        dict for {name box} $devices {
            lassign $box a b c d
            if {$x1 < $a && $y1 < $b && $c < $x2 && $d < $y2} {
                set spans 1
            }
        }
        if {!$spans} {
            continue
        }
        set flags [enclosed $grid $shape]
        if {[lsearch $flags 1] < 0} {
            dict lappend result open [list $x1 $y1 $x2 $y2]
            continue
        }
        set in {}
        set out {}
        dict for {name box} $devices {
            if {[inside $grid $flags $box]} {
                lappend in $name
            } else {
                lappend out $name
            }
        }

        # the net is looked up inside a rectangle of the ring that is wide
        # enough for Magic's grid
        set rect {}
        foreach one $rects {
            lassign $one layer a b c d
            set range [under $grid [list $a $b $c $d]]
            if {$range ne {} && $c - $a >= 80 && $d - $b >= 80
                    && [lindex [dict get $grid cover] [expr {[lindex $range 0] * $ny + [lindex $range 2]}]] == $shape} {
                set rect $one
                break
            }
        }
        if {$rect eq {}} {
            error "no rectangle of the tap ring over [um [list $x1 $y1 $x2 $y2]] um is 0.04 um wide, which the net search needs"
        }
        dict set result rings $shape [dict create layers [lsort -unique [dict get $layers $shape]] \
            outer [list $x1 $y1 $x2 $y2] inner [extent $grid $flags] in $in out $out rect $rect]
    }
    return $result
}

# nets

# the p-well that Magic derives around p+ tap when it reads GDS, erased from
# every cell in memory, because the net search would otherwise pass through
# it from the ring to any p+ tap nearby (0.66 um away in a test)
proc guard::unwell {} {
    foreach def [lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"] {
        load $def
        select top cell
        erase pwell
    }
    magic::select clear
}

# names of the labels on the net of a rectangle {layer x1 y1 x2 y2} of top
proc guard::netof {top rect} {
    lassign $rect layer x1 y1 x2 y2
    load $top
    select top cell
    expand
    magic::select clear
    set x [format %.4fum [expr {($x1 + $x2) * 0.00025}]]
    set y [format %.4fum [expr {($y1 + $y2) * 0.00025}]]
    box values $x $y $x $y
    select net $layer
    set names [lsort -unique [lmap label [lindex [what -list] 1] {lindex $label 0}]]
    magic::select clear
    return $names
}

# report

proc guard::um {box} {
    return [join [lmap value $box {format %.3f [expr {$value * 0.0005}]}] " "]
}

proc guard::check {build} {
    variable cell
    variable net
    variable ptap
    variable ntap
    set layout [file join $build comparator.gds]
    if {![file readable $layout]} {
        error "cannot read $layout: no such file"
    }
    gds read $layout
    set tops [lsearch -all -inline -not -exact [cellname list top] "(UNNAMED)"]
    if {[llength $tops] != 1} {
        error "cannot read $layout: Magic found [expr {[llength $tops] ? "the top cells $tops" : "no cell"}] in it"
    }
    set top [lindex $tops 0]

    # every cell saved where the check reads it back
    set folder [file join $build guard_ring]
    file mkdir $folder
    file delete {*}[glob -nocomplain -directory $folder *.mag]
    set here [pwd]
    cd $folder
    writeall force {*}[lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
    cd $here

    set devices [devices $folder $top]
    puts "guard ring: read $layout, top cell $top, [dict size $devices] devices of $cell over\
        [um [draw::hull [dict values $devices]]] um"
    set found [rings [flat $folder $top $ptap] $devices]
    set rings [dict get $found rings]

    # no ring: say what stands in its place
    if {![dict size $rings]} {
        set other [dict get [rings [flat $folder $top $ntap] $devices] rings]
        if {[dict size $other]} {
            dict for {shape ring} $other {
                puts "guard ring: [dict get $ring layers] around [llength [dict get $ring in]] devices\
                    of $cell, outer edge [um [dict get $ring outer]] um"
            }
            error "guard ring of n+ tap, not p+: no p+ ring surrounds the devices of $cell"
        }
        foreach box [dict get $found open] {
            puts "guard ring: p+ tap over [um $box] um spans devices of $cell but is not closed"
        }
        if {[llength [dict get $found open]]} {
            error "guard ring open: the p+ tap around $cell has a gap"
        }
        error "guard ring missing: no p+ tap surrounds a device of $cell"
    }

    # each ring, its net and the devices it leaves out
    unwell
    set good 0
    set tied {}
    set whole 0
    set outside [dict keys $devices]
    dict for {shape ring} $rings {
        set names [netof $top [dict get $ring rect]]
        set out [dict get $ring out]
        puts "guard ring: p+ ring of [dict get $ring layers], closed, outer edge\
            [um [dict get $ring outer]] um, inner edge [um [dict get $ring inner]] um,\
            tied to [expr {[llength $names] ? [join $names {, }] : "no labelled net"}]"
        if {[llength $out]} {
            puts "guard ring: [llength $out] devices of $cell outside it: [join $out {, }]"
        } else {
            puts "guard ring: every device of $cell inside it"
            incr whole
            lappend tied {*}$names
            if {$names eq [list $net]} {
                incr good
            }
        }
        set outside [lmap name $outside {if {$name in $out} {set name} continue}]
    }
    if {$good} {
        puts "guard ring: pass"
        return
    }
    if {$whole} {
        set tied [lsort -unique $tied]
        error "guard ring tied to [expr {[llength $tied] ? [join $tied {, }] : "no labelled net"}], not $net"
    }
    if {[llength $outside]} {
        error "guard ring leaves devices of $cell outside: [join $outside {, }]"
    }
    error "guard ring leaves devices of $cell outside: no one ring surrounds them all"
}

# the layout is build/comparator/comparator.gds, or comparator.gds in
# PENGM_LAYOUT_OUT; a check that cannot run fails with status 1 as well
proc guard::run {} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set build [file join $root build comparator]
    if {[info exists ::env(PENGM_LAYOUT_OUT)] && $::env(PENGM_LAYOUT_OUT) ne ""} {
        set build [file normalize $::env(PENGM_LAYOUT_OUT)]
    }
    if {[catch {check $build} message]} {
        puts "guard ring check failed: $message"
        exit 1
    }
    quit -noprompt
}

guard::run
