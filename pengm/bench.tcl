namespace eval pengm::bench {
    # keys of the bench dict that the generated includes read
    variable keys {strobe_clocks eq_clocks step autozero steps sample_step clock_fall vcm band assumed}

    # trip-point searches: 11 bits, 10 uV at the SAR common mode and 100 uV
    # at every other level, where the offset_ss row's limit is 37.5 mV
    variable search_bits 11
    variable search_lsb {fine 10e-6 coarse 100e-6}
}

# the bench dict written by the solver: every key present and a number
proc pengm::bench::read {path} {
    variable keys
    set bench [dict get [pengm::design::read $path "bench file"] text]
    foreach key $keys {
        if {![dict exists $bench $key]} {
            error "$path: $key is missing"
        }
        foreach value [dict get $bench $key] {
            if {![string is double -strict $value]} {
                error "$path: $key '[dict get $bench $key]' is not a number"
            }
        }
    }
    foreach key {strobe_clocks steps sample_step} {
        set value [dict get $bench $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "$path: $key '$value' is not a whole number"
        }
    }
    foreach key {band assumed} {
        if {[llength [dict get $bench $key]] != 2} {
            error "$path: $key '[dict get $bench $key]' is not two clock frequencies"
        }
        lassign [dict get $bench $key] low high
        if {$low <= 0 || $high <= $low} {
            error "$path: $key '[dict get $bench $key]' is not a slow and a faster clock frequency"
        }
    }
    return $bench
}

# times of the sequencer's pwl points for one signal, as expressions of the
# bench's parameters; the sampling step has neither eq nor a strobe
proc pengm::bench::pulses {bench rise fall {first 0}} {
    set points [list "0 0"]
    for {set index $first} {$index < [dict get $bench steps]} {incr index} {
        if {$index + 1 == [dict get $bench sample_step]} {
            continue
        }
        set start "taz+$index*tstep"
        set on [expr {$rise eq "0" ? $start : "$start+$rise"}]
        lappend points "{$on} 0" "{$on+tedge} {vdd*switching}" "{$start+$fall} {vdd*switching}" "{$start+$fall+tedge} 0"
    }
    return $points
}

# pwl text in continuation lines of a few points each
proc pengm::bench::pwl {name node points} {
    set lines [list "v$name $node 0 pwl([lindex $points 0]"]
    foreach {a b c d} [lrange $points 1 end] {
        lappend lines "+ [string trim [join [list $a $b $c $d]]]"
    }
    lset lines end "[lindex $lines end])"
    return [join $lines \n]
}

# the column sequencer: auto-zero, then every step with eq for part of a
# clock from the input's edge and clk rising n clocks after it; the bench
# sets tclk to tclk_fast or tclk_slow, the edges of the clock band;
# switching = 0 holds az, eq and clk low, strobing = 0 holds clk alone. From
# a later first step, eq and clk rest until that step.
proc pengm::bench::sequencer {bench generator {first 0}} {
    set text "* $generator\n"
    append text [format ".param taz=%s tstep=%s nstrobe=%d eqclocks=%s tfall=%s tedge=1n switching=1 strobing=1\n" \
        [dict get $bench autozero] [dict get $bench step] [dict get $bench strobe_clocks] \
        [dict get $bench eq_clocks] [dict get $bench clock_fall]]
    lassign [dict get $bench band] slow fast
    append text [format ".param tclk_fast=%.6g tclk_slow=%.6g\n" [expr {1.0 / $fast}] [expr {1.0 / $slow}]]
    append text ".csparam taz={taz} tstep={tstep} nstrobe={nstrobe} tclk_fast={tclk_fast} tclk_slow={tclk_slow}\n"
    append text "vaz az 0 pwl(0 {vdd*switching} {taz-tedge} {vdd*switching} {taz} 0)\n"
    append text [pwl eq eq [pulses $bench 0 eqclocks*tclk $first]]\n
    append text [string map {vdd*switching vdd*switching*strobing} [pwl clk clk [pulses $bench nstrobe*tclk tfall $first]]]\n
    return $text
}

