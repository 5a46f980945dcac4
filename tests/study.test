package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# a study bench around a fixture of tests/cases, at tt, in a folder of its own
proc bench_on {bench fixture {map {}}} {
    set channel [open [file join $::here cases $fixture.spice] r]
    set text [string map $map [read $channel]]
    close $channel
    set channel [open [file join $::root benches study network.spice] r]
    set network [read $channel]
    close $channel
    set deck [pengm::study::compose [file join $::root benches study $bench.spice] \
        [list [pengm::study::header tt] $text $network]]
    set folder [file join $::root build tests study $bench-$fixture-[llength $map]]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed in $folder"
    }
    return [pengm::study::figures $output $folder]
}

test study-kickback-1 {with no comparator the kickback reads below 0.01 mV, the stepping inputs' own lag left out} -body {
    set figures [bench_on kickback study_no_comparator]
    expr {[dict get $figures kickback_mv] < 0.01}
} -result 1

# R C dV/dt (1 - exp(-t_r / (R C_total))) with C = 2 fF, C_total = 22 fF,
# R = 20 kohm, a 1 V step of 1 ns: 35.9 mV
test study-kickback-2 {a 2 fF capacitor stepped by 1 V in 1 ns reads the hand value within 25 percent} -body {
    set figures [bench_on kickback study_capacitor_kick]
    set hand [expr {20e3 * 2e-15 * 1e9 * (1 - exp(-1e-9 / (20e3 * 22e-15))) * 1000}]
    set ratio [expr {[dict get $figures kickback_mv] / $hand}]
    expr {$ratio > 0.75 && $ratio < 1.25}
} -result 1

# an ideal preamplifier of one 20 ns pole, reset by eq, strobed three clocks
# of 44 MHz after the step: eq is released half a clock in, so the output has
# settled to f = 1 - exp(-2.5 T / 20 ns) and the trip point moves by
# vos (1 - f) / f
test study-residual-1 {no planted offset reads below 0.02 mV on the ideal preamplifier} -body {
    set figures [bench_on residual study_ideal_preamp {PLANTED 0.003}]
    expr {abs([dict get $figures trip_mv]) < 0.02}
} -result 1

test study-residual-2 {the shift follows the planted offset, planted positive first} -body {
    set figures [bench_on residual study_ideal_preamp {PLANTED 0.003}]
    list [expr {[dict get $figures residual_plus_mv] > 0}] [expr {[dict get $figures residual_minus_mv] < 0}]
} -result {1 1}

test study-residual-3 {the shift follows the planted offset, planted negative first} -body {
    set figures [bench_on residual study_ideal_preamp {PLANTED -0.003}]
    list [expr {[dict get $figures residual_plus_mv] < 0}] [expr {[dict get $figures residual_minus_mv] > 0}]
} -result {1 1}

test study-residual-4 {the shift against vos (1 - f) / f by hand, within 25 percent} -body {
    set figures [bench_on residual study_ideal_preamp {PLANTED 0.003}]
    set settled [expr {1 - exp(-2.5 / 44e6 / 20e-9)}]
    set hand [expr {3.0 * (1 - $settled) / $settled}]
    set ratio [expr {[dict get $figures residual_plus_mv] / $hand}]
    expr {$ratio > 0.75 && $ratio < 1.25}
} -result 1

test study-settle-1 {the settled fraction of the ideal preamplifier against 1 - exp(-(3 T - T / 2) / 20 ns)} -body {
    set figures [bench_on settle study_ideal_preamp {PLANTED 0.003}]
    set hand [expr {1 - exp(-2.5 / 44e6 / 20e-9)}]
    list [expr {abs([dict get $figures settled_3] - $hand) < 0.01}] \
        [expr {abs([dict get $figures settled_2] - (1 - exp(-1.5 / 44e6 / 20e-9))) < 0.02}]
} -result {1 1}

