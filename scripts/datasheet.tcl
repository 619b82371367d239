# Fills the electrical tables of doc/datasheet.md (between its generated markers):
#     tclsh scripts/datasheet.tcl REPORT LABEL RUNS doc/datasheet.md
# REPORT is report.json of the last whole 'signoff run signoff/nepra.toml' (its
# spec/values.csv beside it gives each row's value at each corner), LABEL names
# that run in the text, RUNS is the folder of the datasheet's own runs (make
# datasheet). A missing report, values file, run, figure or marker fails, and
# nothing is written.

namespace eval ds {}

proc ds::fail {msg} {
    puts stderr "datasheet.tcl: $msg"
    exit 1
}

proc ds::read_file {path} {
    if {![file isfile $path] || ![file readable $path]} { error "$path is missing or unreadable" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

proc ds::is_number {x} {
    expr {[string is double -strict $x] && abs(double($x)) < Inf}
}

# A row's values over the corners: pairs {corner value}, a corner more than
# once for a 3-sigma row (its two ends). Returns a dict: typ (the tt values),
# min and max over every corner with min_at and max_at, or "" for those four
# when tt is the only corner. Fails on a value that is not a number, or none.
proc ds::columns {pairs} {
    if {[llength $pairs] == 0} { error "no value" }
    set typ {}
    set min ""
    set max ""
    set min_at ""
    set max_at ""
    set corners {}
    foreach p $pairs {
        lassign $p corner v
        if {![ds::is_number $v]} { error "value '$v' at $corner is not a number" }
        if {$corner ni $corners} { lappend corners $corner }
        if {$corner eq "tt"} { lappend typ $v }
        if {$min eq "" || $v < $min} { set min $v; set min_at $corner }
        if {$max eq "" || $v > $max} { set max $v; set max_at $corner }
    }
    if {$corners eq {tt}} {
        set min ""; set max ""; set min_at ""; set max_at ""
    }
    return [dict create typ $typ min $min max $max min_at $min_at max_at $max_at]
}

# Figures a run printed: "name = number" lines of its ngspice log and of its
# post script's log (the later line wins). Fails if the folder has no run.log.
proc ds::run_figures {dir} {
    set figs [dict create]
    # a deck's run writes run.log, a command bench's command.log; post.log may follow
    set logs [lmap f {run.log command.log} {if {[file exists [file join $dir $f]]} {set f} else continue}]
    if {[llength $logs] == 0} { error "$dir: neither run.log nor command.log" }
    foreach f [concat $logs post.log] {
        set path [file join $dir $f]
        if {$f eq "post.log" && ![file exists $path]} continue
        foreach line [split [ds::read_file $path] \n] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name v]
                    && [ds::is_number $v]} {
                dict set figs $name $v
            }
        }
    }
    return $figs
}

