package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

pengm::solver::configure [file join $root build char]

proc refused {script} {
    catch {uplevel 1 $script} message
    return $message
}

# a point of the noise table, where ngspice itself found the gate voltage
proc noise_point {corner device temp l gm_id} {
    set name [pengm::solver::device_name $device]
    set table [pengm::table::noise [file join $::root build char $corner ${name}_noise.tsv] sky130A $name $corner]
    foreach row [dict get $table rows] {
        lassign $row row_temp row_l row_gm_id vgs id_w
        if {$row_temp == $temp && $row_l == $l && $row_gm_id == $gm_id} {
            return [list $vgs $id_w]
        }
    }
    error "no noise point at $temp C, l $l, gm/ID $gm_id"
}

test solver-lookup-1 {id_w and vgs against the points that ngspice found for the noise table} -body {
    set result {}
    foreach {corner device temp vdd l gm_id} {tt nfet 27 3.3 1 10 tt pfet 27 3.3 2 15 ss nfet 125 3.3 4 10} {
        lassign [noise_point $corner $device $temp $l $gm_id] vgs id_w
        set options [list -gm_id $gm_id -l $l -corner $corner -temp $temp -vdd $vdd]
        lappend result [expr {abs([pengm::lookup $device id_w {*}$options] / $id_w - 1) < 0.01}] \
            [expr {abs([pengm::lookup $device vgs {*}$options] - $vgs) < 0.002}]
    }
    set result
} -result {1 1 1 1 1 1}

test solver-lookup-2 {halfway between two lengths gives the mean of both} -body {
    set a [pengm::lookup nfet gm_gds -gm_id 8 -l 1]
    set b [pengm::lookup nfet gm_gds -gm_id 8 -l 1.5]
    expr {abs([pengm::lookup nfet gm_gds -gm_id 8 -l 1.25] - ($a + $b) / 2) < 1e-9 * $a}
} -result 1

test solver-lookup-3 {halfway between two source-bulk voltages gives the mean of both} -body {
    set a [pengm::lookup pfet vth -gm_id 12 -l 1 -vsb 0.5]
    set b [pengm::lookup pfet vth -gm_id 12 -l 1 -vsb 1.0]
    expr {abs([pengm::lookup pfet vth -gm_id 12 -l 1 -vsb 0.75] - ($a + $b) / 2) < 1e-9}
} -result 1

test solver-lookup-4 {the threshold rises with source-bulk voltage} -body {
    expr {[pengm::lookup nfet vth -gm_id 10 -l 2 -vsb 1.0] > [pengm::lookup nfet vth -gm_id 10 -l 2] + 0.1}
} -result 1

test solver-refuse-1 {a gm/ID above the table's largest} -body {
    refused {pengm::lookup nfet id_w -gm_id 40 -l 1}
} -match glob -result {lookup nfet id_w -gm_id 40 -l 1: gm/ID 40 is above the largest of the table (*)}

test solver-refuse-2 {a length just past either end of the grid} -body {
    list [refused {pengm::lookup nfet id_w -gm_id 10 -l 8.01}] [refused {pengm::lookup nfet id_w -gm_id 10 -l 0.49}]
} -result {{lookup nfet id_w -gm_id 10 -l 8.01: l 8.01 is outside the grid (0.5 to 8)} {lookup nfet id_w -gm_id 10 -l 0.49: l 0.49 is outside the grid (0.5 to 8)}}

test solver-refuse-3 {a source-bulk voltage just past the grid} -body {
    refused {pengm::lookup pfet id_w -gm_id 10 -l 1 -vsb 1.51}
} -result {lookup pfet id_w -gm_id 10 -l 1 -vsb 1.51: vsb 1.51 is outside the grid (0 to 1.5)}

