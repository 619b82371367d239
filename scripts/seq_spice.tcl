#!/usr/bin/env tclsh
# Hazard: the kit's .subckt port order differs from the cells' Verilog order.

package require Tcl 8.6

proc die {msg} { puts stderr "seq_spice: error: $msg"; exit 1 }

if {[llength $argv] != 2} { die "usage: seq_spice.tcl <gate netlist .v> <output .spice>" }
lassign $argv vfile spfile

set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set celllib $pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set top   nepra_seq
set vpwr  vddl
set vgnd  vss
array set power_pin [list VPWR $vpwr VPB $vpwr VGND $vgnd VNB $vgnd]

proc slurp {f} {
    if {[catch {open $f r} fh]} { die "cannot read $f" }
    set t [read $fh]; close $fh; return $t
}

# kit cell port order: .subckt lines with '+' continuations
set cellports [dict create]
set lines [split [slurp $celllib] \n]
for {set i 0} {$i < [llength $lines]} {incr i} {
    set l [lindex $lines $i]
    if {![regexp -nocase {^\s*\.subckt\s+(.*)$} $l -> rest]} continue
    while {[regexp {^\s*\+(.*)$} [lindex $lines [expr {$i + 1}]] -> more]} {
        append rest " " $more; incr i
    }
    set words [regexp -all -inline {\S+} $rest]
    set ports {}
    foreach w [lrange $words 1 end] {
        if {[string first = $w] >= 0} break   ;# parameters end the port list
        lappend ports $w
    }
    dict set cellports [lindex $words 0] $ports
}

# Verilog gate netlist
set src [slurp $vfile]
regsub -all {/\*.*?\*/} $src { } src
regsub -all {//[^\n]*} $src { } src
# Tokens: escaped identifiers, identifiers, sized constants, numbers, punctuation.
set toks [regexp -all -inline {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|[0-9]+|\S} $src]
set ntok [llength $toks]
set pos 0
proc peek {} { global toks pos; return [lindex $toks $pos] }
proc next {} { global toks pos; set t [lindex $toks $pos]; incr pos; return $t }
proc expect {t} { set g [next]; if {$g ne $t} { die "netlist parse: expected '$t', got '$g'" } }

# A net reference: identifier with an optional bit select, or a constant.
proc netref {} {
    set n [next]
    if {[regexp {^[0-9]+'} $n]} { die "constant $n on a cell pin (tie cells missing)" }
    if {[peek] eq "\["} {
        next; set b [next]; expect "\]"; append n "\[$b\]"
    }
    return $n
}

set modports {}
set insts {}       ;# list of {celltype instname {pin net ...}}
set aliases {}     ;# list of {a b}
set inmod 0
while {$pos < $ntok} {
    set t [next]
    switch -- $t {
        module {
            set name [next]
            if {$name ne $top} { die "expected module $top, found $name" }
            set inmod 1
            expect "("
            while {[peek] ne ")"} {
                set p [next]
                if {$p ne ","} { lappend modports [string trimleft $p \\] }
            }
            expect ")"; expect ";"
        }
        endmodule { set inmod 0 }
        input - output - inout - wire {
            while {[next] ne ";"} {}
        }
        assign {
            set a [netref]; expect "="; set b [netref]; expect ";"
            lappend aliases [list $a $b]
        }
        default {
            if {!$inmod} { die "unexpected token '$t' outside module" }
            set cell $t
            set inst [next]
            expect "("
            set conns {}
            while {[peek] ne ")"} {
                set d [next]
                if {$d eq ","} continue
                if {$d ne "."} { die "instance $inst: only named connections are supported" }
                set pin [next]; expect "("
                if {[peek] eq ")"} { set net "" } else { set net [netref] }
                expect ")"
                lappend conns $pin $net
            }
            expect ")"; expect ";"
            lappend insts [list $cell $inst $conns]
        }
    }
}
if {![llength $modports]} { die "module $top not found in $vfile" }

# net naming: assign aliases (union-find), SPICE-safe names
array set parent {}
proc find {n} {
    global parent
    while {[info exists parent($n)] && $parent($n) ne $n} { set n $parent($n) }
    return $n
}
foreach p $modports { set isport($p) 1 }
foreach pair $aliases {
    lassign $pair a b
    set a [string trimleft $a \\]; set b [string trimleft $b \\]
    set ra [find $a]; set rb [find $b]
    if {$ra eq $rb} continue
    if {[info exists isport($ra)] && [info exists isport($rb)]} {
        die "ports $ra and $rb are shorted by an assign; a buffer cell is needed"
    }
    if {[info exists isport($rb)]} { set parent($ra) $rb } else { set parent($rb) $ra }
}
array set spname {}
array set taken {}
foreach p $modports { set spname($p) $p; set taken([string tolower $p]) 1 }
foreach p [list $vpwr $vgnd] { set taken($p) 1 }
proc spnet {n} {
    global spname taken
    set n [find [string trimleft $n \\]]
    if {[info exists spname($n)]} { return $spname($n) }
    regsub -all {[^A-Za-z0-9_]} $n _ s
    set base $s; set k 1
    while {[info exists taken([string tolower $s])]} { set s ${base}_$k; incr k }
    set taken([string tolower $s]) 1
    set spname($n) $s
    return $s
}

# write the subcircuit
set body {}
set ncells 0
foreach it $insts {
    lassign $it cell inst conns
    if {![dict exists $cellports $cell]} { die "cell $cell ($inst) not in $celllib" }
    set pins [dict create {*}$conns]
    regsub -all {[^A-Za-z0-9_]} [string trimleft $inst \\] _ iname
    set line "X$iname"
    foreach port [dict get $cellports $cell] {
        if {[info exists power_pin($port)]} {
            append line " " $power_pin($port)
        } elseif {[dict exists $pins $port] && [dict get $pins $port] ne ""} {
            append line " " [spnet [dict get $pins $port]]
            dict unset pins $port
        } else {
            # Unused cell output (e.g. the LO of a tie cell): a private node.
            append line " " [spnet "${iname}_${port}_nc"]
        }
    }
    dict for {port net} $pins {
        if {$net ne ""} { die "$inst: pin $port of $cell is not in the kit subckt" }
    }
    append line " " $cell
    lappend body $line
    incr ncells
}

if {[catch {open $spfile w} fh]} { die "cannot write $spfile" }
puts $fh "* nepra_seq -- NEPRA sequencer, gate level on sky130_fd_sc_hd"
puts $fh "* GENERATED FILE, do not edit: written by scripts/seq_spice.tcl"
puts $fh "* from $vfile (Yosys gate netlist of rtl/nepra_seq.sv),"
puts $fh "* pin order from the kit's sky130_fd_sc_hd.spice, which the simulation"
puts $fh "* setup includes. Cell power: VPWR, VPB -> $vpwr; VGND, VNB -> $vgnd. $ncells cells."
puts $fh ""
puts $fh ".subckt $top [join $modports { }] $vpwr $vgnd"
puts $fh [join $body \n]
puts $fh ".ends $top"
close $fh
puts "seq_spice: $ncells cells -> $spfile"
