package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

pengm::solver::configure [file join $root build char]
set limits [pengm::comparator::limits [file join $root signoff comparator.limits.toml]]

# the message without the folders of a path that it starts with
proc refused {script} {
    catch {uplevel 1 $script} message
    regsub {^/\S*/} $message "" message
    return $message
}

proc close_to {value expected tolerance} {
    expr {abs($value / $expected - 1) < $tolerance}
}

proc solve_case {name} {
    pengm::comparator::solve [pengm::comparator::targets [merge_case $name]] $::limits
}

# merged cases keep the design's lines
proc design_line {keys} {
    key_line [file join $::root design comparator.tcl] $keys
}

proc write_case {name text} {
    set path [file join $::root build tests comparator $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# equations against hand values

test comparator-gain-1 {r = 0.5 and equal gm/ID: gm_in = g I / 2, gm_d = g I / 3, gain 3} -body {
    set g 10.0
    set current 1e-6
    pengm::comparator::stage_gain [expr {$g * $current / 2}] [expr {$g * $current / 3}] 0.5 0
} -result 3.0

test comparator-pole-1 {20 fF on a diode of 10 uS at r = 0.5 is a pole of 4 ns} -body {
    close_to [pengm::comparator::pole 20e-15 10e-6 0.5 0] 4e-9 1e-9
} -result 1

test comparator-division-1 {200 fF into 20 fF of latch and 5 fF of wiring gives 0.889} -body {
    close_to [pengm::comparator::division 200e-15 20e-15 5e-15] 0.888889 1e-5
} -result 1

test comparator-residual-1 {1 mV of offset at f = 0.84 leaves 0.19 mV} -body {
    format %.4f [pengm::comparator::residual 1.0 0.84]
} -result 0.1905

test comparator-settled-1 {two equal poles of 10 ns from rest, 50 ns after release: 1 - 6 exp(-5) = 0.9596} -body {
    format %.4f [pengm::comparator::settled 10e-9 10e-9 0 50e-9]
} -result 0.9596

# tau1 2 ns, tau2 10 ns, release 10 ns, strobe 60 ns, start -150:
# left = -151 exp(-5) = -1.01741, shape = 2 / (2 - 10) (exp(-25) - exp(-5)) = 0.0016845,
# f = 1 - exp(-5) + left shape = 0.993262 - 0.001714 = 0.99155
test comparator-settled-2 {the first stage's leftover of the previous step reaches the output} -body {
    format %.5f [pengm::comparator::settled 2e-9 10e-9 10e-9 60e-9 -150]
} -result 0.99155

# a 10 ns ramp on tau1 = 2 ns leaves (start - 1) tau1 / edge (exp(edge / tau1) - 1)
# exp(-release / tau1) at release: -151 0.2 147.41 exp(-6) = -11.0346; the
# output is then held at hold (1 + left) until release, and the strobe at
# release reads that hold
test comparator-settled-3 {a ramped input edge and the part that eq holds} -body {
    list [format %.4f [pengm::comparator::settled 2e-9 10e-9 12e-9 12e-9 -150 10e-9 0.1]] \
        [pengm::comparator::settled 2e-9 10e-9 5e-9 50e-9 -150 10e-9 0.1]
} -result {-1.0035 0.0}

test comparator-settled-4 {a slower second stage settles less at the same strobe} -body {
    expr {[pengm::comparator::settled 2e-9 12e-9 10e-9 60e-9 -150] < [pengm::comparator::settled 2e-9 10e-9 10e-9 60e-9 -150]}
} -result 1

test comparator-headroom-1 {3.0 V less a source at 2.5 V, 2 / 10 and 50 mV of margin leaves 250 mV} -body {
    format %.3f [pengm::comparator::headroom 3.0 2.5 10 0.05]
} -result 0.250

test comparator-range-1 {collapse at ln(1 / r) / (gm/ID) with cross-coupled loads, 90 percent steering without} -body {
    list [format %.4f [pengm::comparator::collapse 10 0.25]] [format %.4f [pengm::comparator::collapse 10 0]]
} -result {0.1386 0.2944}

test comparator-range-2 {a stage slows 1.33 times at half its collapse point and 3.84 times at 86 percent} -body {
    list [format %.2f [pengm::comparator::slowdown 0.05 0.1]] [format %.2f [pengm::comparator::slowdown 0.086 0.1]] \
        [pengm::comparator::slowdown 0.1 0.1]
} -result {1.33 3.84 Inf}

test comparator-regeneration-1 {1 ns of integration, then 0.2 ns ln(1.65 / (3 mV 10)) = 1.8015 ns} -body {
    format %.4f [expr {1e9 * [pengm::comparator::regeneration 1e-9 0.2e-9 1.65 3e-3 10]}]
} -result 1.8015

# 2 fF on each nor gate's node and 20 fF of load at a swing of 1.65 V: with
# 100 uA in the nfet and 50 uA in the pfet, 2 fF 1.65 / 100 uA + 2 fF 1.65 /
# 25 uA + 20 fF 1.65 / 50 uA = 0.033 + 0.132 + 0.660 = 0.825 ns; swapped,
# 0.066 + 0.066 + 0.660 = 0.792 ns
test comparator-buffer-1 {the inverter drives the load on its weaker device, for unequal on-currents in both orders} -body {
    list [format %.4f [expr {1e9 * [pengm::comparator::buffer 2e-15 20e-15 1.65 100e-6 50e-6]}]] \
        [format %.4f [expr {1e9 * [pengm::comparator::buffer 2e-15 20e-15 1.65 50e-6 100e-6]}]] \
        [catch {pengm::comparator::buffer 2e-15 20e-15 1.65 50uA 100e-6}]
} -result {0.8250 0.7920 1}

# white 1e-16 V2/Hz over 1 / (4 (2 + 10) ns) = 20.83 MHz and 4e-16 / 2.5^2 over
# 25 MHz, no flicker: thermal 2.0833e-9 + 1.6e-9 = 3.6833e-9 V2, doubled
# 85.83 uV; kT/C of 250 fF at 398.15 K: sqrt(2 k T / C) = 209.71 uV, over 7.2
# 29.13 uV; both together 90.64 uV
test comparator-noise-1 {thermal noise counted twice and the plates' kT/C over A alpha} -body {
    set noise [pengm::comparator::input_noise 1e-16 0 4e-16 0 2.5 2e-9 10e-9 398.15 250e-15 7.2]
    list [format %.2f [dict get $noise thermal_uv]] [format %.2f [dict get $noise ktc_uv]] \
        [format %.2f [dict get $noise noise_uv]]
} -result {85.83 29.13 90.64}

test comparator-noise-2 {flicker from 10 kHz to the corner of both poles} -body {
    set noise [pengm::comparator::input_noise 0 1e-12 0 0 2.5 2e-9 10e-9 300 1 1]
    set corner [expr {1 / (2 * acos(-1) * 12e-9)}]
    close_to [dict get $noise flicker_uv] [expr {1e6 * sqrt(2 * 1e-12 * log($corner / 1e4))}] 1e-9
} -result 1

# fraction 1 - exp(-((n - 1/2) T) / 10 ns) reaches 0.95 when (n - 1/2) T = 10 ns ln 20
test comparator-band-1 {the fast edge and the strobe count for a made-up settling} -body {
    proc made_up {n period} {
        expr {1 - exp(-($n - 0.5) * $period / 10e-9)}
    }
    set edge [pengm::comparator::fast_edge made_up 3]
    list [close_to $edge [expr {2.5 / (10e-9 * log(20))}] 1e-3] \
        [pengm::comparator::strobe_count made_up [expr {1 / 44e6}] 8] \
        [pengm::comparator::strobe_count made_up [expr {1 / 120e6}] 3]
} -result {1 2 {}}

test comparator-band-2 {the slow edge: 3 clocks within 100 ns less 15 ns of regeneration and buffers} -body {
    format %.4f [expr {[pengm::comparator::slow_edge 3 100e-9 15e-9] / 1e6}]
} -result 35.2941

test comparator-worst-1 {the least and the greatest of unequal values in both orders} -body {
    list [pengm::comparator::worst {a 1 b 2} min] [pengm::comparator::worst {a 2 b 1} min] \
        [pengm::comparator::worst {a 1 b 2} max] [pengm::comparator::worst {a 2 b 1} max]
} -result {{a 1} {b 1} {b 2} {a 2}}

test comparator-worst-2 {no values, a garbled value and an unknown sense are refused} -body {
    list [refused {pengm::comparator::worst {} min}] [refused {pengm::comparator::worst {a x} min}] \
        [refused {pengm::comparator::worst {a 1} least}]
} -result {{worst: no values} {worst: 'x' at a is not a number} {worst: 'least' is not min or max}}

# offset budget: f A alpha = 0.95 8 0.9 = 6.84, A_pl = 4; latch input
# 3 hypot(5 mV / 5, 8 mV / 4) / 6.84 = 3 2.2361 / 6.84 = 0.9807; output
# 3 20 mV / (10 4 6.84) = 0.2193; injection 3 hypot(0.1 / 6.84, 0.01 / 7.6) = 0.0440;
# residual 30 0.05 / 0.95 = 1.5789; droop 0.5 / 6.84 = 0.0731;
# total 0.4 + hypot of the five = 0.4 + 1.8736 = 2.2736
test comparator-budget-1 {the allotment terms and the total by hand} -body {
    set figures {gain 8 alpha 0.9 gain_pl 4 sigma_prelatch 5e-3 sigma_latch_input 8e-3
        sigma_latch_output 20e-3 g_int 10 injection_az 0.1e-3 injection_eq 0.01e-3
        preamp_offset_mv 30 droop_plate 0.5e-3}
    set terms [pengm::comparator::budget_terms $figures 0.95]
    lmap term {latch_input latch_output injection residual droop total} {format %.4f [dict get $terms $term]}
} -result {0.9807 0.2193 0.0440 1.5789 0.0731 2.2736}

test comparator-budget-2 {the allotment of the plan's offset budget, written once} -body {
    list {*}$pengm::comparator::allotment
} -result {latch_input 1.6 latch_output 0.8 injection 0.5 residual 0.5 droop 0.3 systematic 0.4}

# the pre-latch pair's term, 3 5 mV / 5 / 6.84 = 0.4386 mV of the 1.6 mV
# allotment, leaves sqrt(1 - (0.4386 / 1.6)^2) = 0.9617 of it to the latch
# pair, whose 3 sigma is divided by 6.84 4 0.9617 = 26.312; a pre-latch pair
# that takes the whole allotment (19 mV gives 1.667 mV) leaves nothing
test comparator-budget-3 {what the latch pair's offset is divided by beside the pre-latch pair} -body {
    set figures {gain 8 alpha 0.9 gain_pl 4 sigma_prelatch 5e-3}
    list [format %.3f [pengm::comparator::latch_divisor $figures 0.95]] \
        [pengm::comparator::latch_divisor [dict replace $figures sigma_prelatch 19e-3] 0.95]
} -result {26.312 0.0}

# a settled response of one at release seen through tau3 = 10 ns, 50 ns later:
# 1 - exp(-5) = 0.99326 less the first step's ramp, within 1 percent
test comparator-through-1 {the pre-latch's pole after release, and none without it} -body {
    list [close_to [pengm::comparator::through 1e-12 1e-12 10e-9 10e-9 60e-9] [expr {1 - exp(-5)}] 0.01] \
        [expr {[pengm::comparator::through 2e-9 10e-9 0 10e-9 60e-9 -150] == [pengm::comparator::settled 2e-9 10e-9 10e-9 60e-9 -150]}] \
        [expr {[pengm::comparator::through 2e-9 10e-9 5e-9 10e-9 60e-9] < [pengm::comparator::settled 2e-9 10e-9 10e-9 60e-9]}] \
        [pengm::comparator::through 2e-9 10e-9 5e-9 10e-9 10e-9]
} -result {1 1 1 0.0}

# the worst corner of each prediction row: the greatest offset and the least
# settled fraction, with unequal corners in both orders
test comparator-predictions-1 {worst corners of the offset and the settled fraction in both orders} -body {
    set result {rows {}}
    foreach {name unit sense limit} $pengm::comparator::predictions {
        dict set result rows $name {tt 1 ss_hot 1}
    }
    set picked {}
    foreach order {{tt 1 ss_hot 2} {tt 2 ss_hot 1}} {
        dict set result rows preamp_offset_mv $order
        dict set result rows settled_fast $order
        set predictions [pengm::comparator::prediction_dict $result $limits]
        lappend picked [dict get $predictions preamp_offset_mv worst] [dict get $predictions settled_fast worst]
    }
    set picked
} -result {ss_hot tt tt ss_hot}

test comparator-predictions-2 {each offset term is held against its own allotment} -body {
    set result {rows {}}
    foreach {name unit sense limit} $pengm::comparator::predictions {
        dict set result rows $name {tt 1}
    }
    set predictions [pengm::comparator::prediction_dict $result $limits]
    lmap term {latch_input latch_output injection residual droop systematic total} {
        dict get $predictions offset_${term}_mv limit
    }
} -result {1.6 0.8 0.5 0.5 0.3 0.4 3.0}

test comparator-predictions-3 {the least headroom of each tail and the greatest pre-latch noise, in both orders} -body {
    set result {rows {}}
    foreach {name unit sense limit} $pengm::comparator::predictions {
        dict set result rows $name {tt 1 ss_cold 1}
    }
    set picked {}
    foreach {headroom noise} {{tt 99.8 ss_cold 470.7} {tt 50.3 ss_cold 46.6} {tt 470.7 ss_cold 99.8} {tt 46.6 ss_cold 50.3}} {
        dict set result rows headroom_tail1_mv $headroom
        dict set result rows headroom_tail2_mv $headroom
        dict set result rows prelatch_uv $noise
        set predictions [pengm::comparator::prediction_dict $result $limits]
        foreach name {headroom_tail1_mv headroom_tail2_mv prelatch_uv} {
            lappend picked "[dict get $predictions $name worst] [dict get $predictions $name value]"
        }
    }
    set picked
} -result {{tt 99.8} {tt 99.8} {tt 50.3} {ss_cold 99.8} {ss_cold 99.8} {ss_cold 50.3}}

# the latch's input stage at tt: each side discharges its drain from vdd to
# the reset nfets' threshold on half the stage's current, and its gain is
# that side's gm over the same time on the drain's capacitance
test comparator-latch-1 {the latch's integration time and gain from its per-side current} -body {
    set targets [pengm::comparator::targets [file join $root design comparator.tcl]]
    set avt [pengm::study::avt $pengm::solver::folder]
    set sizes [pengm::comparator::size $targets $avt 20.0]
    set figures [pengm::comparator::evaluate $sizes $targets $avt tt]
    set sizes [pengm::comparator::latch_tail $sizes $targets [dict get $figures drain] [dict get $figures vth_latch]]
    set figures [pengm::comparator::evaluate $sizes $targets $avt tt]
    set side [expr {[dict get $figures latch_current] / 2}]
    set drain [dict get $figures drain]
    set integration [expr {$drain * (3.3 - [dict get $figures vth_latch]) / $side}]
    set input [dict get $sizes latch input]
    set point [pengm::operate nfet -w [dict get $input w] -l [dict get $input l] -m [dict get $input m] \
        -id $side -corner tt -temp 27 -vdd 3.3]
    list [close_to [dict get $figures integration] $integration 1e-6] \
        [close_to [dict get $figures g_int] [expr {[dict get $point gm] * $integration / $drain}] 1e-6]
} -result {1 1}

# limits and targets

test comparator-ends-1 {the first stage's ends: 0.1 mV short at one point is listed, none short lists nothing, in both orders} -body {
    set a {{fs 3.0 125} {pair_low -0.0001 tail_top 0.2} {ss 3.0 -40} {pair_low 0.05 tail_top 0.0001}}
    set b {{ss 3.0 -40} {pair_low 0.05 tail_top 0.0001} {fs 3.0 125} {pair_low -0.0001 tail_top 0.2}}
    set c {{fs 3.0 125} {pair_low 0.0001 tail_top 0.2} {ss 3.0 -40} {pair_low 0.05 tail_top -0.0001}}
    list [lmap row [pengm::comparator::ends_binding $a] {dict get $row text}] \
        [lmap row [pengm::comparator::ends_binding $b] {dict get $row text}] \
        [lmap row [pengm::comparator::ends_binding $c] {dict get $row text}] \
        [pengm::comparator::ends_binding {{tt 3.0 125} {pair_low 0.0001 tail_top 0.0001}}] \
        [pengm::comparator::ends_binding {}]
} -result {{{headroom of the first pair at 0.3 V: 0.1 mV short of saturation plus margin at fs_3.0_125}} {{headroom of the first pair at 0.3 V: 0.1 mV short of saturation plus margin at fs_3.0_125}} {{headroom of the first tail at 1.5 V: 0.1 mV short of saturation plus margin at ss_3.0_-40}} {} {}}

test comparator-limits-1 {the locked rows: noise, supply and decision} -body {
    list [dict get $limits noise max] [dict get $limits supply max] [dict get $limits decision max]
} -result {300 8.0 100}

test comparator-corners-1 {the equation set's corners are the lock's, with their process, supply, temperature and passives} -body {
    set lock [pengm::comparator::lock_corners [file join $root signoff comparator.limits.toml]]
    set ours $pengm::corners::comparator
    set differences {}
    foreach name [lsort -unique [concat [dict keys $lock] [dict keys $ours]]] {
        foreach key {process vdd temp passive} {
            set a [expr {[dict exists $lock $name $key] ? [dict get $lock $name $key] : "none"}]
            set b [expr {[dict exists $ours $name $key] ? [dict get $ours $name $key] : "none"}]
            if {$a ne $b && !([string is double -strict $a] && [string is double -strict $b] && $a == $b)} {
                lappend differences "$name $key: lock $a, ours $b"
            }
        }
    }
    set differences
} -result {}

test comparator-corners-2 {a corner's key before its name and a missing limits file are refused} -body {
    list [refused {pengm::comparator::lock_corners [file join $here cases limits_corner_before_name.toml]}] \
        [refused {pengm::comparator::lock_corners [file join $root build nothing.toml]}]
} -result {{limits_corner_before_name.toml:4: process comes before the corner's name} {nothing.toml: cannot read the limits file}}

test comparator-limits-2 {a garbled line, a limit before its row's name, a missing file} -body {
    set garbled [write_case garbled.toml "\[\[spec\]\]\nname = \"noise\"\nmax 300\n"]
    set early [write_case early.toml "\[\[spec\]\]\nmax = 300\nname = \"noise\"\n"]
    set word [write_case word.toml "\[\[spec\]\]\nname = \"noise\"\nmax = high\n"]
    list [refused {pengm::comparator::limits $garbled}] [refused {pengm::comparator::limits $early}] \
        [refused {pengm::comparator::limits $word}] [refused {pengm::comparator::limits nofile.toml}]
} -result {{garbled.toml:3: not a key and value: max 300} {early.toml:2: max comes before the row's name} {word.toml:3: max 'high' is not a number} {nofile.toml: cannot read the limits file}}

test comparator-limits-3 {a row that the equations hold against is missing} -body {
    refused {pengm::comparator::limit {noise {max 300}} supply max}
} -result {the limits have no max for the row supply}

test comparator-targets-1 {a missing key, a garbled value and a ratio just past 0.5 name the file and line} -body {
    lmap name {missing_key garbled ratio_past} {
        refused {pengm::comparator::targets [merge_case comparator_$name]}
    }
} -result [list \
    "comparator_missing_key.tcl:[design_line {preamp stage2 load}]: preamp.stage2.load.gm_id: missing" \
    "comparator_garbled.tcl:[design_line {preamp stage2 current}]: preamp.stage2.current: '3uA' is not a number" \
    "comparator_ratio_past.tcl:[design_line {preamp stage1 r}]: preamp.stage1.r: r = 0.51 is above 0.5"]

test comparator-targets-3 {a missing top-level block is reported at the first line, not after a blanked comment} -body {
    refused {pengm::comparator::targets [merge_case comparator_prelatch_missing]}
} -result {comparator_prelatch_missing.tcl:1: prelatch: missing}

test comparator-targets-2 {an unbalanced brace is refused as a whole with the file} -body {
    refused {pengm::comparator::targets [merge_case comparator_unbalanced]}
} -result {comparator_unbalanced.tcl: not a dict of keys and values (unbalanced braces or an odd number of words)}

# the whole equation set

test comparator-solve-1 {the chosen targets pass: three clocks, a band that holds 36 to 44 MHz} -body {
    set result [pengm::comparator::solve [pengm::comparator::targets [file join $root design comparator.tcl]] $limits]
    lassign [dict get $result bench band] low high
    list [dict get $result bench strobe_clocks] [expr {$low <= 36e6}] [expr {$high >= 44e6}] \
        [expr {[lindex [pengm::comparator::worst [dict get $result rows settled_fast] min] 1] >= 0.95}]
} -result {3 1 1 1}

test comparator-solve-2 {a first stage one bias unit up, the first whole step past the supply limit, is refused} -body {
    refused {solve_case comparator_supply_past}
} -match glob -result {comparator refused:*supply: 8.04 at ff_cold against the limit of 8.0*}

test comparator-solve-3 {a second stage just too slow: f just below 0.95 at ss_hot is refused} -body {
    refused {solve_case comparator_settled_below}
} -match glob -result {comparator refused:*settled fraction: f = 0.9499 at ss_hot, 3 clocks of 44 MHz*}

test comparator-solve-4 {headroom: a margin 5 mV too large is refused, 5 mV less passes} -body {
    list [refused {solve_case comparator_headroom_past}] \
        [dict get [solve_case comparator_headroom_inside] bench strobe_clocks]
} -match glob -result {{comparator refused:*headroom tail1: 5 mV short of saturation plus margin at ss_cold*} 3}

test comparator-bleed-1 {each diode carries its half of the tail less the bleed} -body {
    set targets [pengm::comparator::targets [file join $root design comparator.tcl]]
    set sizes [dict create preamp {tail1 {w 3.72 l 4 m 8} tail2 {w 3.72 l 4 m 4}} bench {iref 0.5e-6}]
    list [lmap value [pengm::comparator::stage_currents $sizes $targets 1] {format %.4g $value}] \
        [lmap value [pengm::comparator::stage_currents $sizes $targets 2] {format %.4g $value}]
} -result {{4e-06 1.375e-06 6.25e-07} {2e-06 1e-06 0}}

test comparator-bleed-2 {a bleed just past the starved side's allowed share is refused, one just inside passes} -body {
    list [refused {solve_case comparator_bleed_past}] \
        [dict get [solve_case comparator_bleed_inside] bench strobe_clocks]
} -match glob -result {{comparator refused:*bleed: the starved side of a 75 mV step carries 0.94 times the bleed at ss_cold, below 0.9*} 3}

test comparator-bleed-3 {the starved side: half the tail on no step, less on a larger one, none below the floor} -body {
    set pair {w 2.76 l 0.5 m 4}
    set options {-corner ss -temp -40 -vdd 3.0}
    set none [pengm::comparator::starved $pair 4e-6 0 1.0 $options]
    set small [pengm::comparator::starved $pair 4e-6 0.025 1.0 $options]
    set large [pengm::comparator::starved $pair 4e-6 0.075 1.0 $options]
    list [expr {abs($none - 2e-6) < 1e-9}] [expr {$small < 2e-6 && $large < $small && $large > 0}]
} -result {1 1}

# the unit's pfet of 3.72/4 um at 0.5 uA sets the gate; a 0.45/4 um pfet at
# that gate, sized by the tables for 0.125 uA, carries that within 5 percent
# in ngspice at tt, though its share of the width is 0.121, a current of 0.06 uA
test comparator-mirror-1 {a narrow pfet mirrored from the bias unit against ngspice} -body {
    set unit {w 3.72 l 4 m 1}
    set width [pengm::comparator::mirror_width $unit 0.5e-6 0.125e-6]
    set deck [file join $root build tests comparator mirror_narrow.spice]
    file mkdir [file dirname $deck]
    set text [string map [list "width=0.45" "width=$width"] [file_text [file join $here cases mirror_narrow.spice]]]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    set output [exec tclsh [file join $root bin pengm] spice $deck 2>@1]
    regexp -line {^current = (\S+)} $output -> current
    list $width [expr {abs($current / 0.125e-6 - 1) < 0.05}] \
        [refused {pengm::comparator::mirror_width $unit 0.5e-6 0.1e-6}]
} -result {0.45 1 {a pfet of 0.42 um at the bias unit's gate voltage carries 1.18e-07 A, more than 1e-07 A}}

test comparator-solve-5 {a gm/ID beyond the tables is refused with the target and the request} -body {
    refused {solve_case comparator_out_of_table}
} -result {preamp.stage1.in: lookup pfet id_w -gm_id 40 -l 0.50 -vsb 0.0 -w 10: gm/ID 40 is above the largest of the table (21.7)}

# the kit's drain capacitances against the admittance of a second simulation
test comparator-kit-1 {overlap and junction capacitance per um within 10 percent of ngspice} -body {
    set output [exec tclsh [file join $root bin pengm] spice [file join $here cases kit_drain.spice] 2>@1]
    lmap name {nfet_overlap nfet_junction pfet_overlap pfet_junction} {
        regexp -line "^$name = (\\S+)" $output -> value
        close_to $value [pengm::kit::get sky130A $name] 0.1
    }
} -result {1 1 1 1}

cleanupTests
