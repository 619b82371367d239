# benches from a regulating operating point, one corner: benches/settle.spice
# enables nepra_ana in the sequencer's order, its node voltages become the .nodeset of
# the bench's own deck, whose .op must converge without ngspice's transient fallback

set root [pwd]
source [file join $root benches meas meas.tcl]
source [file join $root scripts files.tcl]

proc fail {msg} {
    puts stderr "opstart: $msg"
    exit 1
}

# .nodeset lines from wrnodev's .ic lines: the nodes inside the macro and the load
# (names with a dot) and vout; a device's internal node (#) is not the deck's to set.
# alias: the deck's own nodes that take another's value (loop's vpd is vout there).
# Fails on a line it can't read or when no node is left.
proc nodeset_lines {text {alias {}}} {
    set out {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {![regexp {^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)$} $line -> node val] || ![meas::number $val]} {
            error "settle.ic: line '$line' is not '.ic v(node) = number'"
        }
        if {[string first # $node] >= 0} continue
        if {$node eq "vout" || [string match xdut.* $node] || [string match xload.* $node]} {
            lappend out ".nodeset v($node)=$val"
        }
        dict for {to from} $alias {
            if {$node eq $from} { lappend out ".nodeset v($to)=$val" }
        }
    }
    if {[llength $out] == 0} { error "settle.ic: no node of the macro" }
    return "[join $out \n]\n"
}

# Figures printed as "name = number" in an ngspice log, the names asked for;
# fails on a missing one.
proc printed {log names} {
    set out {}
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> val] || ![meas::number $val]} {
            error "no figure '$name' in the log"
        }
        lappend out $name $val
    }
    return $out
}

# Every "name = number" line of an ngspice log, in order, as a flat list.
proc all_printed {log} {
    set out {}
    foreach line [split $log \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name val] && [meas::number $val]} {
            lappend out $name $val
        }
    }
    return $out
}

# A fault in an ngspice log: an error, an aborted analysis, or the operating point
# reached only by the transient fallback. Returns "" if none.
proc log_fault {log} {
    if {[regexp -line {^Error|^ERROR|[Ee]rror:|doAnalyses: |Timestep too small|simulation\(s\) aborted} $log line]} {
        return $line
    }
    if {[regexp -line {Transient op started} $log]} {
        return "the operating point needed ngspice's transient fallback"
    }
    return ""
}

# A deck from benches/NAME.spice with its @KEY@ fields filled, run in dir.
proc run_deck {dir name map} {
    global root
    set text [string map $map [slurp [file join $root benches $name.spice]]]
    if {[regexp {@[A-Z]+@} $text field]} { error "$name.spice: field $field not filled" }
    spit [file join $dir $name.cir] $text
    set cwd [pwd]
    cd $dir
    set rc [catch {exec ngspice -b $name.cir -o $name.log 2>@1} msg]
    cd $cwd
    set log [slurp [file join $dir $name.log]]
    if {$rc} { error "$name: ngspice failed ([lindex [split $msg \n] 0]); see $dir/$name.log" }
    set fault [log_fault $log]
    if {$fault ne ""} { error "$name: $fault; see $dir/$name.log" }
    return $log
}

proc main {bench} {
    global root env
    set benches {loop psrr zout noise reg dropout}
    if {$bench ni $benches} { error "usage: tclsh scripts/opstart.tcl [join $benches |]" }
    foreach var {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($var)] || $env($var) eq ""} { error "$var is not set" }
    }
    set dir $env(SIGNOFF_DIR)
    if {![file isdirectory $dir]} { error "SIGNOFF_DIR '$dir' is not a folder" }
    foreach f [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
        if {![file readable $f]} { error "$f: missing" }
    }
    # the simulator's settings as signoff's own runs have them
    spit [file join $dir .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
    set ana [file join $dir ana.spice]
    spit $ana [ana_only [slurp [file join $root cells nepra_ana.spice]]]
    # 5 mA unless the run sets the load
    set params ""
    if {![info exists env(SIGNOFF_ILOAD)]} { set params ".param iload=5e-3" }
    set map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @ANA@ $ana \
                 @LOAD@ [file join $root benches load.spice] @PARAMS@ $params]

    set slog [run_deck $dir settle $map]
    set figs [printed $slog {vout_settle_v vg_settle_v}]
    set ns [file join $dir nodeset.spice]
    set alias [expr {$bench eq "loop" ? {vpd vout} : {}}]
    spit $ns [nodeset_lines [slurp [file join $dir settle.ic]] $alias]
    lappend map @NODESET@ $ns
    set log [run_deck $dir $bench $map]
    switch -- $bench {
        loop {
            lappend figs {*}[printed $log {vout_op_v vg_op_v vout_held_op_v vg_held_op_v}]
            lappend figs {*}[meas::loop $dir]
        }
        psrr {
            lappend figs {*}[printed $log {vout_op_v vg_op_v}]
            lappend figs {*}[meas::psrr $dir]
        }
        default {
            # the deck's own figures, as signoff reads a plain deck's
            printed $log {vout_op_v vg_op_v}
            lappend figs {*}[all_printed $log]
            if {$bench eq "noise"} { lappend figs {*}[meas::noise $dir] }
        }
    }
    return $figs
}

# run as a command; sourced by the tests for its procs
if {[file normalize $argv0] ne [file normalize [info script]]} return
if {[catch {main [lindex $argv 0]} figs]} { fail $figs }
foreach {name value} $figs {
    if {[catch {expr {abs(double($value)) < Inf}} finite] || !$finite} {
        fail "figure $name is not a finite number ($value)"
    }
}
foreach {name value} $figs { puts [format "%s = %.6g" $name $value] }
exit 0
