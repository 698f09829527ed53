package require tcltest

set here [file dirname [file normalize [info script]]]
set scratch [file join [pwd] build tests]
file mkdir $scratch
tcltest::configure -testdir $here -tmpdir $scratch -singleproc 1 {*}$argv

# In one process the counts add up over the files, so the last call holds the totals.
array set total {Passed 0 Failed 0 Skipped 0}
proc tcltest::cleanupTestsHook {} {
    foreach key {Passed Failed Skipped} {
        set ::total($key) $tcltest::numTests($key)
    }
}

tcltest::runAllTests
puts "$total(Passed) passed, $total(Failed) failed, $total(Skipped) skipped"
exit [expr {$total(Failed) > 0}]
