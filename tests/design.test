package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

test design-grid-1 {widths and lengths snap to the 0.01 um grid} -body {
    set sizes [pengm::design::sizes [case preamp_good] preamp]
    list [dict get $sizes preamp in1] [dict get $sizes preamp load2 w]
} -result {{w 4.00 l 1.01 m 4} 0.42}

test design-min-1 {kit minimum width and length are accepted} -body {
    set sizes [pengm::design::sizes [case preamp_good] preamp]
    list [dict get $sizes preamp cross2 w] [dict get $sizes preamp in2 l]
} -result {0.42 0.50}

test design-min-2 {width one step below the kit minimum} -body {
    preamp_error preamp_w_below_min
} -match glob -result {*preamp_w_below_min.tcl:11: preamp.cross2.w: 0.41 um is below the kit minimum of 0.42 um}

test design-min-3 {width that rounds below the kit minimum} -body {
    preamp_error preamp_w_rounds_below_min
} -match glob -result {*preamp_w_rounds_below_min.tcl:10: preamp.load2.w: 0.4149 um (on the grid 0.41 um) is below the kit minimum of 0.42 um}

test design-min-4 {length one step below the kit minimum} -body {
    preamp_error preamp_l_below_min
} -match glob -result {*preamp_l_below_min.tcl:9: preamp.in2.l: 0.49 um is below the kit minimum of 0.5 um}

test design-missing-1 {a missing key is named} -body {
    preamp_error preamp_missing_key
} -match glob -result {*preamp_missing_key.tcl:5: preamp.in1.l: missing}

test design-garbled-1 {a value that is not a number is named with its line} -body {
    preamp_error preamp_garbled_value
} -match glob -result {*preamp_garbled_value.tcl:6: preamp.load1.w: '1,5' is not a number}

test design-garbled-2 {a fractional unit count is refused} -body {
    preamp_error preamp_garbled_count
} -match glob -result {*:8: preamp.tail2.m: '2.5' is not a whole number of devices}

test design-garbled-3 {an unbalanced file is refused as a whole} -body {
    preamp_error preamp_unbalanced
} -match glob -result {*preamp_unbalanced.tcl: not a dict*}

test design-kit-1 {a kit that is not on this machine is refused} -body {
    preamp_error preamp_nokit
} -match glob -result {*preamp_nokit.tcl:2: kit: unknown kit 'nokit'*}

test design-ratio-1 {a cross-coupled ratio just past 0.5 is refused} -body {
    preamp_error preamp_ratio_above_half
} -match glob -result {*preamp_ratio_above_half.tcl:7: preamp.cross1: cross-coupled ratio r = 0.51 to load1 is above 0.5}

test design-ratio-2 {the ratio counts the length too} -body {
    preamp_error preamp_ratio2_above_half
} -match glob -result {*preamp_ratio2_above_half.tcl:11: preamp.cross2: cross-coupled ratio r = 0.505 to load2 is above 0.5}

test design-ratio-3 {a ratio of exactly 0.5 is accepted} -body {
    set sizes [pengm::design::sizes [case preamp_ratio_half] preamp]
    list [dict get $sizes preamp cross1 m] [dict get $sizes preamp load1 m]
} -result {1 2}

test design-file-1 {a missing design file is refused} -body {
    preamp_error no_such_case
} -match glob -result {*no_such_case.tcl: cannot read the design file}

test design-file-2 {the project's own design file reads} -body {
    dict get [pengm::design::sizes [file join $root build comparator sizes.tcl] preamp] kit
} -result sky130A

test design-stages-1 {dummy switches without their switch are refused} -body {
    preamp_error preamp_dummy_without_eq
} -match glob -result {*preamp_dummy_without_eq.tcl:16: preamp.dummy3: dummy switches need eq3, the switch they sit beside}

test design-stages-2 {a device of a stage beyond the count is refused} -body {
    preamp_error preamp_stage_beyond
} -match glob -result {*preamp_stage_beyond.tcl:12: preamp.tail3: stage 3 is beyond the 2 stages}

test design-stages-3 {a stage count that is a word is refused} -body {
    preamp_error preamp_stages_word
} -match glob -result {*preamp_stages_word.tcl:4: preamp.stages: 'three' is not a stage count of 1 to 4}

test design-stages-4 {a device name that the preamplifier does not have is refused} -body {
    preamp_error preamp_unknown_device
} -match glob -result {*preamp_unknown_device.tcl:17: preamp.switch3: not a device of the preamplifier}

test design-stages-5 {a design without a stage count has two stages} -body {
    dict get [pengm::design::sizes [case preamp_good] preamp] preamp stages
} -result 2

test design-well-1 {a well tie that is neither the source nor vdd is refused} -body {
    preamp_error preamp_well_garbled
} -match glob -result {*preamp_well_garbled.tcl:8: preamp.well1: 'ground' is not source or vdd}

test design-well-2 {the pair's well follows its common source unless told} -body {
    set sizes [pengm::design::sizes [case preamp_vdd_well] preamp]
    list [dict get $sizes preamp well1] [dict get $sizes preamp well2]
} -result {vdd source}


test design-bleed-1 {a bleed without its reference diode, and a neutralising type that is neither nfet nor pfet, are refused} -body {
    list [preamp_error preamp_bleed_alone] [preamp_error preamp_neutral_type]
} -match glob -result {{*preamp_bleed_alone.tcl:*: preamp.bleed1: bleed1, bleedref1 and bleedsrc1 come together} {*preamp_neutral_type.tcl:*: preamp.neutraltype1: 'pmos' is not nfet or pfet}}

test design-bleed-2 {neutralising capacitors are nfets unless told} -body {
    list [dict get [pengm::design::sizes [case preamp_neutral] preamp] preamp neutraltype1] \
        [dict get [pengm::design::sizes [case preamp_bleed] preamp] preamp neutraltype1]
} -result {nfet pfet}

cleanupTests
