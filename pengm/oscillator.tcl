namespace eval pengm::oscillator {
    # the seven corners of the specification and the oscillator's own, which
    # cross the resistor setting with the devices (design review DR-43)
    variable corners {
        tt          {process tt vdd 3.3 temp 27  res typical}
        ss_hot      {process ss vdd 3.0 temp 125 res high}
        ss_cold     {process ss vdd 3.0 temp -40 res high}
        ff_hot      {process ff vdd 3.6 temp 125 res low}
        ff_cold     {process ff vdd 3.6 temp -40 res low}
        sf_cold     {process sf vdd 3.0 temp -40 res typical}
        fs_hot      {process fs vdd 3.6 temp 125 res typical}
        ss_res_low  {process ss vdd 3.0 temp -40 res low}
        tt_res_low  {process tt vdd 3.0 temp -40 res low}
        ff_res_high {process ff vdd 3.6 temp 125 res high}
        tt_res_high {process tt vdd 3.6 temp 125 res high}
    }

    # the stability row's points at tt
    variable supplies {3.0 3.3 3.6}
    variable temperatures {-40 27 125}

    # the parameter files of the kit that hold each resistor setting
    variable settings {typical nom low low high high}
    variable resistor sky130_fd_pr__res_generic_nd
}

# one .param of a kit file, as base + corner_factor * step with the
# corner_factor of 1 that every section of the library sets
proc pengm::oscillator::kit_param {path name} {
    if {![file readable $path]} {
        error "$path: cannot read the kit's parameter file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    if {[regexp -line "^\\.param\\s+$name\\s*=\\s*\\{($number)\\+corner_factor\\*($number)\\}" $text -> base step]} {
        return [expr {$base + $step}]
    }
    if {[regexp -line "^\\.param\\s+$name\\s*=\\s*($number)(u?)\\s*$" $text -> value unit]} {
        return [expr {$unit eq "u" ? $value * 1e-6 : double($value)}]
    }
    if {[regexp -line "^\\+\\s*$name\\s*=\\s*($number)(u?)\\s*$" $text -> value unit]} {
        return [expr {$unit eq "u" ? $value * 1e-6 : double($value)}]
    }
    error "$path: no parameter $name"
}

# sheet resistance, temperature coefficients and width offset of
# res_generic_nd at a process section and resistor setting. ngspice takes
# the coefficients about its tnom of 27 C, not the model's tref of 30 C, and
# widens the strip by the model's negative dw on each side
proc pengm::oscillator::sheet {process res} {
    variable settings
    if {![dict exists $settings $res]} {
        error "resistor setting '$res' is not one of: [join [dict keys $settings] {, }]"
    }
    set folder [file join [file dirname [pengm::models::library]] continuous]
    set sheet [kit_param [file join $folder parameters_res_[dict get $settings $res].spice] sw_rdn]
    set activecd [kit_param [file join $folder parameters_fet_$process.spice] sw_activecd]
    set models [file join $folder models_resistors.spice]
    set nfom [kit_param $models nfom_dw]
    return [dict create sheet $sheet tc1 [kit_param $models tc1rsn] tc2 [kit_param $models tc2rsn] \
        widen [expr {2e6 * ($activecd + $nfom / 2)}]]
}

proc pengm::oscillator::resistance {size process res temp} {
    set kit [sheet $process $res]
    dict with kit {}
    set delta [expr {$temp - 27.0}]
    return [expr {$sheet * (1 + $tc1 * $delta + $tc2 * $delta * $delta) \
        * [dict get $size l] / ([dict get $size w] + $widen)}]
}

# design file: every size present and a number
proc pengm::oscillator::targets {path} {
    set source [pengm::design::read $path]
    set kit [pengm::design::value $source kit]
    if {[catch {pengm::kit::get $kit nfet} message]} {
        pengm::design::fail $source kit $message
    }
    set sizes [dict create kit $kit path $path]
    foreach key {stages {bias k} {bias copies} {startup detector} {startup pullup count}
            {reference nref} {reference ncopy} {reference pref} {stage source_n} {stage source_p}} {
        set value [pengm::design::value $source $key]
        if {![string is integer -strict $value] || $value < 1} {
            pengm::design::fail $source $key "'$value' is not a whole number"
        }
        dict set sizes {*}$key $value
    }
    foreach key {{bias m1} {bias rb} {bias mirror} {startup switch} {startup pullup}
            {reference nunit} {reference punit} {reference r3} {reference r4}
            {stage inner_n} {stage inner_p} {stage load_n} {stage load_p}
            {output nand_n} {output nand_p} {output inv_n} {output inv_p} enable} {
        foreach part {w l} {
            dict set sizes {*}$key $part [pengm::design::number $source [concat $key $part]]
        }
    }
    dict set sizes output load [pengm::design::number $source {output load}]
    dict set sizes band bench [pengm::design::value $source {band bench}]
    if {[dict get $sizes stages] % 2 == 0} {
        pengm::design::fail $source stages "a ring needs an odd number of stages"
    }
    return $sizes
}