# trip-point search inside one transient, one bit a step in the steps
# listed (MSB first), each read 400 ns into its step; the dac node sums the
# register bits with 10 ns linear edges and a 1 ns lag, and sits at mid-scale
# (zero) until the search starts. A token shifts through k0..kN-1 to mark the
# step of each bit, and a bit is kept when out reads low, that is when the dac
# is below the trip point. The final code holds from the step after the last.
proc pengm::bench::search {steps lsb generator {level ""}} {
    set bits [llength $steps]
    if {$bits < 2 || $bits > 16} {
        error "search: [llength $steps] steps is not a bit count of 2 to 16"
    }
    set previous -1
    foreach step $steps {
        if {![string is integer -strict $step] || $step <= $previous} {
            error "search: '$steps' is not a rising list of step numbers"
        }
        set previous $step
    }
    foreach value $lsb {
        if {![string is double -strict $value] || $value <= 0} {
            error "search: '$value' is not a positive step in V"
        }
    }
    if {[llength $lsb] == 2} {
        if {![string is double -strict $level]} {
            error "search: two steps need the level '$level' at which the first holds"
        }
        lassign $lsb fine coarse
        set lsb "{abs(vcm-$level) < 1e-3 ? $fine : $coarse}"
    } elseif {[llength $lsb] != 1} {
        error "search: '$lsb' is not one step or a fine and a coarse step"
    }
    set first [lindex $steps 0]
    set after [expr {[lindex $steps end] + 1}]
    set lines [list "* $generator"]
    lappend lines ".param search_start={taz+$first*tstep} search_bits=$bits search_lsb=$lsb tread=400n tinput=10n tdac=1n"
    lappend lines ".param search_end={taz+$after*tstep}"
    lappend lines ".csparam search_end={search_end} search_lsb={search_lsb} search_bits={search_bits}" ""
    lappend lines "* step marks, read pulses and the start token"
    set marks {}
    set reads {}
    foreach step [concat $steps $after] {
        set start "taz+$step*tstep"
        lappend marks "{$start-tinput/2} 0 {$start+tinput/2} 1 {$start+tstep/2-tinput/2} 1 {$start+tstep/2+tinput/2} 0"
        if {$step != $after} {
            lappend reads "{$start+tread-tinput/2} 0 {$start+tread+tinput/2} 1 {$start+tread+tstep/10} 1 {$start+tread+tstep/10+tinput} 0"
        }
    }
    lappend lines "vsstep sstep 0 pwl(0 0\n+ [join $marks "\n+ "])"
    lappend lines "vsread sread 0 pwl(0 0\n+ [join $reads "\n+ "])"
    lappend lines "vsstart sstart 0 pwl(0 0 {search_start-tstep/2} 0 {search_start-tstep/2+tinput} 1 {search_start+tstep/2-tinput} 1 {search_start+tstep/2} 0)"
    lappend lines "asseq \[sstep sread sstart\] \[dstep dread dstart\] sar_abr"
    lappend lines "asout \[out\] \[dout\] sar_obr"
    lappend lines "asoutb dout doutb sar_inv" ""
    lappend lines "* token chain"
    for {set bit 0} {$bit < $bits} {incr bit} {
        set from [expr {$bit == 0 ? "dstart" : "k[expr {$bit - 1}]"}]
        lappend lines "ask$bit $from dstep NULL NULL k$bit NULL sar_dff0"
    }
    lappend lines "" "* register, MSB first"
    set inputs {}
    set outputs {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend inputs e$bit
        lappend outputs a$bit
        lappend lines "asr$bit \[dread k$bit\] r$bit sar_and"
        lappend lines "asb$bit doutb r$bit NULL NULL b$bit NULL [expr {$bit == 0 ? "sar_dff1" : "sar_dff0"}]"
        lappend lines "ase$bit \[k$bit b$bit\] e$bit sar_or"
    }

    # the bits' currents add up in 1 ohm, so the capacitor in farads is the
    # lag in seconds. Only linear elements and the capacitor lie between the
    # bridges and inp, so the time-step control sees every edge of the dac.
    lappend lines "" "* dac"
    lappend lines "asdac \[$inputs\] \[$outputs\] sar_dbr"
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines "gsdac$bit 0 dac a$bit 0 {[expr {1 << ($bits - 1 - $bit)}]*search_lsb}"
    }
    lappend lines "isdac dac 0 {[expr {1 << ($bits - 1)}]*search_lsb}"
    lappend lines "rsdac dac 0 1"
    lappend lines "csdac dac 0 {tdac}" ""
    lappend lines ".model sar_abr adc_bridge(in_low=0.5 in_high=0.5 rise_delay=100p fall_delay=100p)"
    lappend lines ".model sar_obr adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)"
    lappend lines ".model sar_inv d_inverter(rise_delay=100p fall_delay=100p)"
    lappend lines ".model sar_and d_and(rise_delay=100p fall_delay=100p)"
    lappend lines ".model sar_or d_or(rise_delay=100p fall_delay=100p)"
    lappend lines ".model sar_dff0 d_dff(clk_delay=100p rise_delay=100p fall_delay=100p ic=0)"
    lappend lines ".model sar_dff1 d_dff(clk_delay=100p rise_delay=100p fall_delay=100p ic=1)"
    lappend lines ".model sar_dbr dac_bridge(out_low=0 out_high=1 t_rise={tinput} t_fall={tinput})"
    return [join $lines \n]\n
}

