source [file join [file dirname [file normalize [info script]]] meas.tcl]

proc fail {msg} {
    puts stderr "post.tcl: $msg"
    exit 1
}

if {[llength $argv] < 1} {
    fail "usage: tclsh benches/meas/post.tcl BENCH...   (BENCH: [join [meas::benches] {, }])"
}
foreach bench $argv {
    if {$bench ni [meas::benches]} {
        fail "unknown bench '$bench' (known: [join [meas::benches] {, }])"
    }
}
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set: it must name the run folder"
}
if {![file isdirectory $env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR '$env(SIGNOFF_DIR)' is not a folder"
}

# Every figure is computed before the first is printed.
set figures {}
foreach bench $argv {
    if {[catch {meas::$bench $env(SIGNOFF_DIR)} more]} {
        fail "$bench: $more"
    }
    lappend figures {*}$more
}
foreach {name value} $figures {
    if {[catch {expr {abs(double($value)) < Inf}} finite] || !$finite} {
        fail "figure $name is not a finite number ($value)"
    }
}
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
exit 0
