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
    foreach low [lrange $branch 0 end-1] high [lrange $branch 1 end] {
        set a [lindex $low 4]
        set b [lindex $high 4]
        if {$gm_id >= $a && $gm_id <= $b} {
            set fraction [expr {$b == $a ? 0.0 : ($gm_id - $a) / ($b - $a)}]
            set x [lindex $low $index]
            return [expr {$x + $fraction * ([lindex $high $index] - $x)}]
        }
    }
    return [lindex $branch end $index]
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
    dict with options {}
    set branches [pengm::solver::table $name ${-corner} ${-temp} ${-vdd}]
    set index [lsearch -exact $pengm::table::device_columns $column]
    lassign [pengm::solver::bracket ${-l} $pengm::char::lengths l $request] l1 l2 wl
    lassign [pengm::solver::bracket ${-vsb} $pengm::char::source_bulk vsb $request] v1 v2 wv
    set values {}
    foreach vsb [list $v1 $v2] {
        set pair {}
        foreach l [list $l1 $l2] {
            set branch [dict get $branches [list [expr {double($vsb)}] [expr {double($l)}]]]
            lappend pair [pengm::solver::on_curve $branch $index ${-gm_id} $request]
        }
        lassign $pair a b
        lappend values [expr {$a + $wl * ($b - $a)}]
    }
    lassign $values a b
    return [expr {$a + $wv * ($b - $a)}]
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
