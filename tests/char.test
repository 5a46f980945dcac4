package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set char [file join $root build char]
set continuous [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]

proc table_case {name} {
    return [file join $::here cases $name.tsv]
}

proc device_table {corner device temp vdd} {
    return [pengm::table::device [file join $::char $corner ${device}_${temp}C_${vdd}V.tsv] \
        sky130A $device $corner]
}

proc row {table vgs vsb l {w 10}} {
    foreach row [dict get $table rows] {
        lassign $row row_vgs row_vsb row_l row_w
        if {abs($row_vgs - $vgs) < 1e-6 && abs($row_vsb - $vsb) < 1e-6 && abs($row_l - $l) < 1e-6
                && abs($row_w - $w) < 1e-6} {
            return [lrange $row 4 end]
        }
    }
    error "no row at vgs $vgs, vsb $vsb, l $l, w $w"
}

proc within {measured expected tolerance} {
    return [expr {abs($measured / $expected - 1) <= $tolerance}]
}

# figures printed as 'name = number' by a deck run through bin/pengm spice
proc run_deck {deck corner temp vdd} {
    set output [exec tclsh [file join $::root bin pengm] spice $deck \
        -corner $corner -temp $temp -vdd $vdd 2>@1]
    set figures {}
    foreach {match name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

# a value of the kit's parameter files, a number or a braced expression in
# corner_factor, which every section sets to 1
proc kit_parameter {file name} {
    set channel [open [file join $::continuous $file] r]
    set text [read $channel]
    close $channel
    if {[regexp "$name\\s*=\\s*\\{(\[^\}\]+)\\}" $text -> expression]} {
        return [expr [string map {corner_factor 1} $expression]]
    }
    if {[regexp "$name\\s*=\\s*(\[-+0-9.eE\]+)" $text -> value]} {
        return $value
    }
    error "$file: no $name"
}

# reader

test char-reader-1 {a table is read with its header} -body {
    set table [pengm::table::device [table_case table_good] sky130A nfet_g5v0d10v5 tt]
    list [dict get $table temp] [dict get $table vdd] [llength [dict get $table rows]] \
        [lindex [dict get $table rows] 0 5]
} -result {27 3.3 2 4.54325}

test char-reader-2 {columns in another order are read into the usual order} -body {
    set table [pengm::table::device [table_case table_reordered] sky130A nfet_g5v0d10v5 tt]
    lindex [dict get $table rows] 0
} -result {1.2 0 1 10 9.53761e-06 4.54325 171.105 3.53139e+09 1.95288e-15 0.815317}

test char-reader-3 {a row with a field too few} -body {
    pengm::table::device [table_case table_short_row] sky130A nfet_g5v0d10v5 tt
} -returnCodes error -match glob -result {*table_short_row.tsv:9: 9 fields where the header has 10}

test char-reader-4 {a field that is nan} -body {
    pengm::table::device [table_case table_not_number] sky130A nfet_g5v0d10v5 tt
} -returnCodes error -match glob -result {*table_not_number.tsv:9: cgg_w 'nan' is not a number}

test char-reader-5 {a field that is a word} -body {
    pengm::table::device [table_case table_word] sky130A nfet_g5v0d10v5 tt
} -returnCodes error -match glob -result {*table_word.tsv:9: gm_id 'four' is not a number}

test char-reader-6 {a header naming another device} -body {
    pengm::table::device [table_case table_other_device] sky130A nfet_g5v0d10v5 tt
} -returnCodes error -match glob -result {*table_other_device.tsv: the header names device 'pfet_g5v0d10v5', not 'nfet_g5v0d10v5'}

test char-reader-7 {a header naming another corner} -body {
    pengm::table::device [table_case table_other_corner] sky130A nfet_g5v0d10v5 tt
} -returnCodes error -match glob -result {*table_other_corner.tsv: the header names corner 'ss', not 'tt'}

test char-reader-8 {a header naming another kit} -body {
    pengm::table::device [table_case table_nokit] sky130A nfet_g5v0d10v5 tt
} -returnCodes error -match glob -result {*table_nokit.tsv: the header names kit 'nokit', not 'sky130A'}

test char-reader-9 {a missing column} -body {
    pengm::table::device [table_case table_missing_column] sky130A nfet_g5v0d10v5 tt
} -returnCodes error -match glob -result {*table_missing_column.tsv:7: column 'ft' is missing}

test char-reader-10 {a missing file} -body {
    pengm::table::device [table_case no_such_table] sky130A nfet_g5v0d10v5 tt
} -returnCodes error -match glob -result {*no_such_table.tsv: cannot read the table}

test char-reader-11 {a temperature that is not on the grid} -body {
    pengm::table::device [table_case table_off_grid_temp] sky130A nfet_g5v0d10v5 tt
} -returnCodes error -match glob -result {*table_off_grid_temp.tsv: the header's temp '30' is not one of the grid's: -40, 27, 125}

test char-reader-12 {rows on the grid's far edges} -body {
    set table [pengm::table::device [table_case table_edge_inside] sky130A nfet_g5v0d10v5 tt]
    lmap row [dict get $table rows] {lrange $row 0 3}
} -result {{3.3 2.5 8 10} {0.5 0 0.5 0.42}}

test char-reader-13 {a gate voltage just past the sweep} -body {
    pengm::table::device [table_case table_past_vgs] sky130A nfet_g5v0d10v5 tt
} -returnCodes error -match glob -result {*table_past_vgs.tsv:8: vgs 3.31 is outside the sweep of 0 to 3.3 V}

test char-reader-14 {a source-bulk voltage just past the grid} -body {
    pengm::table::device [table_case table_past_vsb] sky130A nfet_g5v0d10v5 tt
} -returnCodes error -match glob -result {*table_past_vsb.tsv:8: vsb 2.51 is not on the grid (0, 0.5, 1.0, 1.5, 2.0, 2.5)}

test char-reader-15 {a length just past the grid} -body {
    pengm::table::device [table_case table_past_l] sky130A nfet_g5v0d10v5 tt
} -returnCodes error -match glob -result {*table_past_l.tsv:8: l 8.01 is not on the grid (0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6, 8)}

test char-reader-16 {a table with no rows} -body {
    pengm::table::device [table_case table_no_rows] sky130A nfet_g5v0d10v5 tt
} -returnCodes error -match glob -result {*table_no_rows.tsv: the table has no rows}

test char-reader-17 {a finger width just past the grid} -body {
    pengm::table::device [table_case table_past_w] sky130A nfet_g5v0d10v5 tt
} -returnCodes error -match glob -result {*table_past_w.tsv:8: w 10.01 is not on the grid (0.42, 1, 10)}

test char-reader-18 {a finger width between grid points} -body {
    pengm::table::device [table_case table_off_grid_w] sky130A nfet_g5v0d10v5 tt
} -returnCodes error -match glob -result {*table_off_grid_w.tsv:8: w 0.43 is not on the grid (0.42, 1, 10)}

test char-reader-19 {a table of the earlier format, without the width column} -body {
    pengm::table::device [table_case table_no_w] sky130A nfet_g5v0d10v5 tt
} -returnCodes error -match glob -result {*table_no_w.tsv:7: column 'w' is missing}

# conversion of the deck's sweep files, on a grid of two blocks
set sweep_grid [dict create {0 420 4000} [list 0.42 "0\t4\t0.42"] {2.5 10000 4000} [list 10 "2.5\t4\t10"]]

proc sweep_case {name} {
    return [file join $::here cases $name.dat]
}

test char-sweep-1 {a sweep file becomes rows of its blocks, without the rows below 10 pA} -body {
    split [string trim [pengm::char::sweeps [sweep_case sweep_good] $sweep_grid]] \n
} -result [list "1\t0\t4\t0.42\t4.7619e-06\t5\t300\t1.8947e+09\t2e-15\t0.8" \
    "1.01\t0\t4\t0.42\t4.88095e-06\t4.87805\t292.683\t1.8947e+09\t2e-15\t0.8" \
    "1.5\t2.5\t4\t10\t2e-07\t5\t250\t7.95775e+07\t2e-15\t1.1"]

test char-sweep-2 {a block of the grid that the file lacks} -body {
    pengm::char::sweeps [sweep_case sweep_missing_block] $sweep_grid
} -returnCodes error -match glob -result {*sweep_missing_block.dat: block '2.5 10000 4000' is missing}

test char-sweep-3 {a block off the grid and a block twice} -body {
    list [catch {pengm::char::sweeps [sweep_case sweep_off_grid] $sweep_grid} message] $message \
        [catch {pengm::char::sweeps [sweep_case sweep_twice] $sweep_grid} message] $message
} -match glob -result {1 {*sweep_off_grid.dat:6: 'sweep 2.5 1000 4000' is not a block of the grid} 1 {*sweep_twice.dat:6: block '0 420 4000' appears twice}}

test char-sweep-4 {a garbled field, a nan and a short row} -body {
    lmap name {sweep_garbled sweep_nan sweep_short_row} {
        catch {pengm::char::sweeps [sweep_case $name] $sweep_grid} message
        file tail $message
    }
} -result {{sweep_garbled.dat:4: a field is not a number} {sweep_nan.dat:4: a value that is not a finite number} {sweep_short_row.dat:4: six numbers are expected}}

test char-sweep-5 {a block whose rows all lie below 10 pA, and a missing file} -body {
    list [catch {pengm::char::sweeps [sweep_case sweep_below_floor] $sweep_grid} message] [file tail $message] \
        [catch {pengm::char::sweeps [sweep_case no_such_sweep] $sweep_grid} message] [file tail $message]
} -result {1 {sweep_below_floor.dat:1: block '0 420 4000' has no rows above the floor} 1 {no_such_sweep.dat: missing from the run}}

# the tables of the last pengm char

test char-grid-1 {every device table of the grid is written and reads} -body {
    set missing {}
    foreach corner $pengm::char::corners {
        foreach {prefix device} $pengm::char::devices {
            foreach temp $pengm::char::temperatures {
                foreach vdd $pengm::char::supplies {
                    if {[catch {device_table $corner $device $temp $vdd} message]} {
                        lappend missing $message
                    }
                }
            }
            foreach kind {noise mismatch} {
                if {[catch {pengm::table::$kind [file join $char $corner ${device}_$kind.tsv] \
                        sky130A $device $corner} message]} {
                    lappend missing $message
                }
            }
        }
        if {[catch {pengm::table::passive [file join $char $corner passive.tsv] sky130A $corner} message]} {
            lappend missing $message
        }
    }
    join $missing \n
} -result {}

test char-grid-2 {every length, width and source-bulk voltage is in a table} -body {
    set table [device_table ss pfet_g5v0d10v5 125 3.6]
    set points {}
    foreach row [dict get $table rows] {
        dict set points [lindex $row 1]/[lindex $row 2]/[lindex $row 3] 1
    }
    dict size $points
} -result 180

test char-deck-1 {the deck holds one device of each grid width and length, named by both} -body {
    set channel [open [file join $root char sweep.spice] r]
    set text [read $channel]
    close $channel
    set found {}
    set misnamed 0
    foreach {match kind w_name l_name w l} [regexp -all -inline -line \
            {^x([np])(\d+)_(\d+)\s.*width=(\S+) length=(\S+)$} $text] {
        dict lappend found $kind [list $w $l]
        if {$w_name != round($w * 1000) || $l_name != round($l * 1000)} {
            incr misnamed
        }
    }
    set grid {}
    foreach w $pengm::char::widths {
        foreach l $pengm::char::lengths {
            lappend grid [list $w $l]
        }
    }
    set grid [lsort $grid]
    list [expr {[lsort [dict get $found n]] eq $grid}] [expr {[lsort [dict get $found p]] eq $grid}] $misnamed
} -result {1 1 0}

# second simulation: single devices in a deck of their own

set points {
    tt 27 3.3
    ss -40 3.0
}
set counter 0
foreach {corner temp vdd} $points {
    set figures [run_deck [file join $here cases char_op_point.spice] $corner $temp $vdd]
    set pi [expr {acos(-1)}]
    foreach prefix {n p} device {nfet_g5v0d10v5 pfet_g5v0d10v5} {
        set id [expr {abs([dict get $figures ${prefix}_id])}]
        set gm [dict get $figures ${prefix}_gm]
        set gds [dict get $figures ${prefix}_gds]
        set cgg [dict get $figures ${prefix}_cgg]
        set expected [list [expr {$id / 10}] [expr {$gm / $id}] [expr {$gm / $gds}] \
            [expr {$gm / (2 * $pi * $cgg)}] [expr {$cgg / 10}]]
        test char-op-[incr counter] "$device at $corner, $temp C, $vdd V: id_w, gm_id, gm_gds, ft and cgg_w within 2 percent" -body {
            set table [device_table $corner $device $temp $vdd]
            set values [lrange [row $table 1.2 0 1] 0 4]
            set result {}
            foreach value $values reference $expected {
                lappend result [within $value $reference 0.02]
            }
            set result
        } -result {1 1 1 1 1}
        test char-op-[incr counter] "$device at $corner, $temp C, $vdd V: vth at vsb 1.0 V within 2 percent" -body {
            set table [device_table $corner $device $temp $vdd]
            within [lindex [row $table 1.2 1.0 1] 5] [expr {abs([dict get $figures ${prefix}_vth_vsb1])}] 0.02
        } -result 1
    }
}

test char-noise-1 {a noise point against a .noise run of one device at the table's gate voltage} -body {
    set table [pengm::table::noise [file join $char tt nfet_g5v0d10v5_noise.tsv] sky130A nfet_g5v0d10v5 tt]
    set point {}
    foreach row [dict get $table rows] {
        lassign $row temp l gm_id
        if {$temp == 27 && $l == 1 && $gm_id == 10} {
            set point $row
        }
    }
    lassign $point temp l gm_id vgs id_w low high
    set folder [file join $root build tests]
    file mkdir $folder
    set channel [open [file join $here cases char_op_point.spice] r]
    set text [read $channel]
    close $channel
    set deck [file join $folder char_noise_point.spice]
    set channel [open $deck w]
    puts -nonewline $channel [string map [list "noise_vgs=1.0" "noise_vgs=$vgs"] $text]
    close $channel
    set figures [run_deck $deck tt 27 3.3]
    list [within [expr {$id_w * 10}] [dict get $figures q_id] 0.02] \
        [within [dict get $figures q_gm] [expr {10 * [dict get $figures q_id]}] 0.02] \
        [within $low [dict get $figures q_sid_10k] 0.02] \
        [within $high [dict get $figures q_sid_10m] 0.02]
} -result {1 1 1 1}

# hand values from the kit's parameter files

test char-mismatch-1 {A_VT of each pair against the kit's per-device coefficient times root 2} -body {
    set result {}
    foreach device {nfet_g5v0d10v5 pfet_g5v0d10v5} {
        set table [pengm::table::mismatch [file join $char tt ${device}_mismatch.tsv] sky130A $device tt]
        set avt [lindex [dict get $table rows] 0 5]
        set coefficient [kit_parameter models_global.spice sw_mm_vth0_sky130_fd_pr__$device]
        lappend result [within $avt [expr {sqrt(2) * $coefficient * 1000}] 0.15]
    }
    set result
} -result {1 1}

test char-passive-1 {MIM capacitance per area and edge growth against the kit's parameters} -body {
    set table [pengm::table::passive [file join $char tt passive.tsv] sky130A tt]
    lassign [lindex [dict get $table rows] 1] temp rs dw area edge
    list [within $area [kit_parameter parameters_cap_nom.spice sw_cap_mim_ca] 0.01] \
        [within $edge [expr {[kit_parameter parameters_cap_nom.spice sw_cap_mim_dw] * 1e6}] 0.01]
} -result {1 1}

# rs (1 + tc1 dT + tc2 dT^2) with the kit's body model: tc1 = -1.47e-3 - 5e-7 rs,
# tc2 = 2.7e-6, tnom = 25 C
proc hand_sheet {setting temp} {
    set rs [kit_parameter parameters_res_$setting.spice sw_sky130_fd_pr__res_xhigh_po_rs]
    set tc1 [expr {-1.47e-3 - 5e-7 * $rs}]
    set step [expr {$temp - 25.0}]
    return [expr {$rs * (1 + $tc1 * $step + 2.7e-6 * $step ** 2)}]
}

proc table_sheet {corner temp} {
    set table [pengm::table::passive [file join $::char $corner passive.tsv] sky130A $corner]
    foreach row [dict get $table rows] {
        if {[lindex $row 0] == $temp} {
            return [lindex $row 1]
        }
    }
    error "no row at $temp C"
}

test char-passive-2 {xhigh_po sheet resistance at 27 C, typical, by hand} -body {
    within [table_sheet tt 27] [hand_sheet nom 27] 0.02
} -result 1

test char-passive-3 {xhigh_po sheet resistance at 125 C, typical, by hand} -body {
    list [table_sheet tt 125] [within [table_sheet tt 125] [hand_sheet nom 125] 0.05]
} -match glob -result {* 1}

test char-passive-4 {xhigh_po sheet resistance at 27 C on the high setting of the ss run} -body {
    within [table_sheet ss 27] [hand_sheet high 27] 0.02
} -result 1

test char-plot-1 {the plot is written} -body {
    file size [file join $char tt_gmid.png]
} -match regexp -result {^[1-9][0-9]{4,}$}

cleanupTests