# the spans of the searches against the offset rows' limits: the fine step
# must reach twice the offset row's limit, the coarse step twice offset_ss's.
# The end codes are no measurement, so a span is the last code short of them.
proc pengm::bench::spans {bits lsb limits} {
    set spans {}
    foreach {step row} [list [dict get $lsb fine] offset [dict get $lsb coarse] offset_ss] {
        set span [expr {((1 << ($bits - 1)) - 1) * $step}]
        set limit [expr {max(abs([pengm::comparator::limit $limits $row min]), abs([pengm::comparator::limit $limits $row max]))}]
        if {$span < 2 * $limit * 1e-3} {
            error [format "search: %d bits of %g uV span %.3f mV, less than twice the %s row's limit of %g mV" \
                $bits [expr {$step * 1e6}] [expr {$span * 1e3}] $row $limit]
        }
        lappend spans $row [expr {$span * 1e3}]
    }
    return $spans
}

# a spice number with an optional scale suffix, or {name} of a .param that is one
proc pengm::bench::number {word params} {
    if {[regexp {^\{(\w+)\}$} $word -> name]} {
        if {![dict exists $params $name]} {
            error "'$word' names no parameter"
        }
        set word [dict get $params $name]
    }
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*$} $word -> value scale]} {
        error "'$word' is not a number"
    }
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    return [expr {$scale eq "" ? double($value) : $value * [dict get $scales $scale]}]
}