# the clock band of the comparator's bench values
proc pengm::oscillator::band {path} {
    set bench [pengm::bench::read $path]
    return [dict get $bench band]
}

proc pengm::oscillator::options {point} {
    return [list -corner [dict get $point process] -temp [dict get $point temp] -vdd [dict get $point vdd]]
}

# the gate voltage at a current from the whole curves, log-linear in the
# current, because the gm/ID branches stop short of the weak inversion
# that the beta multiplier's wide device works in
proc pengm::oscillator::vgs {device size m current point {vsb 0}} {
    set request "vgs $device $size m $m at [format %.3g $current] A"
    set id_w [expr {$current / ([dict get $size w] * $m)}]
    set column [pengm::solver::column id_w]
    set value 0.0
    foreach {rows weight} [pengm::solver::full_curves $device [concat [options $point] \
            [list -w [dict get $size w] -l [dict get $size l] -vsb $vsb]] $request] {
        set found ""
        set previous ""
        foreach row $rows {
            if {[lindex $row $column] >= $id_w} {
                if {$previous eq ""} {
                    error "$request: [format %.3g $id_w] A/um is below the table"
                }
                set low [expr {log(max([lindex $previous $column], 1e-30))}]
                set high [expr {log([lindex $row $column])}]
                set fraction [expr {$high == $low ? 0.0 : (log($id_w) - $low) / ($high - $low)}]
                set found [expr {[lindex $previous 0] + $fraction * ([lindex $row 0] - [lindex $previous 0])}]
                break
            }
            set previous $row
        }
        if {$found eq ""} {
            error "$request: [format %.3g $id_w] A/um is above the table"
        }
        set value [expr {$value + $weight * $found}]
    }
    return $value
}

# gm and gm/ID from the slope of the gate voltage over a 2 percent step
proc pengm::oscillator::operating {device size m current point} {
    set step [expr {[vgs $device $size $m [expr {$current * 1.01}] $point] - [vgs $device $size $m [expr {$current / 1.01}] $point]}]
    set gm [expr {$current * (1.01 - 1 / 1.01) / $step}]
    return [dict create gm $gm gm_id [expr {$gm / $current}]]
}

