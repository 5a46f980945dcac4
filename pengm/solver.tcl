namespace eval pengm::solver {
    variable folder build/char
    variable tables {}
    variable columns {vgs id_w gm_gds ft cgg_w vth}
    variable defaults {-gm_id "" -l "" -vsb 0 -w 10 -corner tt -temp 27 -vdd 3.3}

    # widest unit device that size hands out; wider requests become more units
    variable unit_width 5.0
}

proc pengm::solver::configure {char} {
    variable folder
    variable tables
    set folder $char
    set tables {}
}

proc pengm::solver::device_name {device} {
    foreach {prefix name} $pengm::char::devices {
        if {$device eq $prefix || $device eq $name} {
            return $name
        }
    }
    error "unknown device '$device' (known: [join [dict values $pengm::char::devices] {, }])"
}

# one option taken out of a list of options: its value and the rest
proc pengm::solver::take {arguments option} {
    set found ""
    set rest {}
    foreach {key value} $arguments {
        if {$key eq $option} {
            set found $value
        } else {
            lappend rest $key $value
        }
    }
    return [list $found $rest]
}

proc pengm::solver::options {request arguments} {
    variable defaults
    if {[llength $arguments] % 2} {
        error "$request: options come in pairs"
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "$request: unknown option '$key'"
        }
        dict set options $key $value
    }
    foreach key {-gm_id -l -vsb -w -temp -vdd} {
        set value [dict get $options $key]
        if {$value ne "" && ![pengm::table::number $value]} {
            error "$request: $key '$value' is not a number"
        }
    }
    return $options
}

proc pengm::solver::column {name} {
    return [lsearch -exact $pengm::table::device_columns $name]
}

# the curves of one table by (vsb, w, l), read once: each one whole and
# ascending in vgs, and its gm/ID branch, from the highest vgs down to the
# first peak of gm/ID, ascending in gm/ID; the long devices' second rise at
# very low currents is left out of the branch
proc pengm::solver::table {device corner temp vdd} {
    variable folder
    variable tables
    set key [list $device $corner $temp $vdd]
    if {[dict exists $tables $key]} {
        return [dict get $tables $key]
    }
    set path [file join $folder $corner ${device}_${temp}C_${vdd}V.tsv]
    set table [pengm::table::device $path sky130A $device $corner]
    set curves [dict create]
    foreach row [dict get $table rows] {
        lassign $row vgs vsb l w
        dict lappend curves [list [expr {double($vsb)}] [expr {double($w)}] [expr {double($l)}]] $row
    }
    set index [column gm_id]
    set whole [dict create]
    set branches [dict create]
    dict for {curve rows} $curves {
        set rows [lsort -real -decreasing -index 0 $rows]
        dict set whole $curve [lreverse $rows]
        set branch {}
        set previous -1
        foreach row $rows {
            set gm_id [lindex $row $index]
            if {$gm_id <= $previous} {
                break
            }
            lappend branch $row
            set previous $gm_id
        }
        dict set branches $curve $branch
    }
    set result [dict create path $path whole $whole branches $branches]
    dict set tables $key $result
    return $result
}

# a column at a gm/ID on one curve, linear between the neighbouring points
proc pengm::solver::on_curve {branch index gm_id request} {
    set at [column gm_id]
    set first [lindex $branch 0 $at]
    set last [lindex $branch end $at]
    if {$gm_id > $last + 1e-12} {
        error "$request: gm/ID $gm_id is above the largest of the table ([format %.3g $last])"
    }
    if {$gm_id < $first - 1e-12} {
        error "$request: gm/ID $gm_id is below the smallest of the table ([format %.3g $first])"
    }
    set low 0
    set high [expr {[llength $branch] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $branch $middle $at] <= $gm_id} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set a [lindex $branch $low $at]
    set b [lindex $branch $high $at]
    set fraction [expr {$b == $a ? 0.0 : ($gm_id - $a) / ($b - $a)}]
    set fraction [expr {min(1.0, max(0.0, $fraction))}]
    set x [lindex $branch $low $index]
    return [expr {$x + $fraction * ([lindex $branch $high $index] - $x)}]
}

# the grid points around a value and the weight of the upper one, linear in
# the value or, for widths, in its reciprocal
proc pengm::solver::bracket {value grid name request {reciprocal 0}} {
    set grid [lsort -real $grid]
    if {$value < [lindex $grid 0] - 1e-9 || $value > [lindex $grid end] + 1e-9} {
        error "$request: $name $value is outside the grid ([lindex $grid 0] to [lindex $grid end])"
    }
    foreach low [lrange $grid 0 end-1] high [lrange $grid 1 end] {
        if {abs($value - $low) < 1e-9} {
            return [list $low $low 0.0]
        }
        if {$value > $low && $value < $high - 1e-9} {
            if {$reciprocal} {
                return [list $low $high [expr {(1.0 / $low - 1.0 / $value) / (1.0 / $low - 1.0 / $high)}]]
            }
            return [list $low $high [expr {($value - $low) / ($high - $low)}]]
        }
    }
    return [list [lindex $grid end] [lindex $grid end] 0.0]
}

