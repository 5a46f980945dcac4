namespace eval pengm::design {
    # every stage of the preamplifier has a tail, a pair and diode loads; a
    # cross-coupled load, an equalising switch, dummies on it, an nfet
    # capacitor on the pair's common source, nfet capacitors from the outputs
    # to vss, neutralising capacitors from each input to the near output
    # (nfets, or pfets in the vdd well where neutraltypeK says pfet) and
    # bleed current sources beside the diode loads, with their reference
    # diode and its pfet from vbp, are optional, and the pair's n-well is
    # tied to its common source unless wellK says vdd
    variable stage_devices {tail in load}
    variable stage_options {cross eq dummy tailcap cap neutral bleed bleedref bleedsrc}
}

# read a design file: a Tcl dict with comment lines, never evaluated
proc pengm::design::read {path {what "design file"}} {
    if {![file readable $path]} {
        error "$path: cannot read the $what"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # blank comment lines but keep the line count for messages
    set lines {}
    foreach line [split $text \n] {
        if {[string match #* [string trimleft $line]]} {
            set line ""
        }
        lappend lines $line
    }
    set body [join $lines \n]

    if {[catch {dict size $body}]} {
        error "$path: not a dict of keys and values (unbalanced braces or an odd number of words)"
    }
    return [dict create path $path text $body]
}

# line of the first occurrence of a key path, for messages
proc pengm::design::line {source keys} {
    set text [dict get $source text]
    set start 0
    foreach key $keys {
        if {![regexp -indices -start $start "(^|\[\\s\{\])[list $key](\[\\s\}\]|$)" $text match]} {
            break
        }
        set start [lindex $match 1]
    }

    # a path whose first key is missing belongs to the file as a whole
    if {$start == 0} {
        return 1
    }
    set before [string range $text 0 $start]
    return [expr {[regexp -all \n $before] + 1}]
}

# a missing key is reported at the line of its parent
proc pengm::design::fail {source keys message {where ""}} {
    if {$where eq ""} {
        set where $keys
    }
    set path [dict get $source path]
    error "$path:[line $source $where]: [join $keys .]: $message"
}

proc pengm::design::value {source keys} {
    set design [dict get $source text]
    set parent {}
    foreach key $keys {
        if {[catch {dict exists $design {*}$parent $key} found]} {
            fail $source $parent "not a dict of keys and values"
        }
        if {!$found} {
            fail $source [concat $parent $key] "missing" $parent
        }
        lappend parent $key
    }
    return [dict get $design {*}$keys]
}

proc pengm::design::number {source keys} {
    set value [value $source $keys]
    if {![string is double -strict $value]
        || [string trimleft [string tolower $value] +-] in {inf nan}} {
        fail $source $keys "'$value' is not a number"
    }
    return $value
}

# one device: w and l snapped to the grid and held to the kit minimum, m a count
proc pengm::design::device {source keys kit} {
    set result {}
    foreach key {w l} minimum [list [pengm::kit::get $kit min_w] [pengm::kit::get $kit min_l]] {
        set raw [number $source [concat $keys $key]]
        set snapped [pengm::kit::snap $kit $raw]
        if {$snapped < $minimum} {
            set shown "$raw um"
            if {$snapped != $raw} {
                append shown " (on the grid $snapped um)"
            }
            fail $source [concat $keys $key] "$shown is below the kit minimum of $minimum um"
        }
        dict set result $key $snapped
    }
    set count [value $source [concat $keys m]]
    if {![string is integer -strict $count] || $count < 1} {
        fail $source [concat $keys m] "'$count' is not a whole number of devices"
    }
    dict set result m [expr {$count}]
    return $result
}

proc pengm::design::strength {size} {
    return [expr {[dict get $size w] / [dict get $size l] * [dict get $size m]}]
}

proc pengm::design::has {source keys} {
    set design [dict get $source text]
    if {[catch {dict exists $design {*}$keys} found]} {
        return 0
    }
    return $found
}

# sizes of one block, checked
proc pengm::design::sizes {path block} {
    variable stage_devices
    variable stage_options
    set source [read $path]
    set kit [value $source kit]
    if {[catch {pengm::kit::get $kit nfet} message]} {
        fail $source kit $message
    }
    if {$block ni {preamp comparator}} {
        error "unknown block '$block'"
    }
    set sizes [dict create kit $kit]

    set stages 2
    if {[has $source {preamp stages}]} {
        set stages [value $source {preamp stages}]
        if {![string is integer -strict $stages] || $stages < 1 || $stages > 4} {
            fail $source {preamp stages} "'$stages' is not a stage count of 1 to 4"
        }
    }
    dict set sizes preamp stages [expr {$stages}]
    for {set stage 1} {$stage <= $stages} {incr stage} {
        foreach name $stage_devices {
            dict set sizes preamp $name$stage [device $source [list preamp $name$stage] $kit]
        }
        foreach name $stage_options {
            if {[has $source [list preamp $name$stage]]} {
                dict set sizes preamp $name$stage [device $source [list preamp $name$stage] $kit]
            }
        }
        dict set sizes preamp well$stage source
        if {[has $source [list preamp well$stage]]} {
            set well [value $source [list preamp well$stage]]
            if {$well ni {source vdd}} {
                fail $source [list preamp well$stage] "'$well' is not source or vdd"
            }
            dict set sizes preamp well$stage $well
        }
        if {[dict exists $sizes preamp dummy$stage] && ![dict exists $sizes preamp eq$stage]} {
            fail $source [list preamp dummy$stage] "dummy switches need eq$stage, the switch they sit beside"
        }
        set bleed [lmap name {bleed bleedref bleedsrc} {dict exists $sizes preamp $name$stage}]
        if {"1" in $bleed && "0" in $bleed} {
            fail $source [list preamp bleed$stage] "bleed$stage, bleedref$stage and bleedsrc$stage come together"
        }
        dict set sizes preamp neutraltype$stage nfet
        if {[has $source [list preamp neutraltype$stage]]} {
            set type [value $source [list preamp neutraltype$stage]]
            if {$type ni {nfet pfet}} {
                fail $source [list preamp neutraltype$stage] "'$type' is not nfet or pfet"
            }
            dict set sizes preamp neutraltype$stage $type
        }

        # a ratio above 0.5 lets mismatch push a load into hysteresis
        if {[dict exists $sizes preamp cross$stage]} {
            set load [dict get $sizes preamp load$stage]
            set cross [dict get $sizes preamp cross$stage]
            set ratio [expr {[strength $cross] / [strength $load]}]
            if {$ratio > 0.5 + 1e-9} {
                fail $source [list preamp cross$stage] [format \
                    "cross-coupled ratio r = %.3g to load$stage is above 0.5" $ratio]
            }
        }
    }
    foreach key [dict keys [value $source preamp]] {
        if {$key ne "stages" && ![regexp {^(tail|in|load|cross|eq|dummy|tailcap|cap|neutral|neutraltype|bleed|bleedref|bleedsrc|well)([1-9])$} $key -> name stage]} {
            fail $source [list preamp $key] "not a device of the preamplifier"
        }
        if {$key ne "stages" && $stage > $stages} {
            fail $source [list preamp $key] "stage $stage is beyond the $stages stages"
        }
    }

    dict set sizes bench ref [device $source {bench ref} $kit]
    set iref [number $source {bench iref}]
    if {$iref <= 0} {
        fail $source {bench iref} "'$iref' must be a positive current in A"
    }
    dict set sizes bench iref $iref
    if {$block eq "comparator"} {
        set sizes [dict merge $sizes [comparator_parts $source $kit]]
    }
    return $sizes
}

# the parts of the comparator around the preamplifier
proc pengm::design::comparator_parts {source kit} {
    set sizes {}
    foreach capacitor {coupling plate} {
        if {$capacitor eq "plate" && ![has $source plate]} {
            continue
        }
        foreach key {w l} {
            set value [number $source [list $capacitor $key]]
            if {$value < 1} {
                fail $source [list $capacitor $key] "$value um is too small for a cap_mim_m3_1"
            }
            dict set sizes $capacitor $key [pengm::kit::snap $kit $value]
        }
    }
    dict set sizes autozero [device $source autozero $kit]
    foreach name {tail in load} {
        dict set sizes prelatch $name [device $source [list prelatch $name] $kit]
    }
    if {[has $source {prelatch eq}]} {
        dict set sizes prelatch eq [device $source {prelatch eq} $kit]
    }
    foreach name {input tail precharge reset outputn outputp outtail} {
        dict set sizes latch $name [device $source [list latch $name] $kit]
    }
    foreach name {n p} {
        dict set sizes logic $name [device $source [list logic $name] $kit]
    }
    return $sizes
}

# ports of the preamplifier: eq and eqb only where switches exist
proc pengm::design::preamp_ports {sizes} {
    set ports {vdd vss inp inn vbp}
    set switched 0
    set dummies 0
    dict for {name size} [dict get $sizes preamp] {
        if {[string match eq* $name]} {
            set switched 1
        }
        if {[string match dummy* $name]} {
            set dummies 1
        }
    }
    if {$switched} {
        lappend ports eq
    }
    if {$dummies} {
        lappend ports eqb
    }
    return [concat $ports pre_p pre_n]
}