# the path from the register to inp as ngspice must follow it: every dac
# bridge with finite edges, the dac node fed by bridge-controlled currents
# into a resistor and a capacitor, and inp, where the deck is given, driven by
# e sources from the dac. Returns the edge and the lag in seconds.
proc pengm::bench::check_search {include {deck ""}} {
    set text $include
    if {$deck ne ""} {
        append text \n [join [lrange [split $deck \n] 1 end] \n]
    }

    # logical lines, without comments or the control section
    set lines {}
    set control 0
    foreach line [split [string tolower $text] \n] {
        set line [string trim [regsub {;.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string match .control* $line]} {
            set control 1
        } elseif {[string match .endc* $line]} {
            set control 0
        } elseif {$control} {
            continue
        } elseif {[string index $line 0] eq "+"} {
            if {[llength $lines]} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            }
        } else {
            lappend lines $line
        }
    }

    # parameters, bridge models and bridge outputs
    set params {}
    set bridges {}
    set models {}
    foreach line $lines {
        if {[string match .param* $line]} {
            foreach {match name value} [regexp -all -inline {(\w+)\s*=\s*(\{[^\}]*\}|\S+)} $line] {
                dict set params $name $value
            }
        } elseif {[regexp {^\.model\s+(\S+)\s+dac_bridge\s*\((.*)\)} $line -> name settings]} {
            dict set models $name [regsub -all {\s*=\s*} $settings =]
        }
    }
    if {![dict size $models]} {
        error "search: no dac_bridge model"
    }
    set edge {}
    dict for {name settings} $models {
        foreach key {t_rise t_fall} {
            if {![regexp "(?:^|\\s)$key=(\\S+)" $settings -> word]} {
                error "search: $name has no $key"
            }
            if {[catch {number $word $params} value]} {
                error "search: $name $key $value"
            }
            if {$value <= 0} {
                error "search: $name $key '$word' is not a finite edge"
            }
            lappend edge $value
        }
    }
    foreach line $lines {
        if {[regexp {^a\S*\s+\[([^\]]*)\]\s+\[([^\]]*)\]\s+(\S+)$} $line -> inputs outputs model]
                && [dict exists $models $model]} {
            lappend bridges {*}$outputs
        }
    }

    # what drives the dac and inp
    set resistance 0
    set capacitance 0
    set drivers 0
    set fed {}
    set series {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        set kind [string index $name 0]
        if {$kind in {. x a}} {
            continue
        }
        set nodes [lrange $words 1 2]
        if {$kind eq "b" && [regexp {v\(\s*(dac|inp)\s*[,)]} $line]} {
            error "search: $name, a b source, reads the dac or inp"
        }
        if {"dac" in $nodes} {
            switch -- $kind {
                r - c {
                    if {[lsort $nodes] ne {0 dac}} {
                        error "search: $name does not tie the dac to ground"
                    }
                    if {[catch {number [lindex $words 3] $params} value] || $value <= 0} {
                        error "search: $name '[lindex $words 3]' is not a positive value"
                    }
                    if {$kind eq "r"} {
                        set resistance $value
                    } else {
                        set capacitance $value
                    }
                }
                g {
                    if {[lindex $words 3] ni $bridges || [lindex $words 4] ne "0"} {
                        error "search: $name is not controlled by a dac bridge's output"
                    }
                }
                i {}
                default {
                    error "search: $name drives the dac, which only currents, a resistor and a capacitor may"
                }
            }
        }
        if {$kind eq "e" && [lrange $words 3 4] eq {dac 0}} {
            lappend fed [lindex $nodes 0]
        }
        if {"inp" in $nodes} {
            if {$kind eq "r"} {
                lappend series $name [lindex $nodes [expr {[lindex $nodes 0] eq "inp"}]]
            } elseif {$kind ne "e" || [lrange $words 3 4] ne {dac 0}} {
                error "search: $name drives inp, which only e sources from the dac may"
            } else {
                incr drivers
            }
        }
    }

    # a resistor in series is a driver where an e source from the dac feeds it
    foreach {name node} $series {
        if {$node ni $fed} {
            error "search: $name feeds inp from $node, which no e source from the dac drives"
        }
        incr drivers
    }
    if {$resistance == 0 || $capacitance == 0} {
        error "search: the dac has no resistor and capacitor to ground"
    }
    if {$deck ne "" && !$drivers} {
        error "search: nothing in the deck drives inp from the dac"
    }
    return [list edge [tcl::mathfunc::min {*}$edge] lag [expr {$resistance * $capacitance}]]
}