# grid points of vsb and finger width around a request, and their weights
proc pengm::solver::points {options request} {
    dict with options {}
    lassign [bracket ${-vsb} $pengm::char::source_bulk vsb $request] v1 v2 wv
    lassign [bracket ${-w} $pengm::char::widths w $request 1] w1 w2 ww
    set points {}
    foreach vsb [list $v1 $v2] weight_vsb [list [expr {1 - $wv}] $wv] {
        foreach w [list $w1 $w2] weight_w [list [expr {1 - $ww}] $ww] {
            lappend points [list [expr {double($vsb)}] [expr {double($w)}]] [expr {$weight_vsb * $weight_w}]
        }
    }
    return $points
}

# the eight branches around a point of vsb, width and length, with their weights
proc pengm::solver::neighbours {name options request} {
    dict with options {}
    set table [table $name ${-corner} ${-temp} ${-vdd}]
    lassign [bracket ${-l} $pengm::char::lengths l $request] l1 l2 wl
    set curves {}
    foreach {point weight} [points $options $request] {
        foreach l [list $l1 $l2] weight_l [list [expr {1 - $wl}] $wl] {
            lappend curves [curve $table branches [list {*}$point $l] $request] [expr {$weight * $weight_l}]
        }
    }
    return $curves
}

# one curve of a table by vsb, w and l
proc pengm::solver::curve {table kind point request} {
    set key [lmap value $point {expr {double($value)}}]
    if {![dict exists $table $kind $key]} {
        lassign $point vsb w l
        error "$request: [dict get $table path] has no rows at vsb $vsb, w $w, l $l"
    }
    return [dict get $table $kind $key]
}

proc pengm::solver::blend {curves index gm_id request} {
    set value 0.0
    foreach {branch weight} $curves {
        set value [expr {$value + $weight * [on_curve $branch $index $gm_id $request]}]
    }
    return $value
}

proc pengm::lookup {device column args} {
    set request "lookup $device $column $args"
    if {$column ni $pengm::solver::columns} {
        error "$request: unknown column '$column' (known: [join $pengm::solver::columns {, }])"
    }
    set name [pengm::solver::device_name $device]
    set options [pengm::solver::options $request $args]
    foreach key {-gm_id -l} {
        if {[dict get $options $key] eq ""} {
            error "$request: $key is missing"
        }
    }
    set curves [pengm::solver::neighbours $name $options $request]
    set index [lsearch -exact $pengm::table::device_columns $column]
    return [pengm::solver::blend $curves $index [dict get $options -gm_id] $request]
}

# width and unit count for a current at a gm/ID, with what those sizes give.
# id_w depends on the finger width, so the width is found again at the finger
# width of each pass, starting at 10 um, until it moves by no more than the
# sizing grid; the passes close in from both sides, one grid step apart at last
proc pengm::size {device args} {
    set request "size $device $args"
    lassign [pengm::solver::take $args -id] current rest
    if {![pengm::table::number $current] || $current <= 0} {
        error "$request: -id '$current' is not a positive current"
    }
    set options [pengm::solver::options $request $rest]
    if {[lindex [pengm::solver::take $rest -w] 0] ne ""} {
        error "$request: size finds the width, so -w is not an option of it"
    }
    set kit sky130A
    set l [pengm::kit::snap $kit [dict get $options -l]]
    set gm_id [dict get $options -gm_id]
    dict set rest -l $l
    set minimum [pengm::kit::get $kit min_w]
    set grid [pengm::kit::get $kit grid]
    set w 10
    set widths {}
    while {1} {
        dict set rest -w $w
        set id_w [pengm::lookup $device id_w {*}$rest]
        set width [expr {$current / $id_w}]
        set units [expr {max(1, int(ceil($width / $pengm::solver::unit_width - 1e-9)))}]
        set found [expr {max($minimum, [pengm::kit::snap $kit [expr {$width / $units}]])}]
        lappend widths $found
        set step [expr {abs($found - $w)}]
        set w $found
        if {$step < $grid + 1e-9} {
            break
        }
        if {[llength $widths] == 8} {
            error "$request: the finger width does not settle in eight passes ([join $widths {, }] um)"
        }
    }
    dict set rest -w $w
    set total [expr {$w * $units}]
    set gm [expr {$gm_id * $current}]
    return [dict create w $w l $l m $units gm $gm \
        gds [expr {$gm / [pengm::lookup $device gm_gds {*}$rest]}] \
        cgg [expr {$total * [pengm::lookup $device cgg_w {*}$rest]}] \
        vgs [pengm::lookup $device vgs {*}$rest]]
}

