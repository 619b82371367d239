# nepra_seq's logic bench: tclsh scripts/logic_bench.tcl (from the repo root; works in
# $SIGNOFF_DIR, else build/logic)

set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set cells $pdk/sky130A/libs.ref/sky130_fd_sc_hd
set verilator_flags {--binary --timing -O1 --build-jobs 2 -Wall -Wno-fatal}

# the one "name = N" line of a run's output, a count
proc logic_figure {text name} {
    set hits [regexp -all -inline -line "^$name = (\\S*)\\s*\$" $text]
    if {[llength $hits] != 2} { error "logic: no single '$name = N' line" }
    set v [lindex $hits 1]
    if {![string is digit -strict $v]} { error "logic: $name is not a count: '$v'" }
    return [scan $v %d]
}

# failures of tests/seq_tb.sv, from its closing "N passed, M failed" line
proc logic_seq_failures {text} {
    if {![regexp -line {^(\d+) passed, (\d+) failed\s*$} $text -> np nf]} {
        error "logic: no 'N passed, M failed' line from seq_tb"
    }
    if {$np == 0} { error "logic: seq_tb passed no case" }
    return [scan $nf %d]
}

# a tool's output; a failed run with output is read, one with none is an error
proc logic_run {log args} {
    set rc [catch {exec {*}$args >& $log}]
    set fh [open $log r]
    set text [read $fh]
    close $fh
    if {$rc && [string trim $text] eq ""} { error "logic: '[lindex $args 0]' failed with no output" }
    return $text
}

proc logic_build {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        error "logic: '[lindex $args 0]' failed ($log):\n[exec tail -15 $log]"
    }
}

proc logic_main {} {
    global cells verilator_flags
    set root [pwd]
    set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "$root/build/logic"}]
    file mkdir $dir
    set cv [list -DFUNCTIONAL -DUNIT_DELAY=#1 $cells/verilog/primitives.v $cells/verilog/sky130_fd_sc_hd.v]
    set lib $cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

    # the gate netlist from the RTL as it is now
    logic_build $dir/make_seq.log make --no-print-directory build/seq/nepra_seq.v
    set gl $root/build/seq/nepra_seq.v
    # Verilator races the kit's UDP flops (a flop's new Q reaches the next flop on the
    # same edge): its gate-level run takes each cell's Liberty function through Yosys.
    logic_build $dir/gl_lib.log yosys -q -p "read_liberty -ignore_miss_func $lib; read_verilog $gl; hierarchy -top nepra_seq; proc; flatten; opt_clean; write_verilog -noattr $dir/nepra_seq_lib.v"

    set failures 0
    set unknown 0
    foreach {view dut} [list rtl $root/rtl/nepra_seq.sv gate $dir/nepra_seq_lib.v] {
        logic_build $dir/verilator_$view.log verilator {*}$verilator_flags --top-module logic_tb \
            -Mdir $dir/obj_$view -o logic_tb $root/benches/logic/logic_tb.sv $root/model/nepra.sv $dut
        set out [logic_run $dir/logic_$view.log $dir/obj_$view/logic_tb]
        set n [logic_figure $out failures]
        puts "logic bench, $view in Verilator with the model: $n failures"
        foreach line [split $out \n] { if {[string match "FAIL *" $line]} { puts "  $view: $line" } }
        incr failures $n
    }

    foreach {view dut} [list rtl [list $root/rtl/nepra_seq.sv] gate [list $gl {*}$cv]] {
        logic_build $dir/iverilog_seq_$view.log iverilog -g2012 -Wno-timescale \
            -o $dir/seq_tb_$view.vvp $root/tests/seq_tb.sv {*}$dut
        set out [logic_run $dir/seq_tb_$view.log vvp -n $dir/seq_tb_$view.vvp]
        set n [logic_seq_failures $out]
        puts "seq_tb, $view in Icarus: $n failures"
        foreach line [split $out \n] { if {[string match "FAIL *" $line]} { puts "  $view: $line" } }
        incr failures $n

        logic_build $dir/iverilog_reset_$view.log iverilog -g2012 -Wno-timescale \
            -o $dir/reset_tb_$view.vvp $root/tests/seq_reset_tb.sv {*}$dut
        set out [logic_run $dir/reset_tb_$view.log vvp -n $dir/reset_tb_$view.vvp]
        set u [logic_figure $out reset_unknown_outputs]
        set w [logic_figure $out reset_wrong_outputs]
        puts "reset test, $view in Icarus: $u unknown outputs, $w outputs not 0"
        foreach line [split $out \n] {
            if {[string match "UNKNOWN *" $line] || [string match "WRONG *" $line]} { puts "  $view: $line" }
        }
        incr unknown $u
        incr failures $w
    }
    puts "failures = $failures"
    puts "reset_unknown_outputs = $unknown"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch logic_main msg]} {
        puts stderr $msg
        exit 1
    }
}