# the harness's three sigma offset against the same sum by hand from the
# operating points of the preamplifier page's deck and the mismatch tables
test study-offset-1 {vos3 of the chosen preamplifier at tt against a hand sum} -body {
    set sizes [pengm::design::sizes [file join $root build comparator sizes.tcl] preamp]
    set avt [pengm::study::avt [file join $root build char]]
    set harness [pengm::study::harness $sizes $avt "a test"]
    set channel [open [file join $root build comparator preamp_probe.spice] r]
    set netlist [read $channel]
    close $channel
    set folder [file join $root build tests study offset]
    file delete -force $folder
    file mkdir $folder
    set deck "three sigma offset\n[pengm::study::header tt]$netlist$harness"
    append deck ".param taz=400n tstep=500n tclk=22.7n switching=0\nvinp inp 0 {vcm}\nvinn inn 0 {vcm}\n"
    append deck ".control\nlet v = \$vos3\necho \"vos3 = \$&v\"\n"
    foreach device {in1p load1p in2p load2p} kind {pfet nfet pfet nfet} {
        foreach value {gm gds} {
            append deck "let x = @m.xdut.x$device.msky130_fd_pr__${kind}_g5v0d10v5\[$value\]\n"
            append deck "echo \"${device}_$value = \$&x\"\n"
        }
    }
    append deck ".endc\n.end\n"
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set previous [pwd]
    cd $folder
    catch {exec ngspice -b run.sp 2>@1} output
    cd $previous
    set op [pengm::study::figures $output $folder]
    dict with op {}
    set devices [dict get $sizes preamp]
    set p [expr {[dict get $avt pfet] / 1000.0}]
    set n [expr {[dict get $avt nfet] / 1000.0}]
    set first [expr {$p ** 2 / [pengm::study::area [dict get $devices in1]]
        + $n ** 2 / [pengm::study::area [dict get $devices load1]] * ($load1p_gm / $in1p_gm) ** 2}]
    set second [expr {$p ** 2 / [pengm::study::area [dict get $devices in2]]
        + $n ** 2 / [pengm::study::area [dict get $devices load2]] * ($load2p_gm / $in2p_gm) ** 2}]
    set gain [expr {$in1p_gm / ($load1p_gm + $in1p_gds + $load1p_gds)}]
    set hand [expr {3 * sqrt($first + $second / $gain ** 2)}]
    expr {abs($vos3 / $hand - 1) < 0.02}
} -result 1

# worst corner

test study-worst-1 {the least value, lower one first and last} -body {
    list [pengm::study::worst {tt 0.97 ss_hot 0.91} min] [pengm::study::worst {tt 0.91 ss_hot 0.97} min]
} -result {{ss_hot 0.91} {tt 0.91}}

test study-worst-2 {the greatest value, higher one first and last} -body {
    list [pengm::study::worst {tt 0.4 ff_cold 1.2} max] [pengm::study::worst {tt 1.2 ff_cold 0.4} max]
} -result {{ff_cold 1.2} {tt 1.2}}

test study-worst-3 {no corner to pick from} -body {
    pengm::study::worst {} max
} -returnCodes error -result {no corner to pick from}

test study-table-1 {a figure past its limit is marked, one inside is not} -body {
    set table [pengm::study::table {cand {settled_3 {tt 0.951 ss_hot 0.949} kickback_mv {tt 0.99}}}]
    list [regexp {0.949 at ss_hot \(misses\)} $table] [regexp {0.99 at tt\n} $table]
} -result {1 1}

# the figures of a run

test study-figures-1 {name = number lines are read} -body {
    pengm::study::figures "Circuit: x\nsettled_3 = 0.97\nkickback_mv = 1.5e-1\n" run
} -result {settled_3 0.97 kickback_mv 1.5e-1}

test study-figures-2 {a failed measure fails the run} -body {
    pengm::study::figures "settled_3 = 0.97\n meas tran strobe_rise find lat at=1e-6 failed!\n" run
} -returnCodes error -match glob -result {run:2: *failed!}

test study-figures-3 {a figure that is not a number fails the run} -body {
    pengm::study::figures "kickback_mv = nan\n" run
} -returnCodes error -result {run:1: kickback_mv 'nan' is not a number}

test study-figures-4 {a run that prints nothing fails} -body {
    pengm::study::figures "Circuit: x\n" run
} -returnCodes error -result {run: no figures}

test study-compose-1 {a bench that does not end with .end is refused} -body {
    pengm::study::compose [file join $here cases study_no_comparator.spice] {}
} -returnCodes error -match glob -result {*study_no_comparator.spice: the deck does not end with .end}

# the corners of the study against the specification's

test study-corners-1 {the study's corners are the comparator's of the locked limits} -body {
    set channel [open [file join $root signoff comparator.limits.toml] r]
    set text [read $channel]
    close $channel
    set locked {}
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {"\[\[spec\]\]" \x01} $block] \x01] 0]
        regexp {name = "(\w+)"} $block -> name
        regexp {process = "(\w+)"} $block -> process
        regexp {vdd = ([0-9.]+)} $block -> vdd
        regexp {temp = (-?[0-9]+)} $block -> temp
        set passive typical
        regexp {res = "(\w+)"} $block -> passive
        dict set locked $name [list process $process vdd $vdd temp $temp passive $passive]
    }
    set ours [dict map {name values} $pengm::corners::comparator {list {*}$values}]
    expr {$locked eq $ours}
} -result 1

cleanupTests
