package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

pengm::solver::configure [file join $root build char]

# a bench dict of three clocks at the edges of a band of 30 to 40 MHz
set bench {strobe_clocks 3 band {30e6 40e6}}

proc refused {script} {
    catch {uplevel 1 $script} message
    regsub {^/\S*/} $message "" message
    return $message
}

test predict-ratio-1 {ratios just inside and just past 0.75 and 1.25} -body {
    lmap measured {0.7501 0.7499 1.2499 1.2501} {
        pengm::predict::verdict [pengm::predict::ratio $measured 1.0]
    }
} -result {ok miss ok miss}

test predict-ratio-2 {a settled fraction is compared on what is left: 0.98 against 0.96 is a ratio of 0.5} -body {
    format %.3f [pengm::predict::ratio 0.98 0.96 1]
} -result 0.500

test predict-ratio-3 {a garbled or missing figure, or a prediction of zero, has no ratio} -body {
    list [refused {pengm::predict::ratio x 1}] [refused {pengm::predict::ratio 1 {}}] [refused {pengm::predict::ratio 1 0}]
} -result {{ratio: 'x' is not a number} {ratio: '' is not a number} {ratio: 1 against 0 has no ratio}}

test predict-worst-1 {the corner furthest from one, unequal values in both orders and both directions} -body {
    list [pengm::predict::worst {a 0.9 b 1.3}] [pengm::predict::worst {a 1.3 b 0.9}] \
        [pengm::predict::worst {a 0.5 b 1.9}] [pengm::predict::worst {a 1.9 b 0.5}]
} -result {{b 1.3} {a 1.3} {a 0.5} {b 0.5}}

test predict-wiring-1 {predictions that assume wiring on the simulated schematic, or say nothing of it, are refused} -body {
    set path [file join $root build tests predict wiring.tcl]
    file mkdir [file dirname $path]
    set result {}
    foreach {name text} {
        with "gain {corners {tt 8}}\nwiring {mid 13.5e-15 pre 0}\n"
        without "gain {corners {tt 8}}\n"
        none "gain {corners {tt 8}}\nwiring {mid 0 pre 0.0}\n"
    } {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        if {[catch {pengm::predict::read_predictions $path} message]} {
            lappend result [regsub {^/\S*/} $message ""]
        } else {
            lappend result [dict get $message gain corners tt]
        }
    }
    set result
} -result {{wiring.tcl: the predictions assume 13.5e-15 F of wiring on mid, where the simulated schematic has none} {wiring.tcl: the predictions do not say what wiring they assume} 8}

test predict-missing-1 {a prediction missing at a corner fails the check} -body {
    refused {pengm::predict::predicted {gain {corners {tt 7}}} gain ss_hot}
} -result {the predictions have no gain at ss_hot}

test predict-parse-1 {a bench output without a figure, or with an error line, fails the check} -body {
    list [refused {pengm::predict::need [pengm::study::figures "gain = 7\n" "noise at tt"] noise_uv "noise at tt"}] \
        [refused {pengm::study::figures "gain = 7\nError: no such vector\n" "noise at tt"}] \
        [refused {pengm::study::figures "gain = seven\n" "noise at tt"}]
} -result {{noise at tt: no noise_uv in the output} {noise at tt:2: Error: no such vector} {noise at tt:1: gain 'seven' is not a number}}

test predict-deck-1 {the planted offset reaches the offset bench's input line, and a change that finds no line is refused} -body {
    set netlists [list [file join $root build comparator comparator.spice]]
    set deck [pengm::predict::deck $root offset tt $netlists [list "einp inpsrc inn dac 0 1" "einp inpsrc planted dac 0 1\nvplanted inn planted 0.001"]]
    list [regexp -line {^vplanted inn planted 0.001$} $deck] \
        [refused {pengm::predict::deck $root offset tt $netlists [list "binp inp 0 v = v(inn) + v(dac)" "binp inp 0 v = v(inn) + v(dac) - 0.001"]}]
} -result {1 {offset.spice has no line 'binp inp 0 v = v(inn) + v(dac)' to change}}

