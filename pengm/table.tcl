namespace eval pengm::table {
    variable device_columns {vgs vsb l id_w gm_id gm_gds ft cgg_w vth}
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

    set rows {}
    foreach line [lrange $lines $names_line end] {
        incr number
        if {$line eq ""} {
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != [llength $names]} {
            error "$path:$number: [llength $fields] fields where the header has [llength $names]"
        }
        set row {}
        foreach index $order {
            set field [lindex $fields $index]
            if {![number $field]} {
                error "$path:$number: [lindex $names $index] '$field' is not a number"
            }
            lappend row $field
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

# a device table of the characterisation grid, rows in the order vgs vsb l ...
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

    set rows {}
    foreach {row number} [dict get $table rows] {
        lassign $row vgs vsb l
        if {$vgs < -1e-9 || $vgs > $vdd + 1e-9} {
            error "$path:$number: vgs $vgs is outside the sweep of 0 to $vdd V"
        }
        foreach {name value grid} [list vsb $vsb $pengm::char::source_bulk l $l $pengm::char::lengths] {
            set found 0
            foreach point $grid {
                if {abs($value - $point) < 1e-9} {
                    set found 1
                }
            }
            if {!$found} {
                error "$path:$number: $name $value is not on the grid ([join $grid {, }])"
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
    file mkdir [file dirname $path]
    set text "# $generator\n"
    foreach {key value} $header {
        append text "# $key $value\n"
    }
    append text [join $columns \t]\n
    foreach row $rows {
        append text [join $row \t]\n
    }
    set partial $path.partial
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $path
}
