namespace eval pengm::solver {
    variable folder build/char
    variable tables {}
    variable columns {vgs id_w gm_gds ft cgg_w vth}
    variable defaults {-gm_id "" -l "" -vsb 0 -corner tt -temp 27 -vdd 3.3}

    # widest unit device that size hands out; wider requests become more units
    variable unit_width 5.0
}

proc pengm::solver::configure {char} {
    variable folder
    variable tables
    variable curves
    set folder $char
    set tables {}
    set curves {}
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
    foreach key {-gm_id -l -vsb -temp -vdd} {
        set value [dict get $options $key]
        if {$value ne "" && ![pengm::table::number $value]} {
            error "$request: $key '$value' is not a number"
        }
    }
    return $options
}

# the gm/ID branch of every (vsb, l) curve: from the highest vgs down to the
# first peak of gm/ID, ascending in gm/ID; the long devices' second rise at
# very low currents is left out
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
        lassign $row vgs vsb l
        dict lappend curves [list [expr {double($vsb)}] [expr {double($l)}]] $row
    }
    set branches [dict create]
    dict for {curve rows} $curves {
        set rows [lsort -real -decreasing -index 0 $rows]
        set branch {}
        set previous -1
        foreach row $rows {
            set gm_id [lindex $row 4]
            if {$gm_id <= $previous} {
                break
            }
            lappend branch $row
            set previous $gm_id
        }
        dict set branches $curve $branch
    }
    dict set tables $key $branches
    return $branches
}

# a column at a gm/ID on one curve, linear between the neighbouring points
proc pengm::solver::on_curve {branch index gm_id request} {
    set first [lindex $branch 0 4]
    set last [lindex $branch end 4]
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
        if {[lindex $branch $middle 4] <= $gm_id} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set a [lindex $branch $low 4]
    set b [lindex $branch $high 4]
    set fraction [expr {$b == $a ? 0.0 : ($gm_id - $a) / ($b - $a)}]
    set fraction [expr {min(1.0, max(0.0, $fraction))}]
    set x [lindex $branch $low $index]
    return [expr {$x + $fraction * ([lindex $branch $high $index] - $x)}]
}

# the grid points around a value and the weight of the upper one
proc pengm::solver::bracket {value grid name request} {
    set grid [lsort -real $grid]
    if {$value < [lindex $grid 0] - 1e-9 || $value > [lindex $grid end] + 1e-9} {
        error "$request: $name $value is outside the grid ([lindex $grid 0] to [lindex $grid end])"
    }
    foreach low [lrange $grid 0 end-1] high [lrange $grid 1 end] {
        if {abs($value - $low) < 1e-9} {
            return [list $low $low 0.0]
        }
        if {$value > $low && $value < $high - 1e-9} {
            return [list $low $high [expr {($value - $low) / ($high - $low)}]]
        }
    }
    return [list [lindex $grid end] [lindex $grid end] 0.0]
}

# the four curves around a point of length and vsb, with their weights
proc pengm::solver::neighbours {name options request} {
    dict with options {}
    set branches [table $name ${-corner} ${-temp} ${-vdd}]
    lassign [bracket ${-l} $pengm::char::lengths l $request] l1 l2 wl
    lassign [bracket ${-vsb} $pengm::char::source_bulk vsb $request] v1 v2 wv
    set curves {}
    foreach vsb [list $v1 $v2] weight_vsb [list [expr {1 - $wv}] $wv] {
        foreach l [list $l1 $l2] weight_l [list [expr {1 - $wl}] $wl] {
            lappend curves [dict get $branches [list [expr {double($vsb)}] [expr {double($l)}]]] \
                [expr {$weight_vsb * $weight_l}]
        }
    }
    return $curves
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

# width and unit count for a current at a gm/ID, with what those sizes give
proc pengm::size {device args} {
    set request "size $device $args"
    lassign [pengm::solver::take $args -id] current rest
    if {![pengm::table::number $current] || $current <= 0} {
        error "$request: -id '$current' is not a positive current"
    }
    set kit sky130A
    set l [pengm::kit::snap $kit [dict get [pengm::solver::options $request $rest] -l]]
    set gm_id [dict get [pengm::solver::options $request $rest] -gm_id]
    dict set rest -l $l
    set id_w [pengm::lookup $device id_w {*}$rest]
    set width [expr {$current / $id_w}]
    set units [expr {max(1, int(ceil($width / $pengm::solver::unit_width - 1e-9)))}]
    set w [pengm::kit::snap $kit [expr {$width / $units}]]
    set minimum [pengm::kit::get $kit min_w]
    if {$w < $minimum} {
        set w $minimum
    }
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
    set options [pengm::solver::options $request [concat $args -gm_id 1]]
    if {[dict get $options -l] eq ""} {
        error "$request: -l is missing"
    }
    set curves [pengm::solver::neighbours $name $options $request]
    set width [expr {[dict get $sizes -w] * [dict get $sizes -m]}]
    set current [dict get $sizes -id]
    set id_w [expr {$current / $width}]

    # id_w falls as gm/ID rises along every branch
    set low [tcl::mathfunc::max {*}[lmap {branch weight} $curves {lindex $branch 0 4}]]
    set high [tcl::mathfunc::min {*}[lmap {branch weight} $curves {lindex $branch end 4}]]
    set column [lsearch -exact $pengm::table::device_columns id_w]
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
    set options [pengm::solver::options $request [concat $rest -gm_id 1]]
    dict with options {}
    set index [lsearch -exact $pengm::table::device_columns $column]
    if {$index < 0} {
        error "$request: unknown column '$column'"
    }
    set name [pengm::solver::device_name $device]
    set rows [pengm::solver::full_curve $name ${-corner} ${-temp} ${-vdd} ${-l} $request]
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

# every row of one length at vsb 0, ascending in vgs; a length between grid
# points takes the nearer shorter one, which errs toward the stronger device
proc pengm::solver::full_curve {device corner temp vdd l request} {
    variable folder
    variable curves
    lassign [bracket $l $pengm::char::lengths l $request] l1
    set key [list $device $corner $temp $vdd $l1]
    if {[info exists curves] && [dict exists $curves $key]} {
        return [dict get $curves $key]
    }
    set path [file join $folder $corner ${device}_${temp}C_${vdd}V.tsv]
    set rows {}
    foreach row [dict get [pengm::table::device $path sky130A $device $corner] rows] {
        if {[lindex $row 1] == 0 && abs([lindex $row 2] - $l1) < 1e-9} {
            lappend rows $row
        }
    }
    set rows [lsort -real -index 0 $rows]
    dict set curves $key $rows
    return $rows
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
    set options [pengm::solver::options $request [concat $args -gm_id 1]]
    dict with options {}
    set name [pengm::solver::device_name $device]
    set rows [pengm::solver::full_curve $name ${-corner} ${-temp} ${-vdd} ${-l} $request]
    if {[lindex $rows 0 0] > 1e-9} {
        return [lindex $rows 0 3]
    }
    return [pengm::at_vgs $device id_w -vgs 0 {*}$args]
}

# the lowest gate voltage that the sweep kept at a length, the device just on
proc pengm::solver::first_vgs {device l options} {
    set options [options "first_vgs $device" [concat $options -gm_id 1]]
    dict with options {}
    return [lindex [full_curve [device_name $device] ${-corner} ${-temp} ${-vdd} $l "first_vgs $device"] 0 0]
}
