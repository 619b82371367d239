// seq_tb -- self-checking test of nepra_seq, RTL or its gate netlist (Icarus, -g2012).
// Clock 1 MHz; asynchronous inputs change at odd times between clock edges.
// Edge n = the n-th rising clock edge after an input event.
`timescale 1ns / 1ps
module seq_tb;

  localparam real T = 1000.0;     // 1 MHz
  localparam real SETTLE = 5.0;  // check point after an edge or event (covers gate delays)

  // rst_n, en, pgc and dip start unknown, as at power-up; the reset asserts at 0.2 ns.
  logic clk = 1'b0, rst_n, en, pgc, dip;
  wire  bias_en, pass_en, boost_en, pg;

  nepra_seq dut (.*);

  always #(T / 2) clk = ~clk;  // rising edges at 500, 1500, ... ns

  int n_pass = 0, n_fail = 0;
  int errs;                     // errors within the running case
  string why, why_h;

  task automatic fail(input string msg);
    if (errs == 0) why = msg;
    errs++;
  endtask

  task automatic begin_case();
    errs = 0;
    why  = "";
  endtask

  task automatic end_case(input string name);
    if (errs == 0) begin
      n_pass++;
      $display("PASS  %s", name);
    end else begin
      n_fail++;
      $display("FAIL  %s: %s (%0d errors)", name, why, errs);
    end
  endtask

  // Outputs as a 4-bit word {bias_en, pass_en, boost_en, pg}.
  function automatic logic [3:0] outs();
    return {bias_en, pass_en, boost_en, pg};
  endfunction

  task automatic expect_outs(input logic [3:0] want, input string where);
    if (outs() !== want)
      fail($sformatf("%s: {bias,pass,boost,pg} = %b, want %b at %t", where, outs(), want,
                     $time));
  endtask

  // Wait for the next rising edge, then let the flops settle.
  task automatic edge_();
    @(posedge clk);
    #(SETTLE);
  endtask

  // Move to a point `off` ns after a rising edge (off < T).
  task automatic at_phase(input real off);
    @(posedge clk);
    #(off);
  endtask

  // Continuous checks: pg never rises without boost_en; no X once reset has been seen.
  logic seen_reset = 1'b0;
  always @(posedge pg)
    if (boost_en !== 1'b1) begin
      n_fail++;
      $display("FAIL  pg rose while boost_en = %b at %t", boost_en, $time);
    end
  always @(negedge clk)
    if (seen_reset && ((^outs()) === 1'bx)) begin
      n_fail++;
      $display("FAIL  X on outputs %b at %t", outs(), $time);
    end

  // en rise to full power-good sequence; checks bias_en edge 2, pass_en edge 5.
  task automatic check_enable(input real off);
    at_phase(off);
    en = 1'b1;
    for (int n = 1; n <= 7; n++) begin
      edge_();
      expect_outs({n >= 2, n >= 5, 1'b0, 1'b0}, $sformatf("en rise, edge %0d", n));
    end
  endtask

  // pgc rise with bias and pass on: boost_en edge 3, pg edge 4.
  task automatic check_pgc_rise(input real off);
    at_phase(off);
    pgc = 1'b1;
    for (int n = 1; n <= 6; n++) begin
      edge_();
      expect_outs({1'b1, 1'b1, n >= 3, n >= 4}, $sformatf("pgc rise, edge %0d", n));
    end
  endtask

  // A pgc dip of `cyc` clock periods starting `off` after an edge.
  task automatic pgc_dip(input int cyc, input real off);
    at_phase(off);
    pgc = 1'b0;
    #(cyc * T);
    pgc = 1'b1;
  endtask

  initial begin
    // reset: all zeros, no X
    $timeformat(-9, 1, " ns", 0);
    begin_case();
    #0.2 rst_n = 1'b0;
    #(SETTLE);
    expect_outs(4'b0000, "in reset, en, pgc and dip unknown");
    en = 1'b1;
    pgc = 1'b1;
    dip = 1'b0;
    repeat (3) edge_();
    expect_outs(4'b0000, "in reset, en and pgc high, clocked");
    seen_reset = 1'b1;
    end_case("reset: outputs 0, no X (en, pgc high while rst_n low)");

    // rst_n release with en already high: synchronous release
    begin_case();
    pgc = 1'b0;
    at_phase(271.0);
    rst_n = 1'b1;
    for (int n = 1; n <= 6; n++) begin
      edge_();
      expect_outs({n >= 2, n >= 5, 1'b0, 1'b0}, $sformatf("rst_n release, edge %0d", n));
    end
    end_case("rst_n release with en high: bias_en edge 2, pass_en edge 5");

    // en fall clears at once
    begin_case();
    at_phase(433.0);
    en = 1'b0;
    #(SETTLE);
    expect_outs(4'b0000, "5 ns after en fall");
    edge_();
    expect_outs(4'b0000, "edge after en fall");
    end_case("en fall (bias, pass on): all outputs 0 before the next edge");

    // en rise
    begin_case();
    repeat (3) edge_();
    check_enable(617.0);
    end_case("en rise: bias_en edge 2, pass_en edge 5");

    // pgc rise
    begin_case();
    repeat (6) edge_();  // soft-start ramp
    check_pgc_rise(389.0);
    end_case("pgc rise: boost_en edge 3, pg edge 4");

    // short dips leave pg and boost_en alone
    for (int c = 1; c <= 3; c++) begin
      begin_case();
      fork
        pgc_dip(c, 100.0 + 211.0 * c);
        begin
          @(negedge pgc);
          for (int n = 1; n <= c + 8; n++) begin
            edge_();
            expect_outs(4'b1111, $sformatf("%0d-cycle dip, edge %0d", c, n));
          end
        end
      join
      end_case($sformatf("pgc dip of %0d cycle(s): pg, boost_en stay 1", c));
    end

    // 4-cycle dip drops both, the rise repeats edges 2-4
    // Fall seen on edge 2, four low synchronised cycles -> drop on edge 6; the
    // rise comes between edges 4 and 5, so it is seen on edge 6, boost_en on
    // edge 7, pg on edge 8.
    begin_case();
    fork
      pgc_dip(4, 743.0);
      begin
        @(negedge pgc);
        for (int n = 1; n <= 10; n++) begin
          edge_();
          expect_outs({2'b11, (n <= 5) || (n >= 7), (n <= 5) || (n >= 8)},
                      $sformatf("4-cycle dip, edge %0d", n));
        end
      end
    join
    end_case("pgc dip of 4 cycles: drop on edge 6, boost_en edge 7, pg edge 8");

    // long dip: drop, then a clean rise repeats edges 2-4
    begin_case();
    at_phase(59.0);
    pgc = 1'b0;
    for (int n = 1; n <= 12; n++) begin
      edge_();
      expect_outs({2'b11, n <= 5, n <= 5}, $sformatf("long dip, edge %0d", n));
    end
    end_case("pgc low 12 cycles: drop on edge 6");

    // a pgc pulse seen on one edge only does not release the boost
    begin_case();
    at_phase(700.0);
    pgc = 1'b1;
    #(0.6 * T);  // one rising edge inside the pulse
    pgc = 1'b0;
    for (int n = 1; n <= 6; n++) begin
      edge_();
      expect_outs(4'b1100, $sformatf("one-sample pgc pulse, edge %0d", n));
    end
    end_case("pgc pulse over one edge: boost_en and pg stay 0");

    begin_case();
    check_pgc_rise(901.0);
    end_case("new pgc rise: boost_en edge 3, pg edge 4");

    // deep dip: boost_en and pg drop at once, unfiltered, and rise again in order
    begin_case();
    at_phase(367.0);
    pgc = 1'b0;
    #(40.0);
    dip = 1'b1;
    #(SETTLE);
    expect_outs(4'b1100, "5 ns after dip rise");
    for (int n = 1; n <= 3; n++) begin
      edge_();
      expect_outs(4'b1100, $sformatf("deep dip, edge %0d", n));
    end
    at_phase(480.0);
    dip = 1'b0;
    for (int n = 1; n <= 2; n++) begin
      edge_();
      expect_outs(4'b1100, $sformatf("dip released, pgc low, edge %0d", n));
    end
    check_pgc_rise(211.0);
    end_case("deep dip: boost_en and pg 0 before the next edge, then edges 3-4 again");

    // repeated short dips (load steps) with one cycle high between
    begin_case();
    fork
      begin
        pgc_dip(3, 523.0);
        #(T);
        pgc = 1'b0;
        #(3 * T);
        pgc = 1'b1;
      end
      begin
        @(negedge pgc);
        for (int n = 1; n <= 14; n++) begin
          edge_();
          expect_outs(4'b1111, $sformatf("back-to-back dips, edge %0d", n));
        end
      end
    join
    end_case("two 3-cycle dips 1 cycle apart: pg, boost_en stay 1");

    // en fall with everything on
    begin_case();
    at_phase(777.0);
    en = 1'b0;
    #(SETTLE);
    expect_outs(4'b0000, "5 ns after en fall");
    repeat (3) edge_();
    expect_outs(4'b0000, "3 edges after en fall");
    end_case("en fall (all on): all outputs 0 before the next edge");

    // pgc already high at enable: boost waits for pass_en
    begin_case();
    at_phase(150.0);
    en = 1'b1;  // pgc is still 1
    for (int n = 1; n <= 8; n++) begin
      edge_();
      expect_outs({n >= 2, n >= 5, n >= 6, n >= 7}, $sformatf("pgc high at en, edge %0d", n));
    end
    end_case("pgc high at en rise: boost_en edge after pass_en, pg next");

    // rst_n fall with everything on
    begin_case();
    at_phase(333.0);
    rst_n = 1'b0;
    #(SETTLE);
    expect_outs(4'b0000, "5 ns after rst_n fall");
    repeat (2) edge_();
    expect_outs(4'b0000, "2 edges after rst_n fall");
    end_case("rst_n fall (all on): all outputs 0 before the next edge");

    // en pulse shorter than the synchroniser: nothing turns on
    begin_case();
    rst_n = 1'b1;
    pgc   = 1'b0;
    en    = 1'b0;
    at_phase(100.0);
    en = 1'b1;
    #(1.2 * T);  // one edge inside the pulse
    en = 1'b0;
    repeat (4) begin
      edge_();
      expect_outs(4'b0000, "after short en pulse");
    end
    end_case("en pulse of one edge: outputs stay 0");

    // second starts after en was high 3 us, 8 us, and 8 us with pg on
    for (int h = 0; h < 3; h++) begin
      begin_case();
      repeat (2) edge_();
      at_phase(617.0);
      en = 1'b1;
      #(((h == 0) ? 3 : 8) * T - 617.0);
      if (h == 2) begin
        pgc = 1'b1;  // boost_en and pg on before en falls
        repeat (6) edge_();
        expect_outs(4'b1111, "first start, pgc high");
      end
      at_phase(433.0);
      en = 1'b0;
      pgc = 1'b0;
      repeat (2) edge_();
      check_enable(291.0);
      why_h = (h == 2) ? " with pg on" : "";
      end_case($sformatf("second start after en high %0d us%s: bias_en edge 2, pass_en edge 5",
                         (h == 0) ? 3 : 8, why_h));
    end

    $display("%0d passed, %0d failed", n_pass, n_fail);
    if (n_fail != 0) $fatal(1, "nepra_seq RTL test failed");
    $finish;
  end

  // Bound the run.
  initial begin
    #(400 * T);
    $display("FAIL  timeout");
    $display("%0d passed, %0d failed", n_pass, n_fail + 1);
    $fatal(1, "timeout");
  end

endmodule
