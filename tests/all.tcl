# Runs every tests/*.test with tcltest

package require Tcl 8.6
package require tcltest 2.5

set dir [file dirname [file normalize [info script]]]
tcltest::configure -testdir $dir {*}$argv
# Keep each file's cleanupTests from printing and resetting the counts.
set ::tcltest::testSingleFile false

set load_errors 0
foreach file [lsort [glob -nocomplain -directory $dir *.test]] {
    puts [tcltest::outputChannel] "[file tail $file]"
    if {[catch {uplevel #0 [list source $file]} message]} {
        incr load_errors
        puts [tcltest::outputChannel] \
            "[file tail $file]: error while loading: $message"
    }
}

set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $load_errors}]
set skipped $::tcltest::numTests(Skipped)
if {$skipped} {
    puts [tcltest::outputChannel] "$skipped skipped"
}
puts [tcltest::outputChannel] "$passed passed, $failed failed"
flush [tcltest::outputChannel]
exit [expr {($failed > 0 || $passed + $failed == 0) ? 1 : 0}]