test predict-compare-1 {every figure at every corner with its ratio and verdict} -body {
    set predictions {
        gain {corners {tt 8}} noise_uv {corners {tt 300}} settled_balanced {corners {tt 0.98}}
        decision_fast_ns {corners {tt 70}} decision_slow_ns {corners {tt 85}} offset_residual_mv {corners {tt 0.2}}
        gain_pl {corners {tt 2.5}} divisor_latch {corners {tt 30}} divisor_prelatch {corners {tt 40}}
        vsd_pair1_low_mv {corners {tt -12}} vsd_tail1_top_mv {corners {tt 300}} strobe_output_ns {corners {tt 2.5}}
    }
    set measured {tt {noise {gain 6 noise_uv 330 gain_pl 2.8} settled {settled 0.99} decision {fast_ns 72 slow_ns 90 strobe_output_ns 2}
        planted {shift_mv 1.0} latch {divisor 40} prelatch {divisor 20} low {vsd_pair1_mv 15} top {vsd_tail1_mv 330}}}
    lmap row [pengm::predict::compare $predictions $measured] {
        set ratio [lindex $row 4]
        if {$ratio ne "none"} {
            set ratio [format %.3f $ratio]
        }
        list [lindex $row 0] $ratio [lindex $row 5]
    }
} -result {{gain 0.750 ok} {noise 1.100 ok} {settled 0.500 miss} {decision 1.029 ok} {decision36 1.059 ok} {strobe_output 0.800 ok} {residual 5.000 miss} {gain_pl 1.120 ok} {divisor_latch 1.333 miss} {divisor_prelatch 0.500 miss} {vsd_pair1_low none miss} {vsd_tail1_top 1.100 ok}}

test predict-signed-1 {a voltage at or below zero on either side has no ratio and is a miss; the furthest corner is then that one} -body {
    list [pengm::predict::signed_ratio 20 25] [pengm::predict::signed_ratio -5 20] [pengm::predict::signed_ratio 20 -5] \
        [pengm::predict::signed_ratio 0 20] [pengm::predict::verdict none] \
        [pengm::predict::worst {a 1.5 b none}] [pengm::predict::worst {a none b 1.5}] \
        [refused {pengm::predict::signed_ratio 20 x}]
} -result {0.8 none none none miss {b none} {a none} {ratio: 'x' is not a number}}

# made-up bench outputs of one corner, each run's text replaced where given
proc outputs {corner changes} {
    set outputs [dict create]
    dict for {name text} {
        noise "gain = 12\nalpha = 0.8\ngain_op = 28.8\nnoise_uv = 300\n"
        decision "decision_ns_1_fast = 70\ndecision_ns_2_fast = 71\ndecision_ns_1_slow = 80\ndecision_ns_2_slow = 82\n"
        settled "settled = 0.99\n"
        offset "offset_mv = 0.105\n"
        planted "offset_mv = 0.305\n"
        latch "offset_mv = -0.895\n"
        prelatch "offset_mv = -0.195\n"
        low "vsd_pair1_mv = 120\nvsd_tail1_mv = 900\n"
        top "vsd_pair1_mv = 1100\nvsd_tail1_mv = 350\n"
    } {
        if {[dict exists $changes $name]} {
            set text [dict get $changes $name]
        }
        dict set outputs [list $name $corner] $text
    }
    return $outputs
}

proc new_figures {values} {
    lmap {bench figure} {noise gain_pl latch divisor prelatch divisor} {
        format %.4g [dict get $values $bench $figure]
    }
}

test predict-plant-1 {a source in series with xinp's gate on the built netlist: its own gate node held above pl_p, every other line kept} -body {
    set path [file join $root build comparator comparator.spice]
    set text [file_text $path]
    set planted [pengm::predict::plant $text xinp 0.03 build/comparator/comparator.spice]
    set before [split $text \n]
    set after [split $planted \n]
    set index [lsearch -regexp $after {^xinp\s}]
    list [lindex $after 0] [lrange [lindex $after $index] 0 4] [lindex $after $index+1] \
        [expr {[llength $after] - [llength $before]}] \
        [expr {[lrange $before 1 $index-1] eq [lrange $after 1 $index-1] && [lrange $before $index+1 end] eq [lrange $after $index+2 end]}]
} -result {{* generated by bin/pengm predict from build/comparator/comparator.spice with 0.03 V in series with the gate of xinp; edits are overwritten} {xinp dp xinp_planted tail vss} {vplanted_xinp xinp_planted pl_p 0.03} 1 1}

