# Listed misses in the test runner

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# Run the runner on one test file and one pending list in a scratch tree
proc run_listed {pending body args} {
    global root
    set tree [makeDirectory runner_tree]
    file mkdir [file join $tree tests] [file join $tree signoff]
    file copy [file join $root tests all.tcl] [file join $tree tests all.tcl]
    set handle [open [file join $tree tests case.test] w]
    puts $handle "package require tcltest\nnamespace import ::tcltest::*\n$body\ncleanupTests"
    close $handle
    if {$pending ne "none"} {
        set handle [open [file join $tree signoff pending] w]
        puts $handle $pending
        close $handle
    }
    set code [catch {exec tclsh [file join $tree tests all.tcl] {*}$args 2>@1} output]
    removeDirectory runner_tree
    return [list $code [lindex [lsearch -all -inline -regexp [split $output \n] {passed, }] end]]
}

set two_tests {
    test good {passes} -body { expr {1 + 1} } -result 2
    test bad {fails} -body { expr {1 + 1} } -result 3
}

test runner-unlisted {an unlisted failure counts} -body {
    run_listed "" $two_tests
} -result {1 {1 passed, 1 failed}}

test runner-listed {a listed failure is a miss} -body {
    run_listed "cosyguard:miss:test:bad  fails on purpose" $two_tests
} -result {0 {1 passed, 0 failed}}

test runner-listed-passes {a listed case that passes counts as a failure} -body {
    run_listed "cosyguard:miss:test:good  listed by mistake" $two_tests
} -result {1 {0 passed, 2 failed}}

test runner-listed-unseen {a listed case that no file runs counts as a failure} -body {
    run_listed "cosyguard:miss:test:gone  no such test\ncosyguard:miss:test:bad  fails on purpose" $two_tests
} -result {1 {1 passed, 1 failed}}

test runner-listed-skipped {a listed case that -match leaves out is skipped, not a failure} -body {
    run_listed "cosyguard:miss:test:bad  fails on purpose" $two_tests -match good
} -result {0 {1 passed, 0 failed, 1 skipped}}

test runner-no-pending {a missing pending list stops the run} -body {
    lindex [run_listed none $two_tests] 0
} -result 1

cleanupTests