# [[spec]] rows of a configuration and the files it includes, in order: a list
# of dicts with name, figure, about, unit, min, max, stretch.
proc ds::spec_rows {config} {
    set rows {}
    set text [ds::read_file $config]
    if {[regexp -line {^include = "([^"]+)"} $text -> inc]} {
        set rows [ds::spec_rows $inc]
    }
    set blocks [regsub -all {\n\[\[} "\n$text" "\x01\[\["]
    foreach block [split $blocks \x01] {
        if {![string match {\[\[spec\]\]*} $block]} continue
        set row [dict create name "" figure "" about "" unit "" min "" max "" stretch 0]
        foreach key {name figure about unit} {
            if {[regexp -line "^$key = \"(\[^\"\]*)\"" $block -> v]} { dict set row $key $v }
        }
        foreach key {min max} {
            if {[regexp -line "^$key = (\\S+)" $block -> v]} { dict set row $key $v }
        }
        if {[regexp -line {^stretch = true} $block]} { dict set row stretch 1 }
        if {[dict get $row name] eq "" || [dict get $row figure] eq ""} {
            error "$config: a \[\[spec\]\] without name or figure"
        }
        lappend rows $row
    }
    return $rows
}

proc ds::fmt {v} {
    if {$v eq ""} { return "" }
    set a [expr {abs(double($v))}]
    if {$a == 0} { return 0 }
    if {$a >= 1000} { return [format %.0f $v] }
    return [format %.4g $v]
}

proc ds::limit {row} {
    set parts {}
    if {[dict get $row min] ne ""} { lappend parts ">= [dict get $row min]" }
    if {[dict get $row max] ne ""} { lappend parts "<= [dict get $row max]" }
    return [join $parts ", "]
}

# Where a bench's figure comes from.
proc ds::source {bench} {
    switch -- $bench {
        boost_bias - boost_gmin { return "core schematic; pass, divider, shifters schematic" }
        system - shdn - stepsys - novin - overload - short - vinramp {
            return "core extracted (C); pass, divider, shifters schematic; sequencer of kit cells"
        }
        model { return "model" }
        logic - flow { return "logic" }
        default { return "core extracted (C); pass, divider, shifters schematic" }
    }
}

# values.csv of a signoff run: row -> list of {where value unit}.
proc ds::values {path} {
    set lines [split [string trim [ds::read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set out [dict create]
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        if {![regexp {^([^,]+),("[^"]*"|[^,]*),([^,]+),([^,]*),([^,]*)$} $line -> row where v unit net]
                || ![ds::is_number $v]} {
            error "$path: line $n is not a row's value: '$line'"
        }
        dict lappend out $row [list [string trim $where \"] $v $unit]
    }
    return $out
}

# The corner and the rest of a values.csv 'where'.
proc ds::split_where {where} {
    if {![regexp {^([a-z_]+)(.*)$} $where -> corner rest]} { error "unreadable where '$where'" }
    set rest [string trim [string trimleft $rest ","]]
    return [list $corner $rest]
}

# Put lines between the markers <!-- generated:NAME --> and <!-- end:NAME --> of text.
proc ds::fill {text name lines} {
    set b "<!-- generated:$name -->"
    set e "<!-- end:$name -->"
    set i [string first $b $text]
    set j [string first $e $text]
    if {$i < 0 || $j < $i || [string first $b $text [expr {$i + 1}]] >= 0} {
        error "no single section '$b' ... '$e' to fill"
    }
    return "[string range $text 0 [expr {$i + [string length $b] - 1}]]\n[join $lines \n]\n[string range $text $j end]"
}

proc ds::main {argv} {
    if {[llength $argv] != 4} {
        ds::fail "usage: tclsh scripts/datasheet.tcl REPORT LABEL RUNS OUT"
    }
    lassign $argv report label runs out
    if {[catch {package require json}]} { ds::fail "Tcl's json package (tcllib) is missing" }
    if {![file isfile $report]} {
        ds::fail "$report is missing: run the whole 'signoff run signoff/nepra.toml' (make check) first"
    }
    if {[catch {
        set rep [json::json2dict [ds::read_file $report]]
        set csv [file join [file dirname $report] spec values.csv]
        set vals [ds::values $csv]
        set items [dict create]
        foreach it [dict get $rep checks spec items] { dict set items [dict get $it name] $it }
        set notes [dict get $rep checks spec notes]
        set verdict [dict get $rep verdict]
        set when [clock format [file mtime $report] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
        set stale {}
        dict for {path hash} [dict get $rep inputs] {
            if {![file exists $path]} {
                lappend stale "$path (missing here)"
            } elseif {[lindex [exec sha256sum $path] 0] ne $hash} {
                lappend stale $path
            }
        }
        set spec [ds::spec_rows signoff/nepra.toml]
        set lines [ds::spec_table $spec $items $notes $vals]
        set dlines [ds::datasheet_table $runs]
    } msg]} {
        ds::fail $msg
    }
    set a {}
    lappend a "Generated by scripts/datasheet.tcl (\`make datasheet\`); do not edit by hand. From"
    lappend a "$label,"
    lappend a "the report of the last whole \`signoff run signoff/nepra.toml\` (written $when,"
    lappend a "verdict $verdict), and its spec/values.csv. Typ is the tt corner (vin 3.0 V, 27 C);"
    lappend a "min and max are over tt, slow_cold (ss, 2.2 V, -40 C) and fast_hot (ff, 3.6 V, 125 C),"
    lappend a "with the corner in brackets; a 3-sigma row gives both ends of mean -/+ 3 sigma of"
    lappend a "30 samples. Status is signoff's."
    if {[llength $stale]} {
        lappend a "That run's inputs differ from this tree's files in: [join $stale {, }]."
    } else {
        lappend a "That run's inputs are this tree's files."
    }
    lappend a ""
    set b {}
    lappend b "Generated by scripts/datasheet.tcl from the runs of \`make datasheet\`"
    lappend b "(scripts/datasheet.toml, outside CI), each row with its command; do not edit by hand."
    lappend b "The spec/ folder of each run holds its deck and log."
    lappend b ""
    if {[catch {
        set text [ds::read_file $out]
        set text [ds::fill $text spec [concat $a $lines]]
        set text [ds::fill $text runs [concat $b $dlines]]
    } msg]} {
        ds::fail $msg
    }
    set fh [open $out w]
    puts -nonewline $fh $text
    close $fh
    puts "datasheet.tcl: filled the tables of $out"
}

# Words a row's conditions carry beyond its corner and settings: what the figure counts.
proc ds::conditions {} {
    return {
        shutdown_current "vin and vddl pins, clock running; the bias source's 2 uA into ibias not counted"
    }
}

# A row's conditions: its settings, then its words from ds::conditions.
proc ds::cond {name cond} {
    set words [ds::conditions]
    if {![dict exists $words $name]} { return $cond }
    if {$cond eq ""} { return [dict get $words $name] }
    return "$cond; [dict get $words $name]"
}

proc ds::spec_table {spec items notes vals} {
    set out {}
    lappend out "| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Status | Source |"
    lappend out "|---|---|---|---|---|---|---|---|---|"
    foreach row $spec {
        set name [dict get $row name]
        set bench [lindex [split [dict get $row figure] .] 0]
        set about [dict get $row about]
        if {$about eq ""} { set about $name }
        set limit [ds::limit $row]
        if {[dict get $row stretch]} {
            set status "stretch, no note"
            foreach n $notes {
                if {[regexp "^stretch row $name, (\[^:\]+):" $n -> s]} { set status "stretch, $s" }
            }
        } elseif {[dict exists $items $name]} {
            set it [dict get $items $name]
            set status [expr {[dict get $it status] eq "pass" ? "met" : "unmet"}]
            if {[string match "there is no*" [dict get $it text]]} { set status "not built" }
            if {[dict exists $it pending]} { append status " (pending)" }
        } else {
            error "row $name is not in the report"
        }
        if {![dict exists $vals $name]} {
            lappend out "| $about | [ds::cond $name {}] | | | | [dict get $row unit] | $limit | $status | [ds::source $bench] |"
            continue
        }
        # a row held at every mismatch sample: one line a condition, over its samples
        set groups [dict create]
        set samples [dict create]
        foreach v [dict get $vals $name] {
            lassign $v where value unit
            lassign [ds::split_where $where] corner cond
            if {[regexp {^(.*?)\s*sample (\d+)$} $cond -> cond k]} { dict set samples $cond $k 1 }
            dict lappend groups $cond [list $corner $value]
        }
        dict for {cond pairs} $groups {
            set c [ds::columns $pairs]
            set typ [join [lmap x [dict get $c typ] {ds::fmt $x}] " / "]
            if {[dict exists $samples $cond]} {
                set t [dict get $c typ]
                if {[llength $t]} {
                    set typ "[ds::fmt [tcl::mathfunc::min {*}$t]] .. [ds::fmt [tcl::mathfunc::max {*}$t]]"
                }
                set each "each of [dict size [dict get $samples $cond]] samples"
                set cond [expr {$cond eq "" ? $each : "$cond, $each"}]
            }
            set min [ds::fmt [dict get $c min]]
            set max [ds::fmt [dict get $c max]]
            if {$min ne ""} { append min " ([dict get $c min_at])" }
            if {$max ne ""} { append max " ([dict get $c max_at])" }
            lappend out "| $about | [ds::cond $name $cond] | $min | $typ | $max | [dict get $row unit] | $limit | $status | [ds::source $bench] |"
        }
    }
    return $out
}

# The datasheet's own rows: figure, bench, run folder under RUNS, the run's
# subfolder at tt (the corners' are named alike), unit, words, and whether the
# run covers the three corners.
proc ds::datasheet_rows {} {
    return {
        {line_5ma_mv_v     reg      benches tt            mV/V  "Line regulation, vin 2.2 to 3.6 V, 5 mA" 1}
        {line_01ma_mv_v    reg      benches tt            mV/V  "Line regulation, vin 2.2 to 3.6 V, 0.1 mA" 1}
        {load_mv_ma        reg      benches tt            mV/mA "Load regulation, 0.1 to 5 mA, corner's vin" 1}
        {dropout_mv        dropout  benches tt            mV    "Dropout at 5 mA: vin - vout where vout is 18 mV below its value at vin 3.0 V" 1}
        {noise_uv          noise    benches tt            "uV rms" "Output noise, 10 Hz to 100 kHz, 5 mA (vref behind 10 kOhm)" 1}
        {en_1k_nv          noise    benches tt            nV/rtHz "Output noise density at 1 kHz, 5 mA" 1}
        {en_10k_nv         noise    benches tt            nV/rtHz "Output noise density at 10 kHz, 5 mA" 1}
        {noise_poly_uv     noise    benches tt            "uV rms" "of which the circuit's poly resistors" 1}
        {noise_bench_r_uv  noise    benches tt            "uV rms" "of which the bench's 10 kOhm source resistors" 1}
        {noise_neg_uv      noise    benches tt            "uV rms" "negative shares (the kit's fully-on switches), magnitude" 1}
        {z_5ma_10k_ohm     zout     benches tt            Ohm   "Output impedance at 10 kHz, 5 mA" 1}
        {z_5ma_100k_ohm    zout     benches tt            Ohm   "Output impedance at 100 kHz, 5 mA" 1}
        {z_5ma_1m_ohm      zout     benches tt            Ohm   "Output impedance at 1 MHz, 5 mA" 1}
        {z_01ma_10k_ohm    zout     benches tt            Ohm   "Output impedance at 10 kHz, 0.1 mA" 1}
        {z_01ma_100k_ohm   zout     benches tt            Ohm   "Output impedance at 100 kHz, 0.1 mA" 1}
        {z_01ma_1m_ohm     zout     benches tt            Ohm   "Output impedance at 1 MHz, 0.1 mA" 1}
        {undershoot_mv     loadstep loadstep_held tt_boost_0.0 mV "Undershoot with the boost held, 0.5 to 5 mA, 200 ns" 0}
        {overshoot_mv      loadstep loadstep_held tt_boost_0.0 mV "Overshoot with the boost held, 5 to 0.5 mA, 200 ns" 0}
        {fc_khz            loop     loop    tt_iload_0.0001 kHz "Loop crossover, boost active, 0.1 mA" 0}
        {fc_khz            loop     loop    tt_iload_0.005  kHz "Loop crossover, boost active, 5 mA" 0}
        {gm_db             loop     loop    tt_iload_0.0001 dB  "Gain margin, boost active, 0.1 mA" 0}
        {gm_db             loop     loop    tt_iload_0.005  dB  "Gain margin, boost active, 5 mA" 0}
        {loop_gain_db      loop     loop    tt_iload_0.005  dB  "Loop gain at 10 Hz, boost active, 5 mA" 0}
    }
}

proc ds::datasheet_table {runs} {
    set out {}
    lappend out "| Parameter | Min | Typ | Max | Unit | Source | Run |"
    lappend out "|---|---|---|---|---|---|---|"
    foreach r [ds::datasheet_rows] {
        lassign $r fig bench sub tt unit words corners
        set pairs {}
        set list [expr {$corners ? {tt slow_cold fast_hot} : {tt}}]
        foreach corner $list {
            set dir [file join $runs $sub spec $bench [string map [list tt $corner] $tt]]
            set figs [ds::run_figures $dir]
            if {![dict exists $figs $fig]} { error "$dir: no figure $fig" }
            lappend pairs [list $corner [dict get $figs $fig]]
        }
        set c [ds::columns $pairs]
        set min [ds::fmt [dict get $c min]]
        set max [ds::fmt [dict get $c max]]
        if {$min ne ""} { append min " ([dict get $c min_at])" }
        if {$max ne ""} { append max " ([dict get $c max_at])" }
        set cmdf [file join $runs $sub command.txt]
        set cmd [string trim [ds::read_file $cmdf]]
        lappend out "| $words | $min | [ds::fmt [dict get $c typ]] | $max | $unit | [ds::source $bench] | `$cmd` |"
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ds::main $argv
}