# a root by bisection in log current, where value is positive below it
proc pengm::oscillator::bisect {low high what body} {
    set low [expr {log($low)}]
    set high [expr {log($high)}]
    foreach end [list $low $high] sign {1 -1} {
        set value [uplevel 1 [list apply [list current $body] [expr {exp($end)}]]]
        if {$sign * $value <= 0} {
            error [format "%s has no root between %.3g and %.3g A" $what [expr {exp($low)}] [expr {exp($high)}]]
        }
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set value [uplevel 1 [list apply [list current $body] [expr {exp($middle)}]]]
        if {$value > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {exp(($low + $high) / 2)}]
}

# the beta multiplier: I_B R = V_GS1(I_B) - V_GS2(I_B), with m2 at its own
# source-bulk voltage I_B R
proc pengm::oscillator::beta_current {sizes point} {
    set m1 [dict get $sizes bias m1]
    set k [dict get $sizes bias k]
    set r [resistance [dict get $sizes bias rb] [dict get $point process] [dict get $point res] [dict get $point temp]]
    set body [format {
        set r %s
        expr {[pengm::oscillator::vgs nfet {%s} 1 $current {%s}]
            - [pengm::oscillator::vgs nfet {%s} %d $current {%s} [expr {$current * $r}]] - $current * $r}
    } $r $m1 $point $m1 $k $point]
    set current [bisect 1e-8 [expr {min(1e-4, 1.0 / $r)}] "the beta multiplier at [dict get $point name]" $body]
    return [dict create current $current r $r]
}

# a reference diode of units fed by a fixed current and by a resistor from
# the far rail: I = I_fixed + (vdd - V_GS(I)) / R
proc pengm::oscillator::diode_current {device unit units fixed r point what} {
    set vdd [dict get $point vdd]
    set body [format {
        if {[catch {pengm::oscillator::vgs %s {%s} %d $current {%s}} vgs]} {
            if {![string match {*above the table} $vgs]} {
                error $vgs
            }
            set vgs %s
        }
        expr {%s + (%s - $vgs) / %s - $current}
    } $device $unit $units $point $vdd $fixed $vdd $r]
    return [bisect [expr {max($fixed, 1e-9)}] [expr {$fixed + $vdd / $r}] $what $body]
}

# the figures of one operating point (a dict of process, vdd, temp, res and name)
proc pengm::oscillator::evaluate {sizes point} {
    set kit [dict get $sizes kit]
    set process [dict get $point process]
    set res [dict get $point res]
    set temp [dict get $point temp]
    set vdd [dict get $point vdd]
    set name [dict get $point name]
    set stages [dict get $sizes stages]
    set reference [dict get $sizes reference]
    set stage [dict get $sizes stage]

    # bias and references
    set beta [beta_current $sizes $point]
    set ib [dict get $beta current]
    set copied [expr {$ib * [dict get $sizes bias copies]}]
    set r3 [resistance [dict get $reference r3] $process $res $temp]
    set r4 [resistance [dict get $reference r4] $process $res $temp]
    set nunit [dict get $reference nunit]
    set punit [dict get $reference punit]
    set iref [diode_current nfet $nunit [dict get $reference nref] $copied $r3 $point "the nfet reference at $name"]
    set icopy [expr {$iref * [dict get $reference ncopy] / double([dict get $reference nref])}]
    set ipref [diode_current pfet $punit [dict get $reference pref] $icopy $r4 $point "the pfet reference at $name"]
    set in [expr {$iref * [dict get $stage source_n] / double([dict get $reference nref])}]
    set ip [expr {$ipref * [dict get $stage source_p] / double([dict get $reference pref])}]

    # switching points: a falling node lets the next stage rise once that
    # stage's inner nfet carries less than its pfet source gives, and a
    # rising node lets it fall once its inner pfet carries less than I_n
    set inner_n [dict get $stage inner_n]
    set inner_p [dict get $stage inner_p]
    set vn [vgs nfet $inner_n 1 $ip $point]
    set vp [vgs pfet $inner_p 1 $in $point]
    set fall_travel [expr {$vdd - $vn}]
    set rise_travel [expr {$vdd - $vp}]
    if {$fall_travel <= 0 || $rise_travel <= 0} {
        error [format "%s: travels of %.3f and %.3f V leave the ring no swing" $name $fall_travel $rise_travel]
    }

    # load: the next stage's inner gates and the gate loads, each the mean of
    # its gate capacitance over the swing, and the drains of this stage
    set load [expr {[gate_mean nfet $inner_n $point] + [gate_mean pfet $inner_p $point]}]

    # a gate load's source and drain sit on its rail, so an inverted channel
    # holds all of W L Cox, where the tables' saturated devices hold 2/3
    foreach {device size} [list nfet [dict get $stage load_n] pfet [dict get $stage load_p]] {
        set load [expr {$load + 1.5 * [gate_mean $device $size $point]}]
    }
    foreach {device size} [list nfet $inner_n pfet $inner_p] {
        set per_um [expr {[pengm::kit::get $kit ${device}_junction] + [pengm::kit::get $kit ${device}_overlap]}]
        set load [expr {$load + $per_um * [dict get $size w]}]
    }

    set fall [expr {$load * $fall_travel / $in}]
    set rise [expr {$load * $rise_travel / $ip}]
    set frequency [expr {1.0 / [period $stages $load $fall_travel $in $rise_travel $ip]}]

    # supply: the bias branches, each node charged from vdd once a period,
    # and both inner devices on while an input crosses between the switching
    # points, at the smaller source current
    set dead [expr {max(0.0, $vdd - $vn - $vp)}]
    set crossing [expr {$load * $dead * (1.0 / $in + 1.0 / $ip)}]
    set ring [expr {$stages * $frequency * ($load * $vdd + min($in, $ip) * $crossing)}]
    set output [expr {$frequency * $vdd * ([dict get $sizes output load] + 4 * [gate_mean nfet [dict get $sizes output inv_n] $point])}]
    set current [expr {2 * $ib + $iref + $ipref + $ring + $output}]

    return [dict create ib $ib rb [dict get $beta r] r3 $r3 r4 $r4 iref $iref ipref $ipref \
        in $in ip $ip vn $vn vp $vp fall_travel $fall_travel rise_travel $rise_travel load $load \
        fall $fall rise $rise frequency $frequency current $current]
}

# each node falls at I_n and rises at I_p through its travel to the next
# stage's switching point, once a period
proc pengm::oscillator::period {stages load fall_travel in rise_travel ip} {
    foreach value [list $stages $load $fall_travel $in $rise_travel $ip] {
        if {![string is double -strict $value] || $value <= 0} {
            error "period: '$value' is not a positive number"
        }
    }
    return [expr {$stages * $load * ($fall_travel / $in + $rise_travel / $ip)}]
}

# gate capacitance of a device averaged over a gate swing from 0 to vdd
proc pengm::oscillator::gate_mean {device size point} {
    variable gates
    set key [list $device $size [options $point]]
    if {[info exists gates] && [dict exists $gates $key]} {
        return [dict get $gates $key]
    }
    set vdd [dict get $point vdd]
    set total 0.0
    set count 8
    for {set index 0} {$index < $count} {incr index} {
        set vgs [expr {$vdd * ($index + 0.5) / $count}]
        set arguments [concat -w [dict get $size w] -l [dict get $size l] [options $point]]

        # the tables start where the current clears their floor; below it
        # the gate holds only its overlap, as at the first row
        if {[catch {pengm::at_vgs $device cgg_w -vgs $vgs {*}$arguments} value]} {
            if {![regexp {outside the sweep \(([-0-9.eE+]+) to} $value -> first] || $vgs > $first} {
                error $value
            }
            set value [pengm::at_vgs $device cgg_w -vgs $first {*}$arguments]
        }
        set total [expr {$total + $value}]
    }
    set value [expr {$total / $count * [dict get $size w]}]
    dict set gates $key $value
    return $value
}

# the frequency's 3 sigma spread from threshold mismatch: the beta
# multiplier (m1 against m2), the copies of I_B, the reference diodes and
# every stage's sources and inner devices, each through its share of the
# period; the stage terms average over the ring
proc pengm::oscillator::spread {sizes figures avt} {
    set point [dict get $figures point]
    set stages [dict get $sizes stages]
    set reference [dict get $sizes reference]
    set stage [dict get $sizes stage]
    set ib [dict get $figures ib]
    set iref [dict get $figures iref]
    set ipref [dict get $figures ipref]
    set copied [expr {$ib * [dict get $sizes bias copies]}]
    set weight_fall [expr {[dict get $figures fall] / ([dict get $figures fall] + [dict get $figures rise])}]
    set weight_rise [expr {1 - $weight_fall}]

    # beta multiplier: a threshold step d moves I_B by d / (R - 1/gm1 + 1/gm2)
    set m1 [dict get $sizes bias m1]
    set k [dict get $sizes bias k]
    set gm1 [dict get [operating nfet $m1 1 $ib $point] gm]
    set gm2 [dict get [operating nfet $m1 $k $ib $point] gm]
    set slope [expr {[dict get $figures rb] - 1.0 / $gm1 + 1.0 / $gm2}]
    set area1 [expr {[dict get $m1 w] * [dict get $m1 l]}]
    set sigma_beta [expr {1e-3 * [dict get $avt nfet] * sqrt(1.0 / $area1 + 1.0 / ($area1 * $k)) / ($slope * $ib)}]

    # the copies of I_B against the mirror's diode
    set mirror [dict get $sizes bias mirror]
    set copies [dict get $sizes bias copies]
    set gm_id_mirror [dict get [operating pfet $mirror 1 $ib $point] gm_id]
    set area_mirror [expr {[dict get $mirror w] * [dict get $mirror l]}]
    set sigma_copy [expr {$gm_id_mirror * 1e-3 * [dict get $avt pfet] * sqrt(1.0 / $area_mirror + 1.0 / ($area_mirror * $copies))}]

    # the share of the nfet reference's current that I_B's copies carry
    set share [expr {$copied / $iref}]
    set nunit [dict get $reference nunit]
    set punit [dict get $reference punit]
    set gm_id_n [dict get [operating nfet $nunit [dict get $reference nref] $iref $point] gm_id]
    set gm_id_p [dict get [operating pfet $punit [dict get $reference pref] $ipref $point] gm_id]
    set area_n [expr {[dict get $nunit w] * [dict get $nunit l]}]
    set area_p [expr {[dict get $punit w] * [dict get $punit l]}]
    set sigma_nref [expr {$gm_id_n * 1e-3 * [dict get $avt nfet] / sqrt($area_n * [dict get $reference nref])}]
    set sigma_pref [expr {$gm_id_p * 1e-3 * [dict get $avt pfet] / sqrt($area_p * [dict get $reference pref])}]
    set sigma_ncopy [expr {$gm_id_n * 1e-3 * [dict get $avt nfet] / sqrt($area_n * [dict get $reference ncopy])}]
    set sigma_nstage [expr {$gm_id_n * 1e-3 * [dict get $avt nfet] / sqrt($area_n * [dict get $stage source_n])}]
    set sigma_pstage [expr {$gm_id_p * 1e-3 * [dict get $avt pfet] / sqrt($area_p * [dict get $stage source_p])}]

    # inner devices move the switching points, so the travels
    set inner_n [dict get $stage inner_n]
    set inner_p [dict get $stage inner_p]
    set sigma_travel_fall [expr {1e-3 * [dict get $avt nfet] / sqrt([dict get $inner_n w] * [dict get $inner_n l]) / [dict get $figures fall_travel]}]
    set sigma_travel_rise [expr {1e-3 * [dict get $avt pfet] / sqrt([dict get $inner_p w] * [dict get $inner_p l]) / [dict get $figures rise_travel]}]

    # terms common to every stage: I_B and its copies through both
    # references, the nfet reference through both, the pfet side's own
    set common_b [expr {$share * hypot($sigma_beta, $sigma_copy)}]
    set terms [list \
        $common_b \
        $sigma_nref \
        [expr {$weight_rise * $sigma_ncopy}] \
        [expr {$weight_rise * $sigma_pref}]]
    set each [expr {sqrt(pow($weight_fall * $sigma_nstage, 2) + pow($weight_rise * $sigma_pstage, 2)
        + pow($weight_fall * $sigma_travel_fall, 2) + pow($weight_rise * $sigma_travel_rise, 2)) / sqrt($stages)}]
    set total 0.0
    foreach term [concat $terms $each] {
        set total [expr {$total + $term * $term}]
    }
    return [dict create sigma [expr {sqrt($total)}] beta $sigma_beta copy $sigma_copy nref $sigma_nref \
        pref $sigma_pref stage $each]
}

# every point: the corners at their own supply and at both supply ends, and
# tt over supply and temperature
proc pengm::oscillator::points {} {
    variable corners
    variable supplies
    variable temperatures
    set points [dict create]
    dict for {name corner} $corners {
        dict set points $name [dict merge $corner [list name $name]]
        foreach vdd {3.0 3.6} {
            if {$vdd != [dict get $corner vdd]} {
                dict set points ${name}@$vdd [dict merge $corner [list vdd $vdd name ${name}@$vdd]]
            }
        }
    }
    foreach vdd $supplies {
        foreach temp $temperatures {
            set name tt@${vdd}V_${temp}C
            if {$vdd == 3.3 && $temp == 27} {
                continue
            }
            dict set points $name [list process tt vdd $vdd temp $temp res typical name $name]
        }
    }
    return $points
}

# the band check: every frequency inside [low, high]; the point furthest
# outside either edge is named with its figure
proc pengm::oscillator::check_band {band frequencies} {
    if {[llength $band] != 2} {
        error "band '$band' is not a slow and a fast edge"
    }
    lassign $band low high
    if {![string is double -strict $low] || ![string is double -strict $high] || $low <= 0 || $high <= $low} {
        error "band '$band' is not a slow and a faster edge"
    }
    if {![dict size $frequencies]} {
        error "band check: no frequencies"
    }
    set slowest ""
    set fastest ""
    dict for {name frequency} $frequencies {
        if {![string is double -strict $frequency] || $frequency <= 0} {
            error "band check: '$frequency' at $name is not a frequency"
        }
        if {$slowest eq "" || $frequency < [dict get $frequencies $slowest]} {
            set slowest $name
        }
        if {$fastest eq "" || $frequency > [dict get $frequencies $fastest]} {
            set fastest $name
        }
    }
    set misses {}
    if {[dict get $frequencies $slowest] < $low} {
        lappend misses [format "f = %.2f MHz at %s is below the band's slow edge of %.2f MHz" \
            [expr {[dict get $frequencies $slowest] / 1e6}] $slowest [expr {$low / 1e6}]]
    }
    if {[dict get $frequencies $fastest] > $high} {
        lappend misses [format "f = %.2f MHz at %s is above the band's fast edge of %.2f MHz" \
            [expr {[dict get $frequencies $fastest] / 1e6}] $fastest [expr {$high / 1e6}]]
    }
    return [dict create slowest $slowest fastest $fastest misses $misses]
}

proc pengm::oscillator::avt {char} {
    set values {}
    foreach device {nfet pfet} {
        set path [file join $char tt ${device}_g5v0d10v5_mismatch.tsv]
        set table [pengm::table::mismatch $path sky130A ${device}_g5v0d10v5 tt]
        dict set values $device [lindex [dict get $table rows] 0 end]
    }
    return $values
}

# the whole equation set: figures at every point, the spread at tt and at
# the fastest and slowest points, and the band check. A design whose
# frequency leaves the specification's row anywhere is refused; the band,
# the crossed resistor settings and the mismatch spread are reported
proc pengm::oscillator::solve {sizes char root limits} {
    set band [band [file join $root [dict get $sizes band bench]]]
    set avt [avt $char]
    set figures [dict create]
    dict for {name point} [points] {
        dict set figures $name [dict merge [evaluate $sizes $point] [list point $point]]
    }
    set frequencies [dict create]
    dict for {name values} $figures {
        dict set frequencies $name [dict get $values frequency]
    }
    set row [check_band [list [expr {1e6 * [pengm::comparator::limit $limits frequency min]}] \
        [expr {1e6 * [pengm::comparator::limit $limits frequency max]}]] $frequencies]
    if {[llength [dict get $row misses]]} {
        error "the oscillator misses the frequency row: T = N C_L (dV_fall / I_n + dV_rise / I_p), [join [dict get $row misses] {; }]"
    }
    set all [check_band $band $frequencies]

    set spreads [dict create]
    set mismatch [dict create]
    foreach name [lsort -unique [list tt [dict get $all slowest] [dict get $all fastest]]] {
        set spread [spread $sizes [dict get $figures $name] $avt]
        dict set spreads $name $spread
        set frequency [dict get $figures $name frequency]
        set sigma [dict get $spread sigma]
        dict set mismatch $name-3sigma [expr {$frequency * (1 - 3 * $sigma)}]
        dict set mismatch $name+3sigma [expr {$frequency * (1 + 3 * $sigma)}]
    }
    set over_mismatch [check_band $band $mismatch]
    return [dict create band $band figures $figures spreads $spreads all $all mismatch $over_mismatch]
}

# predictions of the schematic at every corner of the sign-off
proc pengm::oscillator::predictions {result} {
    variable corners
    set values [dict create]
    foreach name [dict keys $corners] {
        dict set values freq_mhz corners $name [expr {[dict get $result figures $name frequency] / 1e6}]
        dict set values current_ua corners $name [expr {[dict get $result figures $name current] * 1e6}]
    }
    dict set values freq_mhz unit MHz
    dict set values current_ua unit uA
    dict set values wiring {ring 0.0}
    return $values
}

# the netlist: enable, beta multiplier with its start-up, the references,
# the stages with their gate loads, and the output
proc pengm::oscillator::netlist {sizes {generator ""}} {
    set kit [dict get $sizes kit]
    set nfet [pengm::netlist::model $kit nfet]
    set pfet [pengm::netlist::model $kit pfet]
    variable resistor
    set lines {}
    if {$generator ne ""} {
        lappend lines "* $generator"
    }
    lappend lines ".subckt ring_oscillator vdd vss en out"
    set unit [dict get $sizes enable]
    lappend lines "* enable"
    lappend lines [pengm::netlist::device enp enb en vdd vdd $pfet [size $unit 1]]
    lappend lines [pengm::netlist::device enn enb en vss vss $nfet [size $unit 1]]
    lappend lines [pengm::netlist::device offn vbn1 enb vss vss $nfet [size $unit 1]]
    lappend lines [pengm::netlist::device offp vpb en vdd vdd $pfet [size $unit 1]]

    set bias [dict get $sizes bias]
    set m1 [dict get $bias m1]
    set mirror [dict get $bias mirror]
    lappend lines "* beta multiplier"
    lappend lines [pengm::netlist::device m1 vbn1 vbn1 vss vss $nfet [size $m1 1]]
    lappend lines [pengm::netlist::device m2 vpb vbn1 sb vss $nfet [size $m1 [dict get $bias k]]]
    lappend lines [resistor_line rb sb vss [dict get $bias rb]]
    lappend lines [pengm::netlist::device m3 vbn1 vpb vdd vdd $pfet [size $mirror 1]]
    lappend lines [pengm::netlist::device m4 vpb vpb vdd vdd $pfet [size $mirror 1]]

    set startup [dict get $sizes startup]
    lappend lines "* start-up"
    lappend lines [pengm::netlist::device su vpb su vss vss $nfet [size [dict get $startup switch] 1]]
    lappend lines [pengm::netlist::device sd su vbn1 vss vss $nfet [size $m1 [dict get $startup detector]]]
    set count [dict get $startup pullup count]
    set pullup [dict create w [dict get $startup pullup w] l [dict get $startup pullup l]]
    set node su
    for {set index 1} {$index <= $count} {incr index} {
        set next [expr {$index == $count ? "vdd" : "sp$index"}]
        lappend lines [pengm::netlist::device sp$index $node enb $next vdd $pfet [size $pullup 1]]
        set node $next
    }

    set reference [dict get $sizes reference]
    set nunit [dict get $reference nunit]
    set punit [dict get $reference punit]
    lappend lines "* references"
    lappend lines [pengm::netlist::device copy vbn vpb vdd vdd $pfet [size $mirror [dict get $bias copies]]]
    lappend lines [resistor_line r3 vdd vbn [dict get $reference r3]]
    lappend lines [pengm::netlist::device nref vbn vbn vss vss $nfet [size $nunit [dict get $reference nref]]]
    lappend lines [pengm::netlist::device ncopy vbp vbn vss vss $nfet [size $nunit [dict get $reference ncopy]]]
    lappend lines [pengm::netlist::device pref vbp vbp vdd vdd $pfet [size $punit [dict get $reference pref]]]
    lappend lines [resistor_line r4 vbp vss [dict get $reference r4]]

    set stage [dict get $sizes stage]
    set stages [dict get $sizes stages]
    lappend lines "* stages"
    for {set index 1} {$index <= $stages} {incr index} {
        set input n[expr {$index == 1 ? $stages : $index - 1}]
        set output n$index
        lappend lines [pengm::netlist::device ps$index p$index vbp vdd vdd $pfet [size $punit [dict get $stage source_p]]]
        lappend lines [pengm::netlist::device pi$index $output $input p$index vdd $pfet [size [dict get $stage inner_p] 1]]
        lappend lines [pengm::netlist::device ni$index $output $input s$index vss $nfet [size [dict get $stage inner_n] 1]]
        lappend lines [pengm::netlist::device ns$index s$index vbn vss vss $nfet [size $nunit [dict get $stage source_n]]]
        lappend lines [pengm::netlist::device cn$index vss $output vss vss $nfet [size [dict get $stage load_n] 1]]
        lappend lines [pengm::netlist::device cp$index vdd $output vdd vdd $pfet [size [dict get $stage load_p] 1]]
    }

    set output [dict get $sizes output]
    set last n$stages
    lappend lines "* output: nand of the last stage and en, then an inverter"
    lappend lines [pengm::netlist::device oap o1 $last vdd vdd $pfet [size [dict get $output nand_p] 1]]
    lappend lines [pengm::netlist::device obp o1 en vdd vdd $pfet [size [dict get $output nand_p] 1]]
    lappend lines [pengm::netlist::device oan o1 $last o1s vss $nfet [size [dict get $output nand_n] 1]]
    lappend lines [pengm::netlist::device obn o1s en vss vss $nfet [size [dict get $output nand_n] 1]]
    lappend lines [pengm::netlist::device outp out o1 vdd vdd $pfet [size [dict get $output inv_p] 1]]
    lappend lines [pengm::netlist::device outn out o1 vss vss $nfet [size [dict get $output inv_n] 1]]
    lappend lines ".ends ring_oscillator"
    return [join $lines \n]\n
}

proc pengm::oscillator::size {size m} {
    return [dict create w [format %.2f [dict get $size w]] l [format %.2f [dict get $size l]] m $m]
}

# the diffusion strip's body diode sits in the substrate, at vss
proc pengm::oscillator::resistor_line {name a b size} {
    variable resistor
    return [format "xr%-7s %-6s %-6s vss    %s w=%s l=%s" $name $a $b $resistor \
        [format %.2f [dict get $size w]] [format %.2f [dict get $size l]]]
}

# the project's band rows for the sign-off, with the band's edges in MHz
proc pengm::oscillator::band_rows {band corners generator} {
    lassign $band low high
    set lines [list "# $generator"]
    foreach row {clock_band clock_band_mismatch} about {
        "the comparator's clock band at every corner and at both supply ends"
        "the comparator's clock band over mismatch, mean and 3 sigma of 40 samples"
    } {
        lappend lines "" {[[spec]]} "name = \"$row\"" "figure = \"osc.freq_mhz\"" \
            [format "min = %.4f" [expr {$low / 1e6}]] [format "max = %.4f" [expr {$high / 1e6}]] \
            "unit = \"MHz\""
        if {$row eq "clock_band"} {
            lappend lines "at = {vdd = \[3.0, 3.6\]}"
        } else {
            lappend lines "samples = 40" "statistic = \"3sigma\"" \
                "corners = \[[join [lmap corner $corners {format {"%s"} $corner}] {, }]\]"
        }
        lappend lines "about = \"$about\""
    }
    return [join $lines \n]\n
}

# the sizing page: figures at every point, the spread and the band
proc pengm::oscillator::page {result origin} {
    lassign [dict get $result band] low high
    set lines [list ".. $origin" "" "Ring oscillator sizing" "======================" ""]
    lappend lines [format "The comparator's clock band is %.2f to %.2f MHz. Every figure below is the equation set's, evaluated on the schematic without wiring." \
        [expr {$low / 1e6}] [expr {$high / 1e6}]] ""
    set rows {}
    dict for {name values} [dict get $result figures] {
        set point [dict get $values point]
        lappend rows [list $name [dict get $point process] [dict get $point vdd] [dict get $point temp] [dict get $point res] \
            [format %.3f [expr {[dict get $values ib] * 1e6}]] [format %.2f [expr {[dict get $values in] * 1e6}]] \
            [format %.2f [expr {[dict get $values ip] * 1e6}]] [format %.2f [expr {[dict get $values load] * 1e15}]] \
            [format %.2f [expr {[dict get $values frequency] / 1e6}]] [format %.1f [expr {[dict get $values current] * 1e6}]]]
    }
    lappend lines {*}[pengm::comparator::rst_table {Point Process "vdd (V)" "temp (C)" Resistor "I_B (uA)" "I_n (uA)" "I_p (uA)" "C_L (fF)" "f (MHz)" "Supply (uA)"} $rows] ""
    set rows {}
    dict for {name spread} [dict get $result spreads] {
        lappend rows [list $name [format %.2f [expr {100 * [dict get $spread beta]}]] [format %.2f [expr {100 * [dict get $spread copy]}]] \
            [format %.2f [expr {100 * [dict get $spread nref]}]] [format %.2f [expr {100 * [dict get $spread pref]}]] \
            [format %.2f [expr {100 * [dict get $spread stage]}]] [format %.2f [expr {300 * [dict get $spread sigma]}]]]
    }
    lappend lines "The spread from threshold mismatch, in percent of the frequency (1 sigma per term, 3 sigma in total):" ""
    lappend lines {*}[pengm::comparator::rst_table {Point "I_B" "Copies" "n reference" "p reference" "Stages" "3 sigma"} $rows] ""
    foreach {key what} {all "over every point" mismatch "with 3 sigma of mismatch at tt and at the extremes"} {
        set misses [dict get $result $key misses]
        if {[llength $misses]} {
            lappend lines "The equations miss the band $what: [join $misses {; }]." ""
        } else {
            lappend lines "The equations hold the band $what." ""
        }
    }
    return [join $lines \n]
}

# models of a corner with its own resistor and capacitor setting
proc pengm::oscillator::header {corner} {
    variable corners
    set values [dict get $corners $corner]
    set res [dict get $values res]
    set models [pengm::models::passive [pengm::models::section [pengm::models::library] [dict get $values process]] $res $res]
    return "$models.temp [dict get $values temp]\n.param vdd=[dict get $values vdd]\n"
}

# the osc bench on the generated netlist at every corner, one folder a run
proc pengm::oscillator::predict_runs {root out} {
    variable corners
    set netlist [file join $root build ring_oscillator ring_oscillator.spice]
    if {![file readable $netlist]} {
        error "$netlist: cannot read the netlist; run bin/pengm netlist ring_oscillator"
    }
    set channel [open [file join $root benches osc.spice] r]
    set lines [split [read $channel] \n]
    close $channel
    set commands [dict create]
    foreach corner [dict keys $corners] {
        set folder [file normalize [file join $out osc-$corner]]
        file mkdir $folder
        set text "[lindex $lines 0]\n[header $corner].include \"$netlist\"\n[join [lrange $lines 1 end] \n]\n"
        set channel [open [file join $folder run.sp] w]
        puts -nonewline $channel $text
        close $channel
        dict set commands [list osc $corner] [dict create dir $folder command [list ngspice -b run.sp]]
    }
    return $commands
}