# the shortest grid length whose gm/gds reaches the target at a gm/ID
proc pengm::length {device args} {
    set request "length $device $args"
    lassign [pengm::solver::take $args -gm_gds] target rest
    if {![pengm::table::number $target] || $target <= 0} {
        error "$request: -gm_gds '$target' is not a positive ratio"
    }
    foreach l [lsort -real $pengm::char::lengths] {
        if {[catch {pengm::lookup $device gm_gds {*}$rest -l $l} ratio]} {
            continue
        }
        if {$ratio >= $target} {
            return $l
        }
    }
    error "$request: no length of the grid reaches gm/gds $target"
}

# offset tolerances of the two-step converter from its numbers: the coarse
# step and its half with the redundant bit, the fine LSB without it, and the
# SAR LSB over its own span
proc pengm::budget {{converter {}}} {
    set numbers [dict merge {range 1.2 references 16 bits 11 sar_bits 8 sar_span 0.15} $converter]
    dict for {key value} $numbers {
        if {![pengm::table::number $value] || $value <= 0} {
            error "budget: $key '$value' is not a positive number"
        }
    }
    dict with numbers {}
    set step [expr {$range / $references}]
    return [dict create step_mv [expr {1000.0 * $step}] \
        tolerance_mv [expr {500.0 * $step}] \
        lsb_mv [expr {1000.0 * $range / 2 ** $bits}] \
        sar_lsb_mv [expr {1000.0 * $sar_span / 2 ** $sar_bits}]]
}

# a device of given sizes carrying a current: the gm/ID at which its id_w is
# met, found by bisection along the branch, and what that point gives
proc pengm::operate {device args} {
    set request "operate $device $args"
    set sizes {}
    foreach key {-w -m -id} {
        lassign [pengm::solver::take $args $key] value args
        if {![pengm::table::number $value] || $value <= 0} {
            error "$request: $key '$value' is not a positive number"
        }
        dict set sizes $key $value
    }
    set name [pengm::solver::device_name $device]
    set options [pengm::solver::options $request [concat $args -gm_id 1 -w [dict get $sizes -w]]]
    if {[dict get $options -l] eq ""} {
        error "$request: -l is missing"
    }
    set curves [pengm::solver::neighbours $name $options $request]
    set width [expr {[dict get $sizes -w] * [dict get $sizes -m]}]
    set current [dict get $sizes -id]
    set id_w [expr {$current / $width}]

    # id_w falls as gm/ID rises along every branch
    set at [pengm::solver::column gm_id]
    set low [tcl::mathfunc::max {*}[lmap {branch weight} $curves {lindex $branch 0 $at}]]
    set high [tcl::mathfunc::min {*}[lmap {branch weight} $curves {lindex $branch end $at}]]
    set column [pengm::solver::column id_w]
    set at_low [pengm::solver::blend $curves $column $low $request]
    set at_high [pengm::solver::blend $curves $column $high $request]
    if {$id_w > $at_low || $id_w < $at_high} {
        error "$request: [format %.3g $id_w] A/um is outside the table ([format %.3g $at_high] to [format %.3g $at_low])"
    }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[pengm::solver::blend $curves $column $middle $request] > $id_w} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set gm_id [expr {($low + $high) / 2}]
    set gm [expr {$gm_id * $current}]
    set result [dict create gm_id $gm_id gm $gm]
    foreach column {gm_gds cgg_w vgs vth} {
        set index [lsearch -exact $pengm::table::device_columns $column]
        dict set result $column [pengm::solver::blend $curves $index $gm_id $request]
    }
    dict set result gds [expr {$gm / [dict get $result gm_gds]}]
    dict set result cgg [expr {$width * [dict get $result cgg_w]}]
    return $result
}

# a column at a gate voltage, for switches and latch devices that are driven
# rail to rail rather than biased at a gm/ID
proc pengm::at_vgs {device column args} {
    set request "at_vgs $device $column $args"
    lassign [pengm::solver::take $args -vgs] vgs rest
    if {![pengm::table::number $vgs]} {
        error "$request: -vgs '$vgs' is not a number"
    }
    set index [pengm::solver::column $column]
    if {$index < 0} {
        error "$request: unknown column '$column'"
    }
    set value 0.0
    foreach {rows weight} [pengm::solver::full_curves $device $rest $request] {
        set value [expr {$value + $weight * [pengm::solver::at_vgs_on $rows $index $vgs $request]}]
    }
    return $value
}

