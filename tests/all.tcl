package require tcltest

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set log [file join $root build tests tcltest.out]
file mkdir [file dirname $log]
file delete $log
tcltest::configure -testdir $here -singleproc 1 -outfile $log {*}$argv

# counts of the last cleanup, which is the whole run's
set totals {Passed 0 Failed 0 Skipped 0 Total 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    foreach key {Passed Failed Skipped Total} {
        dict set ::totals $key $numTests($key)
    }
}
tcltest::runAllTests
tcltest::outputChannel stdout

set channel [open $log r]
set output [read $channel]
close $channel
puts -nonewline $output
set failed [regexp -all -inline -line {^==== (\S+) FAILED} $output]
set failed [lsort -unique [lmap {match name} $failed {set name}]]

# failing tests listed as misses in the pending list do not fail the run
set listed {}
set pending [file join $root signoff pending]
if {[file readable $pending]} {
    set channel [open $pending r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^pengm:test:(\S+)} $line -> name] && $name ne "*"} {
            lappend listed $name
        }
    }
    close $channel
}
set misses {}
set failures {}
foreach name $failed {
    if {$name in $listed} {
        lappend misses $name
    } else {
        lappend failures $name
    }
}
set stale {}
foreach name $listed {
    if {$name ni $failed} {
        lappend stale $name
    }
}
if {[llength $misses]} {
    puts "listed misses (pengm:test rows of signoff/pending): [join $misses {, }]"
}
if {[llength $stale]} {
    puts "pending rows of tests that did not fail: [join $stale {, }]"
}
if {[dict get $totals Total] == 0} {
    puts "no test ran"
    exit 1
}
puts "[dict get $totals Passed] passed, [llength $failures] failed"
exit [expr {[llength $failures] || [llength $stale] ? 1 : 0}]
