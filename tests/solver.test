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
    refused {pengm::lookup pfet id_w -gm_id 10 -l 1 -vsb 2.51}
} -result {lookup pfet id_w -gm_id 10 -l 1 -vsb 2.51: vsb 2.51 is outside the grid (0 to 2.5)}

# a pair in the vdd well sees 2.2 V at 3.6 V and a 0.3 V input
test solver-vsb-1 {a lookup at 2.5 V of source-bulk voltage, the grid's edge, and at 2.6 V past it} -body {
    list [expr {[pengm::lookup pfet vth -gm_id 10 -l 1 -vsb 2.5] > [pengm::lookup pfet vth -gm_id 10 -l 1 -vsb 2.0]}] \
        [refused {pengm::lookup pfet vth -gm_id 10 -l 1 -vsb 2.6}]
} -result {1 {lookup pfet vth -gm_id 10 -l 1 -vsb 2.6: vsb 2.6 is outside the grid (0 to 2.5)}}

test solver-vsb-2 {no procedure reads a source-bulk voltage past the grid as the edge} -body {
    list [refused {pengm::operate pfet -w 1 -l 1 -m 1 -id 1e-6 -vsb 2.6}] \
        [refused {pengm::at_vgs pfet id_w -vgs 1.5 -l 1 -vsb 2.6}] \
        [refused {pengm::leakage pfet -l 1 -vsb 2.6}] \
        [refused {pengm::size pfet -gm_id 10 -id 1e-6 -l 1 -vsb 2.6}] \
        [refused {pengm::solver::first_vgs pfet 1 {-vsb 2.6}}]
} -match glob -result {{operate pfet * vsb 2.6 is outside the grid (0 to 2.5)} {at_vgs pfet id_w * vsb 2.6 is outside the grid (0 to 2.5)} {leakage pfet * vsb 2.6 is outside the grid (0 to 2.5)} {lookup pfet id_w * vsb 2.6 is outside the grid (0 to 2.5)} {first_vgs pfet: vsb 2.6 is outside the grid (0 to 2.5)}}

test solver-width-1 {a finger width just below 0.42 um and just above 10 um} -body {
    list [refused {pengm::lookup nfet vgs -gm_id 10 -l 4 -w 0.41}] [refused {pengm::lookup nfet vgs -gm_id 10 -l 4 -w 10.01}]
} -result {{lookup nfet vgs -gm_id 10 -l 4 -w 0.41: w 0.41 is outside the grid (0.42 to 10)} {lookup nfet vgs -gm_id 10 -l 4 -w 10.01: w 10.01 is outside the grid (0.42 to 10)}}

test solver-width-2 {no procedure reads a width past the grid as the edge} -body {
    list [refused {pengm::operate nfet -w 0.41 -l 4 -m 1 -id 1e-6}] \
        [refused {pengm::operate nfet -w 12 -l 4 -m 1 -id 1e-6}] \
        [refused {pengm::at_vgs nfet id_w -vgs 1.5 -l 4 -w 0.41}] \
        [refused {pengm::leakage nfet -l 4 -w 10.01}] \
        [refused {pengm::solver::first_vgs nfet 4 {-w 0.41}}]
} -match glob -result {{*w 0.41 is outside the grid (0.42 to 10)} {*w 12 is outside the grid (0.42 to 10)} {at_vgs nfet id_w *w 0.41 is outside*} {leakage nfet *w 10.01 is outside*} {first_vgs nfet: w 0.41 is outside*}}

# 1/W is 1 at 1 um, 0.5 at 2 um and 0.1 at 10 um, so at 2 um the 10 um
# table weighs (1 - 0.5) / (1 - 0.1) = 5/9 and the 1 um table 4/9
test solver-width-3 {between two widths the lookup is linear in 1/W} -body {
    set narrow [pengm::lookup nfet id_w -gm_id 10 -l 4 -w 1]
    set wide [pengm::lookup nfet id_w -gm_id 10 -l 4 -w 10]
    set between [pengm::lookup nfet id_w -gm_id 10 -l 4 -w 2]
    set narrow_id [pengm::at_vgs nfet id_w -vgs 1.2 -l 4 -w 1]
    set wide_id [pengm::at_vgs nfet id_w -vgs 1.2 -l 4 -w 10]
    list [expr {abs($between / ((4.0 * $narrow + 5.0 * $wide) / 9) - 1) < 1e-9}] \
        [expr {abs($narrow / $wide - 1) > 0.05}] \
        [expr {abs([pengm::at_vgs nfet id_w -vgs 1.2 -l 4 -w 2] / ((4.0 * $narrow_id + 5.0 * $wide_id) / 9) - 1) < 1e-9}] \
        [expr {abs($narrow_id / $wide_id - 1) > 0.05}]
} -result {1 1 1 1}

