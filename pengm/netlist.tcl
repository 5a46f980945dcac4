namespace eval pengm::netlist {}

proc pengm::netlist::format_number {value} {
    return [format %.6g $value]
}

# one transistor line; unit devices in parallel through m, with mult for mismatch
proc pengm::netlist::device {name drain gate source bulk model size} {
    set w [dict get $size w]
    set l [dict get $size l]
    set m [dict get $size m]
    return [format "x%-8s %-6s %-6s %-6s %-6s %s w=%s l=%s mult=%d m=%d" \
        $name $drain $gate $source $bulk $model $w $l $m $m]
}

# both gain stages of the preamplifier; the probe variant also brings out
# mid_p and mid_n, for study decks that act on the first stage's outputs
proc pengm::netlist::preamp {sizes {generator ""} {variant ""}} {
    set kit [dict get $sizes kit]
    set nfet [pengm::kit::get $kit nfet]
    set pfet [pengm::kit::get $kit pfet]
    set devices [dict get $sizes preamp]

    set lines {}
    if {$generator ne ""} {
        lappend lines "* $generator"
    }
    switch -- $variant {
        "" {
            set name preamp
            lappend lines ".subckt preamp vdd vss inp inn vbp pre_p pre_n"
        }
        probe {
            set name preamp_probe
            lappend lines ".subckt preamp_probe vdd vss inp inn vbp pre_p pre_n mid_p mid_n"
        }
        default {
            error "unknown netlist variant '$variant'"
        }
    }
    foreach stage {1 2} inp {inp mid_p} inn {inn mid_n} outp {mid_p pre_p} outn {mid_n pre_n} {
        set common cs$stage
        lappend lines "* stage $stage"
        lappend lines [device tail$stage $common vbp vdd vdd $pfet [dict get $devices tail$stage]]
        lappend lines [device in${stage}p $outn $inp $common $common $pfet [dict get $devices in$stage]]
        lappend lines [device in${stage}n $outp $inn $common $common $pfet [dict get $devices in$stage]]
        lappend lines [device load${stage}p $outp $outp vss vss $nfet [dict get $devices load$stage]]
        lappend lines [device load${stage}n $outn $outn vss vss $nfet [dict get $devices load$stage]]
        lappend lines [device cross${stage}p $outp $outn vss vss $nfet [dict get $devices cross$stage]]
        lappend lines [device cross${stage}n $outn $outp vss vss $nfet [dict get $devices cross$stage]]
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# bias reference of the benches
proc pengm::netlist::bench_parameters {sizes {generator ""}} {
    set reference [dict get $sizes bench ref]
    set text ""
    if {$generator ne ""} {
        append text "* $generator\n"
    }
    append text [format ".param iref=%s ref_w=%s ref_l=%s ref_m=%d\n" \
        [format_number [dict get $sizes bench iref]] \
        [dict get $reference w] [dict get $reference l] [dict get $reference m]]
    return $text
}
