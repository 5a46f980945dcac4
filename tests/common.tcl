set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root pengm]
package require pengm

proc case {name} {
    return [file join $::here cases $name.tcl]
}

proc preamp_error {name} {
    catch {pengm::design::sizes [case $name] preamp} message
    return $message
}
