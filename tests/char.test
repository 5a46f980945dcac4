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

proc row {table vgs vsb l} {
    foreach row [dict get $table rows] {
        lassign $row row_vgs row_vsb row_l
        if {abs($row_vgs - $vgs) < 1e-6 && abs($row_vsb - $vsb) < 1e-6 && abs($row_l - $l) < 1e-6} {
            return [lrange $row 3 end]
        }
    }
    error "no row at vgs $vgs, vsb $vsb, l $l"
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
        [lindex [dict get $table rows] 0 4]
} -result {27 3.3 2 4.54325}

test char-reader-2 {columns in another order are read into the usual order} -body {
    set table [pengm::table::device [table_case table_reordered] sky130A nfet_g5v0d10v5 tt]
    lindex [dict get $table rows] 0
} -result {1.2 0 1 9.53761e-06 4.54325 171.105 3.53139e+09 1.95288e-15 0.815317}

test char-reader-3 {a row with a field too few} -body {
    pengm::table::device [table_case table_short_row] sky130A nfet_g5v0d10v5 tt
} -returnCodes error -match glob -result {*table_short_row.tsv:9: 8 fields where the header has 9}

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

test char-reader-12 {a row on the grid's far edges} -body {
    set table [pengm::table::device [table_case table_edge_inside] sky130A nfet_g5v0d10v5 tt]
    lrange [lindex [dict get $table rows] 0] 0 2
} -result {3.3 1.5 8}

test char-reader-13 {a gate voltage just past the sweep} -body {
    pengm::table::device [table_case table_past_vgs] sky130A nfet_g5v0d10v5 tt
} -returnCodes error -match glob -result {*table_past_vgs.tsv:8: vgs 3.31 is outside the sweep of 0 to 3.3 V}

test char-reader-14 {a source-bulk voltage just past the grid} -body {
    pengm::table::device [table_case table_past_vsb] sky130A nfet_g5v0d10v5 tt
} -returnCodes error -match glob -result {*table_past_vsb.tsv:8: vsb 1.51 is not on the grid (0, 0.5, 1.0, 1.5)}

test char-reader-15 {a length just past the grid} -body {
    pengm::table::device [table_case table_past_l] sky130A nfet_g5v0d10v5 tt
} -returnCodes error -match glob -result {*table_past_l.tsv:8: l 8.01 is not on the grid (0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6, 8)}

test char-reader-16 {a table with no rows} -body {
    pengm::table::device [table_case table_no_rows] sky130A nfet_g5v0d10v5 tt
} -returnCodes error -match glob -result {*table_no_rows.tsv: the table has no rows}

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

test char-grid-2 {every length and source-bulk voltage is in a table} -body {
    set table [device_table ss pfet_g5v0d10v5 125 3.6]
    set pairs {}
    foreach row [dict get $table rows] {
        dict set pairs [lindex $row 1]/[lindex $row 2] 1
    }
    dict size $pairs
} -result 40

test char-deck-1 {the deck holds one device of each grid length} -body {
    set channel [open [file join $root char sweep.spice] r]
    set text [read $channel]
    close $channel
    set found {}
    foreach {match kind length} [regexp -all -inline -line {^x([np])\d+\s.*length=(\S+)$} $text] {
        dict lappend found $kind $length
    }
    list [expr {[dict get $found n] eq $pengm::char::lengths}] \
        [expr {[dict get $found p] eq $pengm::char::lengths}]
} -result {1 1}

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
