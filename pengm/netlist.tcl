namespace eval pengm::netlist {}

proc pengm::netlist::format_number {value} {
    return [format %.6g $value]
}

# a transistor of the kit for device: its model and the length of the
# diffusion strips that the kit's generator draws
proc pengm::netlist::model {kit device} {
    return [dict create name [pengm::kit::get $kit $device] strip [pengm::kit::get $kit strip]]
}

# one transistor line; unit devices in parallel through m, with mult for
# mismatch. ad, as, pd and ps are those of the m fingers drawn as one row
# that starts on a drain strip, where neighbouring fingers share the strip
# between them. The row has m + 1 strips, m / 2 + 1 of them drains (whole
# division) and the rest sources, and each is strip by w um with a perimeter
# of 2 (w + strip), gate edges included as the models' permod = 1 expects.
# Each unit device carries 1/m of the row's total.
proc pengm::netlist::device {name drain gate source bulk model size} {
    set w [dict get $size w]
    set l [dict get $size l]
    set m [dict get $size m]
    set strip [dict get $model strip]
    set drains [expr {$m / 2 + 1}]
    set sources [expr {$m + 1 - $drains}]
    set area [expr {$strip * $w / $m}]
    set perimeter [expr {2.0 * ($w + $strip) / $m}]
    return [format "x%-8s %-6s %-6s %-6s %-6s %s w=%s l=%s mult=%d m=%d ad=%s as=%s pd=%s ps=%s" \
        $name $drain $gate $source $bulk [dict get $model name] $w $l $m $m \
        [format_number [expr {$drains * $area}]] [format_number [expr {$sources * $area}]] \
        [format_number [expr {$drains * $perimeter}]] [format_number [expr {$sources * $perimeter}]]]
}

# outputs of one stage: mid_p, mid_n after the first, pre_p, pre_n after the last
proc pengm::netlist::outputs {stage stages} {
    if {$stage == $stages} {
        return {pre_p pre_n}
    }
    if {$stage == 1} {
        return {mid_p mid_n}
    }
    return [list mid${stage}_p mid${stage}_n]
}