test solver-width-4 {the noise table holds 10 um devices at zero source-bulk voltage only} -body {
    list [refused {pengm::noise nfet -gm_id 10 -l 2 -w 1}] [refused {pengm::noise nfet -gm_id 10 -l 2 -vsb 0.5}]
} -result {{noise nfet -gm_id 10 -l 2 -w 1: the noise table holds 10 um devices at vsb 0 only} {noise nfet -gm_id 10 -l 2 -vsb 0.5: the noise table holds 10 um devices at vsb 0 only}}

test solver-refuse-4 {an unknown column, a device of no kit here, a garbled value, a missing option} -body {
    list [refused {pengm::lookup nfet beta -gm_id 10 -l 1}] \
        [refused {pengm::lookup nokit id_w -gm_id 10 -l 1}] \
        [refused {pengm::lookup nfet id_w -gm_id ten -l 1}] \
        [refused {pengm::lookup nfet id_w -l 1}]
} -match glob -result {{*unknown column 'beta'*} {unknown device 'nokit'*} {*-gm_id 'ten' is not a number} {*-gm_id is missing}}

test solver-refuse-5 {a temperature that has no table} -body {
    refused {pengm::lookup nfet id_w -gm_id 10 -l 1 -temp 85}
} -match glob -result {*nfet_g5v0d10v5_85C_3.3V.tsv: cannot read the table}

test solver-size-1 {width from the current over id_w at the finger width found, gm from gm/ID times the current} -body {
    set size [pengm::size nfet -gm_id 10 -id 2e-6 -l 1]
    set width [expr {2e-6 / [pengm::lookup nfet id_w -gm_id 10 -l 1 -w [dict get $size w]]}]
    list [expr {abs([dict get $size w] * [dict get $size m] - $width) <= 0.01}] \
        [expr {abs([dict get $size gm] - 2e-5) < 1e-12}] \
        [expr {abs([dict get $size vgs] - [pengm::lookup nfet vgs -gm_id 10 -l 1 -w [dict get $size w]]) < 1e-12}]
} -result {1 1 1}

test solver-size-5 {a narrow device is sized from the narrow tables, not the 10 um one} -body {
    set size [pengm::size nfet -gm_id 6 -id 1e-6 -l 4]
    set wide [expr {1e-6 / [pengm::lookup nfet id_w -gm_id 6 -l 4 -w 10]}]
    list [expr {[dict get $size w] < 2}] [expr {abs([dict get $size w] - $wide) > 0.02}]
} -result {1 1}

test solver-size-6 {size finds the width itself} -body {
    refused {pengm::size nfet -gm_id 10 -id 2e-6 -l 1 -w 1}
} -result {size nfet -gm_id 10 -id 2e-6 -l 1 -w 1: size finds the width, so -w is not an option of it}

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

# the sized nfet deck at a gate voltage, its current and gm/ID
proc point_deck {width length units gate} {
    set channel [open [file join $::here cases solver_point.spice] r]
    set text [read $channel]
    close $channel
    set folder [file join $::root build tests solver]
    file mkdir $folder
    set deck [file join $folder solver_point_[pid].spice]
    set channel [open $deck w]
    puts -nonewline $channel [string map [list "width=1 length=1 units=1 gate=1" \
        "width=$width length=$length units=$units gate=$gate"] $text]
    close $channel
    set output [exec tclsh [file join $::root bin pengm] spice $deck 2>@1]
    regexp -line {^current = (\S+)} $output -> current
    regexp -line {^gm_id = (\S+)} $output -> gm_id
    return [list $current $gm_id]
}

test solver-operate-1 {a device of given sizes at a current: the gate voltage found gives that current in a deck of its own} -body {
    set point [pengm::operate nfet -w 5 -l 2 -m 2 -id 20e-6]
    lassign [point_deck 5 2 2 [dict get $point vgs]] current gm_id
    list [expr {abs($current / 20e-6 - 1) < 0.03}] [expr {abs($gm_id / [dict get $point gm_id] - 1) < 0.03}]
} -result {1 1}

# at the gate voltage where a 10 um device carries 2 uA per um, a 1 um device
# carries 1.88 uA (tt), so this holds only on the table of its own width
test solver-operate-4 {a narrow device at the solver's gate voltage carries its current within 3 percent} -body {
    set point [pengm::operate nfet -w 1 -l 2 -m 1 -id 2e-6]
    lassign [point_deck 1 2 1 [dict get $point vgs]] current gm_id
    expr {abs($current / 2e-6 - 1) < 0.03}
} -result 1

test solver-operate-2 {operate inverts size: the gm/ID that size was asked for comes back} -body {
    set size [pengm::size pfet -gm_id 12 -id 1e-6 -l 1]
    set point [pengm::operate pfet -w [dict get $size w] -l 1 -m [dict get $size m] -id 1e-6]
    expr {abs([dict get $point gm_id] / 12 - 1) < 0.01}
} -result 1