proc pengm::solver::at_vgs_on {rows index vgs request} {
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$vgs < $first - 1e-9 || $vgs > $last + 1e-9} {
        error "$request: vgs $vgs is outside the sweep ($first to $last)"
    }
    foreach low [lrange $rows 0 end-1] high [lrange $rows 1 end] {
        set a [lindex $low 0]
        set b [lindex $high 0]
        if {$vgs >= $a && $vgs <= $b} {
            set fraction [expr {($vgs - $a) / ($b - $a)}]
            set x [lindex $low $index]
            return [expr {$x + $fraction * ([lindex $high $index] - $x)}]
        }
    }
    return [lindex $rows end $index]
}

# the whole curves around a request of vsb and width, each ascending in vgs,
# with their weights; a length between grid points takes the nearer shorter
# one, which errs toward the stronger device
proc pengm::solver::full_curves {device arguments request} {
    set options [options $request [concat $arguments -gm_id 1]]
    dict with options {}
    if {${-l} eq ""} {
        error "$request: -l is missing"
    }
    set table [table [device_name $device] ${-corner} ${-temp} ${-vdd}]
    lassign [bracket ${-l} $pengm::char::lengths l $request] l1
    set curves {}
    foreach {point weight} [points $options $request] {
        lappend curves [curve $table whole [list {*}$point $l1] $request] $weight
    }
    return $curves
}

# drain-current noise per ampere of drain current: the white density (A2/Hz)
# and the flicker coefficient (A2, density times frequency), bilinear in
# gm/ID and length on the noise table's grid at one of its temperatures
proc pengm::noise {device args} {
    set folder $pengm::solver::folder
    set request "noise $device $args"
    set name [pengm::solver::device_name $device]
    set options [pengm::solver::options $request $args]
    dict with options {}
    foreach key {-gm_id -l} {
        if {[dict get $options $key] eq ""} {
            error "$request: $key is missing"
        }
    }
    if {${-vsb} != 0 || ${-w} != $pengm::char::width} {
        error "$request: the noise table holds $pengm::char::width um devices at vsb 0 only"
    }
    set path [file join $folder ${-corner} ${name}_noise.tsv]
    set table [pengm::table::noise $path sky130A $name ${-corner}]
    set points [dict create]
    set gm_ids {}
    foreach row [dict get $table rows] {
        lassign $row temp l gm_id vgs id_w low high
        if {$temp != ${-temp}} {
            continue
        }
        set current [expr {$id_w * $pengm::char::width}]
        dict set points [list [expr {double($l)}] [expr {double($gm_id)}]] \
            [list [expr {$high / $current}] [expr {($low - $high) * 1e4 / $current}]]
        lappend gm_ids $gm_id
    }
    if {![dict size $points]} {
        error "$request: $path has no rows at ${-temp} C"
    }
    lassign [pengm::solver::bracket ${-l} $pengm::char::lengths l $request] l1 l2 wl
    lassign [pengm::solver::bracket ${-gm_id} [lsort -unique -real $gm_ids] gm/ID $request] g1 g2 wg
    set result {0.0 0.0}
    foreach l [list $l1 $l2] weight_l [list [expr {1 - $wl}] $wl] {
        foreach gm_id [list $g1 $g2] weight_g [list [expr {1 - $wg}] $wg] {
            set key [list [expr {double($l)}] [expr {double($gm_id)}]]
            if {![dict exists $points $key]} {
                error "$request: $path has no point at l $l, gm/ID $gm_id, ${-temp} C"
            }
            set weight [expr {$weight_l * $weight_g}]
            set result [lmap value $result point [dict get $points $key] {
                expr {$value + $weight * $point}
            }]
        }
    }
    return [dict create white [lindex $result 0] flicker [lindex $result 1]]
}

# off-state current per um at vgs = 0; where the sweep drops the rows below
# its floor, the first kept row bounds it from above
proc pengm::leakage {device args} {
    set request "leakage $device $args"
    set index [pengm::solver::column id_w]
    set value 0.0
    foreach {rows weight} [pengm::solver::full_curves $device $args $request] {
        if {[lindex $rows 0 0] > 1e-9} {
            set leak [lindex $rows 0 $index]
        } else {
            set leak [pengm::solver::at_vgs_on $rows $index 0 $request]
        }
        set value [expr {$value + $weight * $leak}]
    }
    return $value
}

# the lowest gate voltage that the sweep kept at a length on every curve
# around the request, the device just on
proc pengm::solver::first_vgs {device l options} {
    set value 0.0
    foreach {rows weight} [full_curves $device [concat $options -l $l] "first_vgs $device"] {
        set value [expr {max($value, [lindex $rows 0 0])}]
    }
    return $value
}
