# Cases named in tests/known_misses that fail are counted as known misses, not failures.

set tests_dir [file dirname [file normalize [info script]]]
set repo_root [file dirname $tests_dir]

set known {}
set km [file join $tests_dir known_misses]
if {[file exists $km]} {
    set fh [open $km r]
    foreach line [split [read $fh] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line ne ""} { lappend known $line }
    }
    close $fh
}

set passed 0
set failed 0
set seen {}

proc test {name body} {
    global passed failed known seen
    if {$name in $seen} { error "test case '$name' declared twice" }
    lappend seen $name
    if {[catch {uplevel #0 $body} msg]} {
        set msg [lindex [split $msg \n] 0]
        if {$name in $known} {
            puts "known miss $name: $msg"
        } else {
            puts "FAIL $name: $msg"
            incr failed
        }
    } else {
        puts "ok $name"
        incr passed
    }
}

# assertions shared by the test files

# Fail unless |actual - expected| <= tol.
proc near {actual expected tol {what value}} {
    if {![string is double -strict $actual] || abs($actual - $expected) > $tol} {
        error "$what: got $actual, expected $expected +- $tol"
    }
}

# Fail unless actual equals expected.
proc same {actual expected {what value}} {
    if {$actual ne $expected} { error "$what: got '$actual', expected '$expected'" }
}

# Fail unless script raises an error whose message matches the glob pattern.
proc fails {script {pattern *}} {
    if {![catch {uplevel 1 $script} msg]} { error "no error from: $script" }
    if {![string match -nocase $pattern $msg]} {
        error "error '$msg' does not match '$pattern'"
    }
}

cd $repo_root
foreach file [lsort [glob -nocomplain -directory $tests_dir *.test.tcl]] {
    if {[catch {uplevel #0 [list source $file]} msg]} {
        puts "FAIL [file tail $file]: does not load: [lindex [split $msg \n] 0]"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
