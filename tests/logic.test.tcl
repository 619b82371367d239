# Tests of scripts/logic_bench.tcl's reading of the runs, run by tests/run.tcl from the
# repo root.

source scripts/logic_bench.tcl

test logic_figure_known {
    set out "FAIL 3-sample pgc dip, edge 5: ... at 89505.0 ns\nlogic_tb: 3150 checks, 41 failures\nfailures = 41\n- benches/logic/logic_tb.sv:430: Verilog \$finish\n"
    same [logic_figure $out failures] 41 "failures"
    set out "reset checks = 10 on 27 copies\nreset_unknown_outputs = 54\nreset_wrong_outputs = 216\n"
    same [logic_figure $out reset_unknown_outputs] 54 "unknown outputs"
    same [logic_figure $out reset_wrong_outputs] 216 "wrong outputs"
}

test logic_figure_missing_or_garbled {
    fails { logic_figure "logic_tb: 3150 checks, 0 failures\n" failures } "*no single*"
    fails { logic_figure "failures = 0\nfailures = 3\n" failures } "*no single*"
    fails { logic_figure "failures = x\n" failures } "*not a count*"
    fails { logic_figure "failures = -2\n" failures } "*not a count*"
    fails { logic_figure "reset_unknown_outputs = \n" reset_unknown_outputs } "*not a count*"
}

test logic_seq_known {
    same [logic_seq_failures "PASS  reset\nFAIL  en rise: x\n19 passed, 1 failed\n"] 1 "seq_tb failures"
    same [logic_seq_failures "20 passed, 0 failed\n"] 0 "seq_tb failures"
}

test logic_seq_missing {
    fails { logic_seq_failures "PASS  reset\n" } "*no 'N passed*"
    fails { logic_seq_failures "0 passed, 0 failed\n" } "*no case*"
}
