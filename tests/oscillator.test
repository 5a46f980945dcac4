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

# the settling bench on a stand-in whose frequency runs from fstart to ffinal
# with tau after en or after the ramp; the figures of both transients
proc settling_standin {name parameters} {
    set channel [open [file join $::root benches settling.spice] r]
    set text [string map [list {$ROOT} $::root] [read $channel]]
    close $channel
    set instance "xdut vdd 0 en out ring_oscillator"
    if {[string first $instance $text] < 0} {
        error "settling.spice has no '$instance'"
    }
    set standin ".include \"[file join $::here cases oscillator_standin.spice]\"\n.param $parameters\n$instance"
    set folder [file join $::root build tests settling]
    file mkdir $folder
    set deck [file join $folder $name.spice]
    set channel [open $deck w]
    puts -nonewline $channel [string map [list $instance $standin] $text]
    close $channel
    set output [exec tclsh [file join $::root bin pengm] spice $deck 2>@1]
    set figures {}
    foreach {match key value} [regexp -all -inline -line {^(\w+_(?:en|power)) = (\S+)$} $output] {
        dict set figures $key $value
    }
    return $figures
}

# within a cycle of the stand-in's own times: 80 to 36 MHz with 300 ns is
# within 2 percent from 300 ns ln(44 / 36 / 0.02) = 1233.8 ns, below the
# band's fast edge (44.38 MHz) from 300 ns ln(44 / 8.38) = 497.4 ns, and
# fastest at the first cycle, about 78.6 MHz
test oscillator-settling-fall {a clock falling from above, after en and after the ramp, against its own law} -body {
    set figures [settling_standin fall {fstart=80e6 ffinal=36e6 tau=300n}]
    lmap case {en power} {
        list [expr {abs([dict get $figures settle_ns_$case] - 1233.8) < 28}] \
            [expr {abs([dict get $figures band_ns_$case] - 497.4) < 23}] \
            [expr {abs([dict get $figures fastest_mhz_$case] / 78.6 - 1) < 0.02}] \
            [expr {abs([dict get $figures final_mhz_$case] / 36 - 1) < 0.001}]
    }
} -result {{1 1 1 1} {1 1 1 1}}

# 20 to 36 MHz: within 2 percent from 300 ns ln(16 / 36 / 0.02) = 930.3 ns,
# above the slow edge (33.72 MHz) from 300 ns ln(16 / 2.28) = 584.9 ns, and
# the fastest cycle before then is the last one outside 2 percent
test oscillator-settling-rise {a clock rising from below takes its fastest cycle at the end, not the start} -body {
    set figures [settling_standin rise {fstart=20e6 ffinal=36e6 tau=300n}]
    list [expr {abs([dict get $figures settle_ns_en] - 930.3) < 28}] \
        [expr {abs([dict get $figures band_ns_en] - 584.9) < 30}] \
        [expr {[dict get $figures fastest_mhz_en] > 34.5 && [dict get $figures fastest_mhz_en] < 35.3}]
} -result {1 1 1}

test oscillator-settling-band-edge {settled just below the slow edge never holds the band, just above it does} -body {
    set below [settling_standin below {fstart=80e6 ffinal=33.70e6 tau=300n}]
    set above [settling_standin above {fstart=80e6 ffinal=33.75e6 tau=300n}]
    list [dict get $below band_ns_en] [expr {[dict get $above band_ns_en] < 1000}]
} -result {10000 1}

test oscillator-settling-drift {a clock that still drifts 0.5 percent over its last ten periods voids the run, one that drifts less does not} -body {
    set slower [catch {settling_standin drifting {fstart=80e6 ffinal=36e6 tau=600n}} message]
    set settled [settling_standin drifting_less {fstart=80e6 ffinal=36e6 tau=550n}]
    list $slower [string match {*ngspice failed*} $message] [dict exists $settled settle_ns_en]
} -result {1 1 1}

test oscillator-settling-dead {a clock that never runs voids the run} -body {
    settling_standin dead {mode=1}
} -returnCodes error -match glob -result {*ngspice failed*}

cleanupTests