test solver-operate-3 {a current beyond the table and a garbled width are refused} -body {
    list [refused {pengm::operate nfet -w 1 -l 1 -m 1 -id 1}] [refused {pengm::operate nfet -w x -l 1 -m 1 -id 1e-6}]
} -match glob -result {{operate nfet -w 1 -l 1 -m 1 -id 1: 1 A/um is outside the table*} {operate nfet -w x -l 1 -m 1 -id 1e-6: -w 'x' is not a positive number}}

# the 0.42/4 um loads of the first stage at 2 uA; the 10 um table gave about
# 100 mV less at ss and 125 C
test solver-operate-5 {V_GS of a 0.42/4 um nfet at 2 uA at ss, 125 C and 3.0 V against ngspice within 5 mV} -body {
    set output [exec tclsh [file join $root bin pengm] spice [file join $here cases solver_narrow_point.spice] \
        -corner ss -temp 125 -vdd 3.0 2>@1]
    regexp -line {^n_vgs_2ua = (\S+)$} $output -> simulated
    set options {-l 4 -id 2e-6 -corner ss -temp 125 -vdd 3.0}
    set narrow [dict get [pengm::operate nfet -w 0.42 -m 1 {*}$options] vgs]
    set wide [dict get [pengm::operate nfet -w 10 -m 0.042 {*}$options] vgs]
    list [expr {abs($narrow - $simulated) < 0.005}] [expr {$simulated - $wide > 0.03}]
} -result {1 1}

test solver-operate-6 {a 1/1 um pfet at 2.5 V of source-bulk voltage against ngspice within 2 percent} -body {
    set output [exec tclsh [file join $root bin pengm] spice [file join $here cases solver_narrow_point.spice] 2>@1]
    regexp -line {^p_id_vsb = (\S+)$} $output -> simulated
    expr {abs([pengm::at_vgs pfet id_w -vgs 1.5 -l 1 -w 1 -vsb 2.5] / abs($simulated) - 1) < 0.02}
} -result 1

test solver-at-vgs-1 {a column at a gate voltage: the table's own rows, and halfway between them} -body {
    set a [pengm::at_vgs nfet id_w -vgs 1.0 -l 1]
    set b [pengm::at_vgs nfet id_w -vgs 1.01 -l 1]
    list [expr {$b > $a}] [expr {abs([pengm::at_vgs nfet id_w -vgs 1.005 -l 1] - ($a + $b) / 2) < 1e-6 * $a}] \
        [refused {pengm::at_vgs nfet id_w -vgs 3.4 -l 1}]
} -result {1 1 {at_vgs nfet id_w -vgs 3.4 -l 1: vgs 3.4 is outside the sweep (0.13 to 3.3)}}

test solver-leakage-1 {the off current at 125 C falls with length, and a row below the floor is bounded by the first kept row} -body {
    set short [pengm::leakage nfet -l 0.5 -corner ff -temp 125 -vdd 3.6]
    set long [pengm::leakage nfet -l 2 -corner ff -temp 125 -vdd 3.6]
    set cold [pengm::leakage nfet -l 0.5]
    list [expr {$short > 5 * $long}] [expr {$cold >= 1e-12 && $cold < 1.5e-12}]
} -result {1 1}

test solver-noise-1 {noise per ampere at a table point, and halfway in gm/ID} -body {
    set table [pengm::table::noise [file join $root build char tt nfet_g5v0d10v5_noise.tsv] sky130A nfet_g5v0d10v5 tt]
    foreach row [dict get $table rows] {
        lassign $row temp l gm_id vgs id_w low high
        if {$temp == 27 && $l == 2 && $gm_id == 10} {
            set at10 [expr {$high / ($id_w * 10)}]
        }
        if {$temp == 27 && $l == 2 && $gm_id == 15} {
            set at15 [expr {$high / ($id_w * 10)}]
        }
    }
    list [expr {abs([dict get [pengm::noise nfet -gm_id 10 -l 2] white] / $at10 - 1) < 1e-9}] \
        [expr {abs([dict get [pengm::noise nfet -gm_id 12.5 -l 2] white] / (($at10 + $at15) / 2) - 1) < 1e-9}]
} -result {1 1}

test solver-noise-2 {a gm/ID past the noise grid and a temperature with no rows are refused} -body {
    list [refused {pengm::noise nfet -gm_id 40 -l 2}] [refused {pengm::noise nfet -gm_id 10 -l 2 -temp 85}]
} -match glob -result {{noise nfet -gm_id 40 -l 2: gm/ID 40 is outside the grid*} {noise nfet -gm_id 10 -l 2 -temp 85: *has no rows at 85 C}}

cleanupTests