test solver-refuse-4 {an unknown column, a device of no kit here, a garbled value, a missing option} -body {
    list [refused {pengm::lookup nfet beta -gm_id 10 -l 1}] \
        [refused {pengm::lookup nokit id_w -gm_id 10 -l 1}] \
        [refused {pengm::lookup nfet id_w -gm_id ten -l 1}] \
        [refused {pengm::lookup nfet id_w -l 1}]
} -match glob -result {{*unknown column 'beta'*} {unknown device 'nokit'*} {*-gm_id 'ten' is not a number} {*-gm_id is missing}}

test solver-refuse-5 {a temperature that has no table} -body {
    refused {pengm::lookup nfet id_w -gm_id 10 -l 1 -temp 85}
} -match glob -result {*nfet_g5v0d10v5_85C_3.3V.tsv: cannot read the table}

test solver-size-1 {width from the current over id_w, gm from gm/ID times the current} -body {
    set size [pengm::size nfet -gm_id 10 -id 2e-6 -l 1]
    set width [expr {2e-6 / [pengm::lookup nfet id_w -gm_id 10 -l 1]}]
    list [expr {abs([dict get $size w] * [dict get $size m] - $width) <= 0.01}] \
        [expr {abs([dict get $size gm] - 2e-5) < 1e-12}]
} -result {1 1}

test solver-size-2 {a wide device is split into units of at most 5 um} -body {
    set size [pengm::size pfet -gm_id 18 -id 4e-6 -l 0.5]
    list [dict get $size m] [expr {[dict get $size w] <= 5.0}]
} -match regexp -result {^[2-9] 1$}

test solver-size-3 {a width below the kit minimum comes out at the minimum} -body {
    dict get [pengm::size nfet -gm_id 4 -id 1e-7 -l 1] w
} -result 0.42

test solver-size-4 {the sized device in a deck of its own carries the current at the solver's gate voltage} -body {
    set size [pengm::size nfet -gm_id 12 -id 1.5e-6 -l 2]
    set channel [open [file join $here cases solver_point.spice] r]
    set text [read $channel]
    close $channel
    set folder [file join $root build tests solver]
    file mkdir $folder
    set deck [file join $folder solver_point.spice]
    set channel [open $deck w]
    puts -nonewline $channel [string map [list "width=1 length=1 units=1 gate=1" \
        "width=[dict get $size w] length=[dict get $size l] units=[dict get $size m] gate=[dict get $size vgs]"] $text]
    close $channel
    set output [exec tclsh [file join $root bin pengm] spice $deck 2>@1]
    regexp -line {^current = (\S+)} $output -> current
    regexp -line {^gm_id = (\S+)} $output -> gm_id
    list [expr {abs($current / 1.5e-6 - 1) < 0.03}] [expr {abs($gm_id / 12 - 1) < 0.03}]
} -result {1 1}

test solver-length-1 {the shortest length that reaches gm/gds, just inside and just past a grid length} -body {
    set at_one [pengm::lookup nfet gm_gds -gm_id 10 -l 1]
    list [pengm::length nfet -gm_id 10 -gm_gds [expr {$at_one * 0.999}]] \
        [pengm::length nfet -gm_id 10 -gm_gds [expr {$at_one * 1.001}]]
} -result {1 1.5}

test solver-length-2 {a gm/gds that no length reaches} -body {
    refused {pengm::length nfet -gm_id 10 -gm_gds 1e6}
} -match glob -result {*no length of the grid reaches gm/gds 1e6}

# 1.2 V over 16 references, half a step with the redundant bit, 1.2 V / 2048,
# and 150 mV over 256 codes
test solver-budget-1 {the converter's tolerances against the hand values} -body {
    set budget [pengm::budget]
    list [dict get $budget step_mv] [dict get $budget tolerance_mv] \
        [format %.2f [dict get $budget lsb_mv]] [format %.2f [dict get $budget sar_lsb_mv]]
} -result {75.0 37.5 0.59 0.59}

test solver-budget-2 {a garbled converter number is refused} -body {
    refused {pengm::budget {references sixteen}}
} -result {budget: references 'sixteen' is not a positive number}

cleanupTests
