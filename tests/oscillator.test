package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

pengm::solver::configure [file join $root build char]

proc oscillator_point {name} {
    return [dict merge [dict get $pengm::oscillator::corners $name] [list name $name]]
}

# one deck at a corner of the oscillator, in a folder of its own
proc oscillator_spice {deck corner} {
    set channel [open [file join $::here cases $deck] r]
    set lines [split [read $channel] \n]
    close $channel
    set folder [file join $::root build tests oscillator-[file rootname $deck]-$corner]
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel "[lindex $lines 0]\n[pengm::oscillator::header $corner][join [lrange $lines 1 end] \n]"
    close $channel
    set output [exec ngspice -b [file join $folder run.sp] 2>@1]
    return [lmap {match value} [regexp -all -inline -line {^\S+ = ([-+]?[0-9.]+e[-+][0-9]+)$} $output] {
        expr {abs($value)}
    }]
}

# period: N C_L (dV_fall / I_n + dV_rise / I_p) by hand for 5 stages of
# 6 fF, 2 V at 5 uA and 1.5 V at 6 uA: 30 fF (0.4 + 0.25) us = 19.5 ns
test oscillator-period-hand {the period against a hand calculation} -body {
    format %.4f [expr {1e9 * [pengm::oscillator::period 5 6e-15 2.0 5e-6 1.5 6e-6]}]
} -result 19.5000

test oscillator-period-garbled {a period of a missing current fails} -body {
    pengm::oscillator::period 5 6e-15 2.0 0 1.5 6e-6
} -returnCodes error -match glob -result {period: '0' is not a positive number}

# the kit's parameters read by hand against ngspice's own strips. At 125 C
# the strips' substrate diodes leak tens of nA, which reads as a lower
# resistance, so the second corner is ss_cold
test oscillator-resistor-simulated {res_generic_nd from the kit's parameters against ngspice at tt and at ss_cold} -body {
    set result {}
    foreach corner {tt ss_cold} {
        set point [oscillator_point $corner]
        lassign [oscillator_spice oscillator_resistor.spice $corner] short long
        foreach simulated [list $short $long] length {300 3300} {
            set computed [pengm::oscillator::resistance [list w 0.42 l $length] [dict get $point process] \
                [dict get $point res] [dict get $point temp]]
            lappend result [expr {abs($computed / $simulated - 1) < 0.01}]
        }
    }
    set result
} -result {1 1 1 1}

test oscillator-resistor-setting {an unknown resistor setting fails} -body {
    pengm::oscillator::sheet tt medium
} -returnCodes error -match glob -result {resistor setting 'medium' is not one of*}

# the beta multiplier's current against the bias alone with an ideal mirror
test oscillator-beta-simulated {I_B of the equations against ngspice at tt and at ff_hot} -body {
    set sizes [pengm::oscillator::targets [file join $root design ring_oscillator.tcl]]
    set result {}
    foreach corner {tt ff_hot} {
        set simulated [lindex [oscillator_spice oscillator_bias.spice $corner] 0]
        set computed [dict get [pengm::oscillator::beta_current $sizes [oscillator_point $corner]] current]
        lappend result [expr {abs($computed / $simulated - 1) < 0.15}]
    }
    set result
} -result {1 1}

# band check
set band {33.723e6 44.3835e6}

test oscillator-band-inside {just inside both edges} -body {
    dict get [pengm::oscillator::check_band $band {a 33.73e6 b 44.38e6}] misses
} -result {}

test oscillator-band-below {just past the slow edge} -body {
    dict get [pengm::oscillator::check_band $band {a 33.72e6 b 44.38e6}] misses
} -match glob -result {*33.72 MHz at a is below the band's slow edge of 33.72 MHz*}

test oscillator-band-above {just past the fast edge} -body {
    dict get [pengm::oscillator::check_band $band {a 33.73e6 b 44.39e6}] misses
} -match glob -result {*44.39 MHz at b is above the band's fast edge of 44.38 MHz*}

test oscillator-band-order {the slowest and fastest corner in both orders} -body {
    set first [pengm::oscillator::check_band $band {a 35e6 b 40e6}]
    set second [pengm::oscillator::check_band $band {b 40e6 a 35e6}]
    list [dict get $first slowest] [dict get $first fastest] [dict get $second slowest] [dict get $second fastest]
} -result {a b a b}

test oscillator-band-swapped {a band whose edges are swapped fails} -body {
    pengm::oscillator::check_band {44e6 33e6} {a 35e6}
} -returnCodes error -match glob -result {band '44e6 33e6' is not a slow and a faster edge}

test oscillator-band-garbled {a frequency that is no number fails} -body {
    pengm::oscillator::check_band $band {a fast}
} -returnCodes error -match glob -result {band check: 'fast' at a is not a frequency}

test oscillator-band-missing {a missing bench value file fails} -body {
    set sizes [pengm::oscillator::targets [case oscillator_missing_bench]]
    pengm::oscillator::band [dict get $sizes band bench]
} -returnCodes error -match glob -result {*no_such_bench.tcl: cannot read the bench file}

test oscillator-band-from-bench {the band is the comparator's, not typed} -body {
    set bench [pengm::bench::read [file join $root build comparator bench.tcl]]
    expr {[pengm::oscillator::band [file join $root build comparator bench.tcl]] eq [dict get $bench band]}
} -result 1

test oscillator-design-missing {a design without its references fails} -body {
    pengm::oscillator::targets [case oscillator_missing_key]
} -returnCodes error -match glob -result {*reference*missing*}

test oscillator-design-even {an even ring fails} -body {
    pengm::oscillator::targets [case oscillator_even]
} -returnCodes error -match glob -result {*stages: a ring needs an odd number of stages}

test oscillator-netlist-startup {the netlist holds the start-up switch and every stage} -body {
    set sizes [pengm::oscillator::targets [file join $root design ring_oscillator.tcl]]
    set text [pengm::oscillator::netlist $sizes]
    list [regexp -line {^xsu\s+vpb\s+su\s+vss} $text] [llength [regexp -all -inline -line {^xni\d} $text]] \
        [regexp {xhigh_po} $text]
} -result {1 5 0}

cleanupTests
