// seq_reset_tb -- nepra_seq's reset test (Icarus, -g2012; RTL or the gate netlist).
`timescale 1ns / 1ps
module seq_reset_tb;

  localparam real T = 1000.0;  // 1 MHz
  localparam real SETTLE = 5.0;
  localparam int N = 81;

  logic ck = 1'b0;
  always #(T / 2) ck = ~ck;

  logic [N-1:0] run, stop_lvl, rst_n, en, pgc, dip;
  wire  [N-1:0] clk = (run & {N{ck}}) | (~run & stop_lvl);
  wire  [N-1:0] bias_en, pass_en, boost_en, pg;

  for (genvar k = 0; k < N; k++) begin : g
    nepra_seq dut (.clk(clk[k]), .rst_n(rst_n[k]), .en(en[k]), .pgc(pgc[k]), .dip(dip[k]),
                   .bias_en(bias_en[k]), .pass_en(pass_en[k]), .boost_en(boost_en[k]),
                   .pg(pg[k]));
  end

  function automatic logic lvl(input int code);
    return (code == 0) ? 1'b0 : (code == 1) ? 1'b1 : 1'bx;
  endfunction

  // copy k in reset: clock k / 27 (stopped low, stopped high, running), en (k / 9) % 3,
  // pgc (k / 3) % 3 and dip k % 3 (0, 1, x)
  task automatic apply_case();
    for (int k = 0; k < N; k++) begin
      run[k]      = (k / 27) == 2;
      stop_lvl[k] = (k / 27) == 1;
      en[k]       = lvl((k / 9) % 3);
      pgc[k]      = lvl((k / 3) % 3);
      dip[k]      = lvl(k % 3);
    end
  endtask

  function automatic string name(input int k);
    string c[3] = '{"clk stopped low", "clk stopped high", "clk running"};
    string v[3] = '{"0", "1", "x"};
    return $sformatf("copy %0d (%s, en %s, pgc %s, dip %s)", k, c[k / 27], v[(k / 9) % 3],
                     v[(k / 3) % 3], v[k % 3]);
  endfunction

  int unknown = 0, wrong = 0, checks = 0;

  task automatic check(input string when);
    logic [3:0] o;
    checks++;
    for (int k = 0; k < N; k++) begin
      o = {bias_en[k], pass_en[k], boost_en[k], pg[k]};
      for (int b = 0; b < 4; b++)
        if (o[b] !== 1'b0 && o[b] !== 1'b1) begin
          unknown++;
          $display("UNKNOWN %s: %s = %b %s at %0t ns", name(k),
                   b == 3 ? "bias_en" : b == 2 ? "pass_en" : b == 1 ? "boost_en" : "pg",
                   o[b], when, $time);
        end else if (o[b] !== 1'b0) begin
          wrong++;
          $display("WRONG   %s: output %0d is 1 %s at %0t ns", name(k), 3 - b, when, $time);
        end
    end
  endtask

  task automatic in_reset_checks(input string when);
    #(SETTLE);
    check({when, ", 5 ns after rst_n low"});
    #(3.3 * T);
    check({when, ", 3.3 us after rst_n low"});
  endtask

  initial begin
    // power-up: inputs and flops unknown
    run = '0;
    stop_lvl = '0;
    rst_n = 'x;
    en = 'x;
    pgc = 'x;
    dip = 'x;
    #0.1 apply_case();
    #0.1 rst_n = '0;
    in_reset_checks("from power-up");

    // a full start (not checked here), then the cases and rst_n low again
    rst_n = '1;
    en = '1;
    pgc = '1;
    dip = '0;
    run = '1;
    #(15 * T + 313.0);
    apply_case();
    #(97.0) rst_n = '0;
    in_reset_checks("after a full start");

    // en, pgc and dip moving in reset, clock running
    run = '1;
    for (int i = 0; i < 6; i++) begin
      #(T * 0.77);
      en = ~en;
      if (i % 2 == 1) pgc = ~pgc;
      if (i % 3 == 2) dip = ~dip;
      #(SETTLE);
      check($sformatf("en, pgc and dip moving in reset, step %0d", i));
    end

    $display("reset checks = %0d on %0d copies", checks, N);
    $display("reset_unknown_outputs = %0d", unknown);
    $display("reset_wrong_outputs = %0d", wrong);
    if (unknown != 0 || wrong != 0) $fatal(1, "nepra_seq reset test failed");
    $finish;
  end

endmodule