# the gain stages of the preamplifier; the probe variant also brings out the
# outputs of every stage but the last, for study decks that act on them
proc pengm::netlist::preamp {sizes {generator ""} {variant ""}} {
    set kit [dict get $sizes kit]
    set nfet [model $kit nfet]
    set pfet [model $kit pfet]
    set devices [dict get $sizes preamp]
    set stages [dict get $devices stages]
    set ports [pengm::design::preamp_ports $sizes]

    set lines {}
    if {$generator ne ""} {
        lappend lines "* $generator"
    }
    switch -- $variant {
        "" {
            set name preamp
        }
        probe {
            set name preamp_probe
            for {set stage 1} {$stage < $stages} {incr stage} {
                lappend ports {*}[outputs $stage $stages]
            }
        }
        default {
            error "unknown netlist variant '$variant'"
        }
    }
    lappend lines ".subckt $name [join $ports]"
    set inp inp
    set inn inn
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lassign [outputs $stage $stages] outp outn
        set common cs$stage
        lappend lines "* stage $stage"
        lappend lines [device tail$stage $common vbp vdd vdd $pfet [dict get $devices tail$stage]]
        if {[dict exists $devices tailcap$stage]} {
            lappend lines [device tailcap$stage vss $common vss vss $nfet [dict get $devices tailcap$stage]]
        }
        set well [expr {[dict get $devices well$stage] eq "vdd" ? "vdd" : $common}]
        lappend lines [device in${stage}p $outn $inp $common $well $pfet [dict get $devices in$stage]]
        lappend lines [device in${stage}n $outp $inn $common $well $pfet [dict get $devices in$stage]]
        lappend lines [device load${stage}p $outp $outp vss vss $nfet [dict get $devices load$stage]]
        lappend lines [device load${stage}n $outn $outn vss vss $nfet [dict get $devices load$stage]]
        if {[dict exists $devices cross$stage]} {
            lappend lines [device cross${stage}p $outp $outn vss vss $nfet [dict get $devices cross$stage]]
            lappend lines [device cross${stage}n $outn $outp vss vss $nfet [dict get $devices cross$stage]]
        }
        if {[dict exists $devices eq$stage]} {
            lappend lines [device eq$stage $outp eq $outn vss $nfet [dict get $devices eq$stage]]
        }
        if {[dict exists $devices dummy$stage]} {
            lappend lines [device dummy${stage}p $outp eqb $outp vss $nfet [dict get $devices dummy$stage]]
            lappend lines [device dummy${stage}n $outn eqb $outn vss $nfet [dict get $devices dummy$stage]]
        }
        if {[dict exists $devices cap$stage]} {
            lappend lines [device cap${stage}p vss $outp vss vss $nfet [dict get $devices cap$stage]]
            lappend lines [device cap${stage}n vss $outn vss vss $nfet [dict get $devices cap$stage]]
        }

        # each input's own drain is the far output, so a capacitor from the
        # input to the near output cancels the pair's drain overlap. A pfet
        # in the vdd well stays off over the whole input range, where an nfet
        # turns on at the top of it once the output sits low
        if {[dict exists $devices neutral$stage]} {
            set size [dict get $devices neutral$stage]
            if {[dict exists $devices neutraltype$stage] && [dict get $devices neutraltype$stage] eq "pfet"} {
                lappend lines [device neutral${stage}p $outp $inp $outp vdd $pfet $size]
                lappend lines [device neutral${stage}n $outn $inn $outn vdd $pfet $size]
            } else {
                lappend lines [device neutral${stage}p $outp $inp $outp vss $nfet $size]
                lappend lines [device neutral${stage}n $outn $inn $outn vss $nfet $size]
            }
        }

        # bleed current sources beside the diode loads, mirrored from a
        # reference diode fed from vbp
        if {[dict exists $devices bleed$stage]} {
            set bias vbn$stage
            lappend lines [device bleedsrc$stage $bias vbp vdd vdd $pfet [dict get $devices bleedsrc$stage]]
            lappend lines [device bleedref$stage $bias $bias vss vss $nfet [dict get $devices bleedref$stage]]
            lappend lines [device bleed${stage}p $outp $bias vss vss $nfet [dict get $devices bleed$stage]]
            lappend lines [device bleed${stage}n $outn $bias vss vss $nfet [dict get $devices bleed$stage]]
        }
        set inp $outp
        set inn $outn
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

# the whole comparator around the preamplifier (a cell of its own, in
# preamp.spice): coupling capacitors with the top plate (c0) on the plates,
# plate capacitors to vss, the always-on pre-latch, whose drains the
# auto-zero switches tie to its own gates, the double-tail latch driven by
# the pre-latch, a nor set-reset latch that holds through the latch's reset,
# and the output
proc pengm::netlist::comparator {sizes {generator ""}} {
    set kit [dict get $sizes kit]
    set nfet [model $kit nfet]
    set pfet [model $kit pfet]
    set mim sky130_fd_pr__cap_mim_m3_1
    set latch [dict get $sizes latch]
    set prelatch [dict get $sizes prelatch]
    set n [dict get $sizes logic n]
    set p [dict get $sizes logic p]
    set coupling [dict get $sizes coupling]
    set az [dict get $sizes autozero]

    set lines {}
    if {$generator ne ""} {
        lappend lines "* $generator"
    }
    lappend lines ".subckt comparator vdd vss inp inn vbp az eq clk out"
    set ports [pengm::design::preamp_ports $sizes]
    lappend lines "xpre     [join [lmap port $ports {format %-6s $port}]] preamp"

    lappend lines "* coupling capacitors and the optional plate capacitors"
    foreach side {p n} {
        lappend lines [format "xc%-7s lat_%s  pre_%s  %s w=%s l=%s m=1" $side $side $side \
            $mim [dict get $coupling w] [dict get $coupling l]]
    }
    if {[dict exists $sizes plate]} {
        set plate [dict get $sizes plate]
        foreach side {p n} {
            lappend lines [format "xcv%-6s lat_%s  vss    %s w=%s l=%s m=1" $side $side \
                $mim [dict get $plate w] [dict get $plate l]]
        }
    }

    lappend lines "* pre-latch; auto-zero closes each side on itself"
    lappend lines [device pltail plcs vbp vdd vdd $pfet [dict get $prelatch tail]]
    lappend lines [device plp pl_n lat_p plcs plcs $pfet [dict get $prelatch in]]
    lappend lines [device pln pl_p lat_n plcs plcs $pfet [dict get $prelatch in]]
    lappend lines [device plloadp pl_p pl_p vss vss $nfet [dict get $prelatch load]]
    lappend lines [device plloadn pl_n pl_n vss vss $nfet [dict get $prelatch load]]
    if {[dict exists $prelatch eq]} {
        lappend lines [device pleq pl_p eq pl_n vss $nfet [dict get $prelatch eq]]
    }
    lappend lines [device azp lat_p az pl_n vss $nfet $az]
    lappend lines [device azn lat_n az pl_p vss $nfet $az]

    lappend lines "* latch input stage, drains precharged while clk is low"
    lappend lines [device tail tail clk vss vss $nfet [dict get $latch tail]]
    lappend lines [device inp dp pl_p tail vss $nfet [dict get $latch input]]
    lappend lines [device inn dn pl_n tail vss $nfet [dict get $latch input]]
    lappend lines [device prep dp clk vdd vdd $pfet [dict get $latch precharge]]
    lappend lines [device pren dn clk vdd vdd $pfet [dict get $latch precharge]]

    lappend lines "* latch output stage, held low through the reset nfets while clk is low"
    lappend lines [device outtail ptail clkb vdd vdd $pfet [dict get $latch outtail]]
    lappend lines [device outnp outp outn vss vss $nfet [dict get $latch outputn]]
    lappend lines [device outnn outn outp vss vss $nfet [dict get $latch outputn]]
    lappend lines [device outpp outp outn ptail vdd $pfet [dict get $latch outputp]]
    lappend lines [device outpn outn outp ptail vdd $pfet [dict get $latch outputp]]
    lappend lines [device resetp outp dp vss vss $nfet [dict get $latch reset]]
    lappend lines [device resetn outn dn vss vss $nfet [dict get $latch reset]]

    # az is a third input of q's gate, so the latch powers up and leaves
    # auto-zero with out low instead of resting at its balance point
    lappend lines "* nor set-reset latch: both inputs low during the reset hold it"
    lappend lines [device qpa q_s outn vdd vdd $pfet $p]
    lappend lines [device qpr q_r az q_s vdd $pfet $p]
    lappend lines [device qpb q qb q_r vdd $pfet $p]
    lappend lines [device qna q outn vss vss $nfet $n]
    lappend lines [device qnb q qb vss vss $nfet $n]
    lappend lines [device qnr q az vss vss $nfet $n]
    lappend lines [device qbpa qb_s outp vdd vdd $pfet $p]
    lappend lines [device qbpb qb q qb_s vdd $pfet $p]
    lappend lines [device qbna qb outp vss vss $nfet $n]
    lappend lines [device qbnb qb q vss vss $nfet $n]

    lappend lines "* output and complements"
    set inverters {out qb out clkb clk clkb}
    if {"eqb" in $ports} {
        lappend inverters eqb eq eqb
    }
    foreach {name input output} $inverters {
        lappend lines [device ${name}p $output $input vdd vdd $pfet $p]
        lappend lines [device ${name}n $output $input vss vss $nfet $n]
    }
    lappend lines ".ends comparator"
    return [join $lines \n]\n
}
