# cosyguard test runner

package require tcltest
tcltest::configure -verbose {body error} {*}$argv

# Keep the counts of every file for one total at the end
set tcltest::testSingleFile false

# Read the failing cases listed in signoff/pending as cosyguard:miss:test:NAME
set directory [file dirname [file normalize [info script]]]
set listed [dict create]
set pending [file join [file dirname $directory] signoff pending]
if {[catch {open $pending} handle]} {
    puts "cannot read $pending: $handle"
    exit 1
}
foreach line [split [read $handle] \n] {
    if {[regexp {^cosyguard:miss:test:(\S+)\s} $line -> name]} { dict set listed $name unseen }
}
close $handle

# Count a listed case that fails as a miss, and one that passes as a failure,
# so that its row is removed once the case is mended
set missed {}
rename tcltest::test tcltest::test_counted
proc tcltest::test {name args} {
    global listed missed
    set before $tcltest::numTests(Failed)
    set skipped $tcltest::numTests(Skipped)
    uplevel 1 [list tcltest::test_counted $name {*}$args]
    if {![dict exists $listed $name]} { return }
    dict set listed $name seen

    # Leave a listed case that -match or -skip left out as skipped
    if {$tcltest::numTests(Skipped) > $skipped} { return }
    if {$tcltest::numTests(Failed) > $before} {
        incr tcltest::numTests(Failed) -1
        lappend missed $name
        puts "listed miss: $name"
    } else {
        incr tcltest::numTests(Passed) -1
        incr tcltest::numTests(Failed)
        puts "$name passes but is listed as a miss in signoff/pending: remove its row"
    }
}

# Source each test file, counting a file that stops with an error as a failure
set broken 0
foreach file [lsort [glob -nocomplain -directory $directory *.test]] {
    puts [file tail $file]
    flush stdout
    if {[catch {source $file} message options]} {
        puts "[file tail $file]: error while sourcing\n[dict get $options -errorinfo]"
        incr broken
    }
}

# Fail a listed case that no test file ran
dict for {name state} $listed {
    if {$state eq "unseen"} {
        puts "signoff/pending lists cosyguard:miss:test:$name, but no test of that name ran"
        incr broken
    }
}

# Report the totals
set passed $tcltest::numTests(Passed)
set failed [expr {$tcltest::numTests(Failed) + $broken}]
set skipped $tcltest::numTests(Skipped)
if {[llength $missed] > 0} { puts "[llength $missed] listed misses: [join $missed {, }]" }
set summary "$passed passed, $failed failed"
if {$skipped > 0} { append summary ", $skipped skipped" }
puts $summary
exit [expr {$failed > 0}]
