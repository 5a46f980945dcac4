namespace eval pengm::table {
    variable device_columns {vgs vsb l w id_w gm_id gm_gds ft cgg_w vth}
    variable noise_columns {temp l gm_id vgs id_w sid_10k sid_10m}
    variable mismatch_columns {w l samples mean_dvth sigma_dvth avt}
    variable passive_columns {temp rs_xhigh_po dw_xhigh_po ca_mim dw_mim}
}

proc pengm::table::number {text} {
    return [expr {[string is double -strict $text]
        && [string trimleft [string tolower $text] +-] ni {inf infinity nan}}]
}

# header lines are '# key value', then one line of column names, then rows;
# the whole file is checked before anything is returned
proc pengm::table::read {path expect columns} {
    if {![file readable $path]} {
        error "$path: cannot read the table"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set header {}
    set number 0
    set names {}
    foreach line $lines {
        incr number
        if {[string match #* $line]} {
            set words [regexp -all -inline {\S+} [string range $line 1 end]]
            if {[llength $words] == 2} {
                dict set header {*}$words
            }
            continue
        }
        set names [split $line \t]
        break
    }
    if {![llength $names]} {
        error "$path: no line of column names"
    }
    set names_line $number

    foreach {key wanted} $expect {
        if {![dict exists $header $key]} {
            error "$path: the header does not name the $key"
        }
        if {[dict get $header $key] ne $wanted} {
            error "$path: the header names $key '[dict get $header $key]', not '$wanted'"
        }
    }
    set order {}
    foreach column $columns {
        set index [lsearch -exact $names $column]
        if {$index < 0} {
            error "$path:$names_line: column '$column' is missing"
        }
        lappend order $index
    }

    # a row whose fields add up holds numbers, unless one is inf or nan,
    # which hold an i or an n; only then is each field looked at
    set count [llength $names]
    set rows {}
    foreach line [lrange $lines $names_line end] {
        incr number
        if {$line eq ""} {
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != $count} {
            error "$path:$number: [llength $fields] fields where the header has $count"
        }
        set row [lmap index $order {lindex $fields $index}]
        if {[catch {::tcl::mathop::+ {*}$row}] || [string match -nocase {*[in]*} $line]} {
            foreach field $row index $order {
                if {![number $field]} {
                    error "$path:$number: [lindex $names $index] '$field' is not a number"
                }
            }
        }
        lappend rows $row $number
    }
    if {![llength $rows]} {
        error "$path: the table has no rows"
    }
    return [dict create path $path header $header columns $columns rows $rows]
}

proc pengm::table::header_number {table key allowed} {
    set path [dict get $table path]
    set value [dict get $table header $key]
    foreach candidate $allowed {
        if {[number $value] && abs($value - $candidate) < 1e-9} {
            return $candidate
        }
    }
    error "$path: the header's $key '$value' is not one of the grid's: [join $allowed {, }]"
}

# a device table of the characterisation grid, rows in the order vgs vsb l w ...
proc pengm::table::device {path kit device corner} {
    variable device_columns
    set table [read $path [list kit $kit device $device corner $corner] $device_columns]
    foreach key {temp vdd} {
        if {![dict exists $table header $key]} {
            error "$path: the header does not name the $key"
        }
    }
    set temp [header_number $table temp $pengm::char::temperatures]
    set vdd [header_number $table vdd $pengm::char::supplies]

    # grid values already passed, so that each is checked once
    set grids [list vsb $pengm::char::source_bulk l $pengm::char::lengths w $pengm::char::widths]
    set passed [dict create vsb {} l {} w {}]
    set rows {}
    foreach {row number} [dict get $table rows] {
        lassign $row vgs vsb l w
        if {$vgs < -1e-9 || $vgs > $vdd + 1e-9} {
            error "$path:$number: vgs $vgs is outside the sweep of 0 to $vdd V"
        }
        if {![dict exists $passed vsb $vsb] || ![dict exists $passed l $l] || ![dict exists $passed w $w]} {
            foreach {name grid} $grids value [list $vsb $l $w] {
                set found 0
                foreach point $grid {
                    if {abs($value - $point) < 1e-9} {
                        set found 1
                    }
                }
                if {!$found} {
                    error "$path:$number: $name $value is not on the grid ([join $grid {, }])"
                }
                dict set passed $name $value 1
            }
        }
        lappend rows $row
    }
    dict set table temp $temp
    dict set table vdd $vdd
    dict set table rows $rows
    return $table
}

proc pengm::table::plain {table} {
    set rows {}
    foreach {row number} [dict get $table rows] {
        lappend rows $row
    }
    dict set table rows $rows
    return $table
}

proc pengm::table::noise {path kit device corner} {
    variable noise_columns
    return [plain [read $path [list kit $kit device $device corner $corner] $noise_columns]]
}

proc pengm::table::mismatch {path kit device corner} {
    variable mismatch_columns
    return [plain [read $path [list kit $kit device $device corner $corner] $mismatch_columns]]
}

proc pengm::table::passive {path kit corner} {
    variable passive_columns
    return [plain [read $path [list kit $kit corner $corner] $passive_columns]]
}

# write to a neighbour and rename, so a table is never left half written
proc pengm::table::write {path generator header columns rows} {
    set body ""
    foreach row $rows {
        append body [join $row \t]\n
    }
    write_text $path $generator $header $columns $body
}

# the same with the rows already as tab-separated lines
proc pengm::table::write_text {path generator header columns body} {
    file mkdir [file dirname $path]
    set text "# $generator\n"
    foreach {key value} $header {
        append text "# $key $value\n"
    }
    append text [join $columns \t]\n
    append text $body
    set partial $path.partial
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $path
}
