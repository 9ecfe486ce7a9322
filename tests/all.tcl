# cosyguard test runner

package require tcltest
tcltest::configure -verbose {body error} {*}$argv

# Keep the counts of every file for one total at the end
set tcltest::testSingleFile false

# Source each test file, counting a file that stops with an error as a failure
set directory [file dirname [file normalize [info script]]]
set broken 0
foreach file [lsort [glob -nocomplain -directory $directory *.test]] {
    puts [file tail $file]
    flush stdout
    if {[catch {source $file} message options]} {
        puts "[file tail $file]: error while sourcing\n[dict get $options -errorinfo]"
        incr broken
    }
}

# Report the totals
set passed $tcltest::numTests(Passed)
set failed [expr {$tcltest::numTests(Failed) + $broken}]
set skipped $tcltest::numTests(Skipped)
set summary "$passed passed, $failed failed"
if {$skipped > 0} { append summary ", $skipped skipped" }
puts $summary
exit [expr {$failed > 0}]