test predict-plant-2 {a source in series with xplp's gate sits between the plate and the gate} -body {
    set planted [pengm::predict::plant [file_text [file join $root build comparator comparator.spice]] xplp 0.03 comparator.spice]
    list [regexp -line {^xplp\s+pl_n\s+xplp_planted\s+plcs\s+plcs\s} $planted] \
        [regexp -line {^vplanted_xplp xplp_planted lat_p 0.03$} $planted] [regexp -line {^xplp\s+\S+\s+lat_p\s} $planted]
} -result {1 1 0}

test predict-plant-3 {a netlist without the device line, with a garbled or a doubled one, or a voltage that is not a number is refused} -body {
    set renamed [file_text [file join $here cases predict_latch_renamed.spice]]
    set garbled [file_text [file join $here cases predict_latch_garbled.spice]]
    list [refused {pengm::predict::plant $renamed xinp 0.03 predict_latch_renamed.spice}] \
        [refused {pengm::predict::plant $garbled xinp 0.03 predict_latch_garbled.spice}] \
        [refused {pengm::predict::plant $garbled xinn 0.03 predict_latch_garbled.spice}] \
        [refused {pengm::predict::plant $renamed xlatp 30m predict_latch_renamed.spice}]
} -result {{predict_latch_renamed.spice has no device line xinp to plant a source at} {predict_latch_garbled.spice: the device line xinp has no drain, gate, source, body and model} {predict_latch_garbled.spice has 2 device lines xinn} {plant: '30m' is not a voltage}}

test predict-runs-1 {the planted runs read a copy of the netlist in their own folder, and build/comparator is left as it was} -body {
    set out [file join $root build tests predict runs]
    file delete -force $out
    set netlist [file join $root build comparator comparator.spice]
    set before [file_text $netlist]
    set predictions [pengm::predict::read_predictions [file join $root build comparator predictions.tcl]]
    set commands [pengm::predict::runs $root $out $predictions]
    set result [list [dict size $commands] [expr {[file_text $netlist] eq $before}]]
    foreach {name device} {latch xinp prelatch xplp offset ""} {
        set folder [file join $out $name-ss_cold]
        set deck [file_text [file join $folder run.sp]]
        set copy [file join [file normalize $folder] comparator.spice]
        lappend result [string match "*.include \"$copy\"*" $deck] [string match "*.include \"$netlist\"*" $deck] \
            [expr {[file exists $copy] && [regexp -line "^vplanted_$device ${device}_planted \\S+ 0.03\$" [file_text $copy]]}]
    }
    set result
} -result {54 1 1 0 1 1 0 1 0 1 0}

test predict-divisor-1 {measured divisors from made-up outputs, unequal in both orders and of both orders of magnitude} -body {
    list [new_figures [pengm::predict::measured [outputs tt {}] tt $::bench]] \
        [new_figures [pengm::predict::measured [outputs tt {latch "offset_mv = 0.095\n" prelatch "offset_mv = -2.895\n"}] tt $::bench]]
} -result {{3 30 100} {3 3000 10}}

test predict-divisor-2 {a shift against the netlist's polarity, or none, is refused, and a negative source must raise the trip point} -body {
    list [refused {pengm::predict::measured [outputs tt {latch "offset_mv = 1.105\n"}] tt $::bench}] \
        [refused {pengm::predict::measured [outputs tt {prelatch "offset_mv = 0.105\n"}] tt $::bench}] \
        [format %.4g [pengm::predict::divisor 0.105 1.105 -0.03 "latch pair at tt"]] \
        [refused {pengm::predict::divisor 0.105 -0.895 -0.03 "latch pair at tt"}]
} -result {{latch pair at tt: +30 mV at the gate moved the trip point by +1 mV, where the netlist's polarity gives a shift of the opposite sign} {prelatch pair at tt: +30 mV at the gate moved the trip point by +0 mV, where the netlist's polarity gives a shift of the opposite sign} 30 {latch pair at tt: -30 mV at the gate moved the trip point by -1 mV, where the netlist's polarity gives a shift of the opposite sign}}

test predict-divisor-3 {a missing or garbled figure of the new runs, or a gain that leaves no pre-latch gain, fails the check} -body {
    list [refused {pengm::predict::measured [outputs tt {noise "gain = 12\nalpha = 0.8\nnoise_uv = 300\n"}] tt $::bench}] \
        [refused {pengm::predict::measured [outputs tt {latch "mid_stored_mv = 0\n"}] tt $::bench}] \
        [refused {pengm::predict::measured [outputs tt {prelatch "offset_mv = -0.1x\n"}] tt $::bench}] \
        [refused {pengm::predict::measured [outputs tt {noise "gain = 12\nalpha = 0\ngain_op = 28.8\nnoise_uv = 300\n"}] tt $::bench}] \
        [refused {pengm::predict::measured [dict remove [outputs tt {}] {prelatch tt}] tt $::bench}]
} -result {{noise at tt: no gain_op in the output} {latch pair at tt: no offset_mv in the output} {prelatch pair at tt:1: offset_mv '-0.1x' is not a number} {noise at tt: a gain of 12 and an alpha of 0 leave no pre-latch gain} {prelatch pair at tt: no output of the run}}

test predict-read-1 {a predictions file that cannot be read or is garbled is refused} -body {
    set path [file join $root build tests predict garbled.tcl]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "gain \{corners"
    close $channel
    list [refused {pengm::predict::read_predictions nofile.tcl}] [refused {pengm::predict::read_predictions $path}]
} -result {{nofile.tcl: cannot read the predictions} {garbled.tcl: not a dict of keys and values (unbalanced braces or an odd number of words)}}

test predict-strobe-1 {from the strobe to out: the decision less n clocks of the edge it ran at, the later of both edges in either order} -body {
    set band {strobe_clocks 3 band {36e6 44e6}}
    set later_fast [pengm::predict::measured [outputs tt {decision "decision_ns_1_fast = 76\ndecision_ns_2_fast = 75\ndecision_ns_1_slow = 90\ndecision_ns_2_slow = 91\n"}] tt $band]
    set later_slow [pengm::predict::measured [outputs tt {decision "decision_ns_1_fast = 70\ndecision_ns_2_fast = 71\ndecision_ns_1_slow = 92\ndecision_ns_2_slow = 91\n"}] tt $band]
    list [format %.3f [dict get $later_fast decision strobe_output_ns]] [format %.3f [dict get $later_slow decision strobe_output_ns]]
} -result {7.818 8.667}

# the first pair's source-drain voltage at the bottom of the input range
# where it is smallest, from the equations against an operating point of the
# netlist; 25 mV, because a 30 mV error must fail
test predict-vsd-1 {the first pair's V_SD at fs, 3.0 V, 125 C and 0.3 V within 25 mV of the netlist's operating point} -body {
    set predictions [pengm::predict::read_predictions [file join $root build comparator predictions.tcl]]
    set predicted [pengm::predict::predicted $predictions vsd_pair1_low_mv fs_hot_low]
    set folder [file join $root build tests predict vsd]
    file delete -force $folder
    file mkdir $folder
    set cells [list [file join $root build comparator preamp.spice] [file join $root build comparator comparator.spice]]
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel [pengm::predict::deck $root operating fs_hot_low $cells {} 0.3]
    close $channel
    set output [exec sh -c "cd '$folder' && ngspice -b run.sp 2>&1"]
    if {![regexp -line {^vsd_pair1_mv = (\S+)} $output -> measured]} {
        error "the operating point printed no vsd_pair1_mv"
    }
    list [expr {$measured > 0}] [expr {abs($measured - $predicted) < 25 ? "within" : [format "%.1f mV against %.1f predicted" $measured $predicted]}]
} -result {1 within}

cleanupTests
