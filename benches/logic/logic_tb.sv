// logic_tb -- nepra_seq around the regulator's real-number model (Verilator, --timing).
// Edge n = the n-th rising clock edge after an input event.
`timescale 1ns / 1ps
module logic_tb;

  localparam real T = 1000.0;    // 1 MHz
  localparam real SETTLE = 5.0;  // after an edge or an event
  localparam int N_BIAS = 3;     // edges from bias_en to pass_en
  localparam int N_DROP = 4;     // synchronised low cycles of pgc that drop pg
  localparam int MAX_PRINT = 200;

  // stimulus

  logic step = 1'b0;
  always #0.5 step = ~step;

  logic ck = 1'b0;
  always #(T / 2) ck = ~ck;  // rising edges at 500, 1500, ... ns

  logic clk_run = 1'b1, clk_stop_lvl = 1'b0;
  wire  clk = clk_run ? ck : clk_stop_lvl;

  logic rst_n = 1'b0, en = 1'b0;
  logic lay = 1'b0;          // a pgc dip laid over the comparator
  real  vin = 3.0, iload = 0.5e-3;

  wire  bias_en, pass_en, boost_en, pg;
  real  vout, vg;
  logic pgc_m, dip;
  wire  pgc = pgc_m & ~lay;

  nepra_model #(.DT(1e-9)) model (
      .step(step), .vin(vin), .iload(iload),
      .bias_en(bias_en), .pass_en(pass_en), .boost_en(boost_en),
      .vout(vout), .vg(vg), .pgc(pgc_m), .dip(dip));

  nepra_seq dut (
      .clk(clk), .rst_n(rst_n), .en(en), .pgc(pgc), .dip(dip),
      .bias_en(bias_en), .pass_en(pass_en), .boost_en(boost_en), .pg(pg));

  // failures

  int failures = 0, checks = 0, printed = 0;

  task automatic fail(input string msg);
    failures++;
    if (printed < MAX_PRINT) $display("FAIL %s at %0.1f ns", msg, $realtime);
    else if (printed == MAX_PRINT) $display("FAIL ... (further failures counted, not printed)");
    printed++;
  endtask

  function automatic logic [3:0] outs();
    return {bias_en, pass_en, boost_en, pg};
  endfunction

  task automatic expect_outs(input logic [3:0] want, input string where);
    checks++;
    if (outs() !== want)
      fail($sformatf("%s: {bias_en, pass_en, boost_en, pg} = %b, want %b", where, outs(), want));
  endtask

  // reference

  // the sequencer as the NEPRA architecture states it
  wire  arst_ref_n = rst_n & en;
  int   r_en_edges, r_bias_edges, r_low;
  logic [1:0] r_pgc;           // the last two pgc samples
  logic r_boost, r_pg;
  wire  r_bias = r_en_edges >= 2;
  wire  r_pass = r_bias_edges >= N_BIAS;

  always @(posedge clk or negedge arst_ref_n)
    if (!arst_ref_n) begin
      r_en_edges   <= 0;
      r_bias_edges <= 0;
      r_low        <= 0;
    end else begin
      r_en_edges <= (r_en_edges < 2) ? r_en_edges + 1 : 2;
      if (r_bias) r_bias_edges <= (r_bias_edges < N_BIAS) ? r_bias_edges + 1 : N_BIAS;
      r_low <= r_pgc[1] ? 0 : ((r_low < N_DROP) ? r_low + 1 : N_DROP);
    end

  // a deep dip clears the pgc samples, the boost and pg at once
  wire  dclr_ref_n = arst_ref_n & ~dip;
  always @(posedge clk or negedge dclr_ref_n)
    if (!dclr_ref_n) begin
      r_pgc        <= 2'b00;
      r_boost      <= 1'b0;
      r_pg         <= 1'b0;
    end else begin
      r_pgc <= {r_pgc[0], pgc};
      if (!r_pgc[1] && r_low + 1 >= N_DROP) begin
        r_boost <= 1'b0;     // N_DROP synchronised low cycles: re-precharge
        r_pg    <= 1'b0;
      end else begin
        if (r_pgc[1] && r_pgc[0] && r_pass) r_boost <= 1'b1;
        r_pg <= r_boost;
      end
    end

  // compared 250 ns either side of every free-running edge, clock stopped or not
  initial begin
    #(T / 4);
    forever begin
      checks++;
      if (outs() !== {r_bias, r_pass, r_boost, r_pg})
        fail($sformatf("reference: {bias_en, pass_en, boost_en, pg} = %b, reference %b",
                       outs(), {r_bias, r_pass, r_boost, r_pg}));
      #(T / 2);
    end
  end

  // helpers

  int edges = 0;
  always @(posedge clk) edges++;

  // edges count at pgc's last rise and fall
  int pgc_rise_edges = -1, pgc_fall_edges = -1;
  always @(posedge pgc) pgc_rise_edges = edges;
  always @(negedge pgc) pgc_fall_edges = edges;

  task automatic edge_();
    @(posedge clk);
    #(SETTLE);
  endtask

  // a point `off` ns after a rising edge of the free-running clock
  task automatic at_phase(input real off);
    @(posedge ck);
    #(off);
  endtask

  // wait for output bit b (3 bias_en .. 0 pg) to reach v; edges since e0, or -1
  task automatic wait_out(input int b, input logic v, input int e0, input int max_edges,
                          output int n);
    logic [3:0] o;
    n = -1;
    for (int k = 0; k <= max_edges; k++) begin
      o = outs();
      if (o[b] === v) begin
        n = edges - e0;
        return;
      end
      if (k < max_edges) edge_();
    end
  endtask

  // wait for pgc high (polled each 10 ns) up to `limit` ns
  task automatic wait_pgc(input logic v, input real limit, output bit ok);
    real t0;
    t0 = $realtime;
    ok = 1'b0;
    while ($realtime - t0 < limit) begin
      if (pgc === v) begin
        ok = 1'b1;
        return;
      end
      #10;
    end
  endtask

  // a pgc dip sampled low on exactly k edges, starting `off` after an edge
  task automatic pgc_dip(input int k, input real off);
    at_phase(off);
    lay = 1'b1;
    #(k * T - 50.0);
    lay = 1'b0;
  endtask

  // regulator down and sequencer off: en low, vout pulled to 0, load back
  task automatic discharge();
    at_phase(433.0);
    en = 1'b0;
    iload = 40e-3;
    #(3 * T);
    iload = 0.5e-3;
    #(2 * T);
  endtask

  // en rise and the start through to pg; returns 0 if pg never came
  task automatic start(input string where, output bit ok);
    int n, e0;
    bit got;
    ok = 1'b0;
    at_phase(617.0);
    en = 1'b1;
    e0 = edges;
    wait_out(3, 1'b1, e0, 20, n);
    if (n != 2) fail($sformatf("%s: bias_en on edge %0d after en, want 2", where, n));
    wait_out(2, 1'b1, e0, 20, n);
    if (n != 2 + N_BIAS)
      fail($sformatf("%s: pass_en on edge %0d after en, want %0d", where, n, 2 + N_BIAS));
    wait_pgc(1'b1, 60e3, got);
    if (!got) begin
      fail($sformatf("%s: the model's pgc never rose (vout %.3f V)", where, vout));
      return;
    end
    wait_out(0, 1'b1, e0, 80, n);
    if (n < 0) begin
      fail($sformatf("%s: pg never rose", where));
      return;
    end
    ok = 1'b1;
  endtask

  // cases

  int n, e0, trips = 0, reruns = 0, deeps = 0;
  bit [15:0] seen[2];          // output states met by the en and rst_n falls
  bit ok;
  logic [3:0] was;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // power-up in reset, then the first start, edge by edge
    #(3 * T);
    at_phase(271.0);
    rst_n = 1'b1;
    #(2 * T);
    at_phase(617.0);
    en = 1'b1;
    for (int k = 1; k <= 2 + N_BIAS + 2; k++) begin
      edge_();
      expect_outs({k >= 2, k >= 2 + N_BIAS, 2'b00}, $sformatf("first start, edge %0d", k));
    end
    wait_pgc(1'b1, 60e3, ok);
    if (!ok) fail($sformatf("first start: the model's pgc never rose (vout %.3f V)", vout));
    else begin
      if (vout < 1.69) fail($sformatf("first start: pgc high with vout %.3f V", vout));
      e0 = pgc_rise_edges;
      for (int k = 1; k <= 6; k++) begin
        @(posedge clk);
        #(SETTLE);
        if (pgc !== 1'b1) break;
        expect_outs({2'b11, edges - e0 >= 3, edges - e0 >= 4},
                    $sformatf("comparator trip, edge %0d", edges - e0));
        if (edges - e0 == 4) trips++;
      end
    end
    repeat (10) edge_();

    // short dips: 1 to N_DROP - 1 low samples leave pg and boost_en
    for (int k = 1; k < N_DROP; k++)
      for (int p = 0; p < 3; p++) begin
        was = outs();
        if (was !== 4'b1111) fail($sformatf("before a %0d-sample dip: outputs %b", k, was));
        fork
          pgc_dip(k, (p == 0) ? 113.0 : (p == 1) ? 509.0 : 877.0);
          begin
            @(posedge lay);
            for (int j = 1; j <= k + 6; j++) begin
              edge_();
              expect_outs(4'b1111, $sformatf("%0d-sample pgc dip, edge %0d", k, j));
            end
          end
        join
      end

    // N_DROP low samples and longer: drop on edge N_DROP + 2, re-run
    for (int k = N_DROP; k <= N_DROP + 3; k += 3) begin
      fork
        pgc_dip(k, 333.0);
        begin
          @(posedge lay);
          for (int j = 1; j <= k + 6; j++) begin
            edge_();
            // low on edges 1..k; drop on N_DROP + 2; pgc back before edge k + 1
            expect_outs({2'b11, (j <= N_DROP + 1) || (j >= k + 3), (j <= N_DROP + 1) || (j >= k + 4)},
                        $sformatf("%0d-sample pgc dip, edge %0d", k, j));
          end
        end
      join
      repeat (3) edge_();
    end

    // the model's own drop: overload, collapse past the deep-dip trip, pg and the
    // boost off at once, precharge, re-run
    at_phase(59.0);
    iload = 40e-3;
    wait_pgc(1'b0, 5e3, ok);
    if (!ok) fail($sformatf("overload: the model's pgc stayed high (vout %.3f V)", vout));
    else begin
      e0 = edges;
      fork : deep
        @(posedge dip);
        #(5e3);
      join_any
      disable deep;
      if (dip !== 1'b1) fail($sformatf("overload: no deep dip 5 us after pgc fell (vout %.3f V)", vout));
      else begin
        #(SETTLE);
        deeps++;
        if (edges - e0 >= N_DROP + 2)
          fail("overload: the deep dip came after the filtered drop");
        if (pg !== 1'b0 || boost_en !== 1'b0)
          fail($sformatf("overload: pg %b, boost_en %b 5 ns after the deep dip, want 0", pg, boost_en));
      end
      if (bias_en !== 1'b1 || pass_en !== 1'b1) fail("overload: bias_en or pass_en dropped");
    end
    #(10e3 - 59.0);
    iload = 0.5e-3;
    wait_out(0, 1'b1, edges, 80, n);
    if (n < 0) fail($sformatf("overload: pg not back 80 us after (vout %.3f V)", vout));
    else begin
      reruns++;
      // boost_en the edge before pg, three edges after pgc's last rise
      if (edges - pgc_rise_edges != 4)
        fail($sformatf("overload: pg on edge %0d after pgc's last rise, want 4",
                       edges - pgc_rise_edges));
    end
    repeat (5) edge_();

    // en falls and rst_n falls at every state: all outputs off at once
    for (int which = 0; which < 2; which++) begin
      string sig;
      int last;
      sig = (which != 0) ? "rst_n" : "en";
      last = 40;
      for (int s = 0; s <= last; s++) begin
        discharge();
        start_to(s, ok);
        was = outs();
        if (ok && was === 4'b1111 && last == 40) last = s + 3;
        seen[which][was] = 1'b1;
        at_phase(871.0);
        if (which != 0) rst_n = 1'b0;
        else en = 1'b0;
        #(SETTLE);
        expect_outs(4'b0000, $sformatf("%s fall %0d edges into a start (outputs were %b)", sig, s, was));
        repeat (2) edge_();
        expect_outs(4'b0000, $sformatf("2 edges after %s fall, %0d edges into a start", sig, s));
        rst_n = 1'b1;
      end
      // states inside a long dip: each edge of N_DROP + 3 low samples
      for (int j = 1; j <= N_DROP + 3; j++) begin
        discharge();
        start("start before a dip", ok);
        repeat (4) edge_();
        fork
          pgc_dip(N_DROP + 3, 333.0);
          begin
            @(posedge lay);
            repeat (j) edge_();
            was = outs();
            at_phase(617.0);
            if (which != 0) rst_n = 1'b0;
            else en = 1'b0;
            #(SETTLE);
            expect_outs(4'b0000, $sformatf("%s fall on edge %0d of a pgc dip (outputs were %b)", sig, j, was));
          end
        join
        edge_();
        expect_outs(4'b0000, $sformatf("edge after %s fall in a dip", sig));
        rst_n = 1'b1;
      end
    end

    // the clock stopped
    discharge();
    start("start before a clock stop", ok);
    repeat (3) edge_();
    // stopped low with pg high: a dip and its return change nothing
    @(negedge ck);
    #(100.0) clk_stop_lvl = 1'b0;
    clk_run = 1'b0;
    lay = 1'b1;
    for (int k = 0; k < 6; k++) begin
      #(T);
      expect_outs(4'b1111, "clock stopped low, pgc low");
    end
    lay = 1'b0;
    #(2 * T);
    @(negedge ck);
    #(100.0) clk_run = 1'b1;
    repeat (6) edge_();
    expect_outs(4'b1111, "clock restarted after a dip while stopped");
    // stopped high in a start: nothing moves until the clock runs
    discharge();
    at_phase(617.0);
    en = 1'b1;
    repeat (3) edge_();
    @(posedge ck);
    #(100.0) clk_stop_lvl = 1'b1;
    clk_run = 1'b0;
    was = outs();
    for (int k = 0; k < 5; k++) begin
      #(T);
      expect_outs(was, "clock stopped high in a start");
    end
    // en falls and rises with the clock stopped
    #(T / 3) en = 1'b0;
    #(SETTLE);
    expect_outs(4'b0000, "en fall, clock stopped");
    #(T) en = 1'b1;
    for (int k = 0; k < 5; k++) begin
      #(T);
      expect_outs(4'b0000, "en high, clock stopped");
    end
    @(posedge ck);
    #(100.0) clk_run = 1'b1;
    e0 = edges;
    wait_out(3, 1'b1, e0, 20, n);
    if (n != 2) fail($sformatf("clock restarted with en high: bias_en on edge %0d, want 2", n));
    wait_out(2, 1'b1, e0, 20, n);
    if (n != 2 + N_BIAS)
      fail($sformatf("clock restarted with en high: pass_en on edge %0d, want %0d", n, 2 + N_BIAS));
    wait_out(0, 1'b1, e0, 80, n);
    if (n < 0) fail("clock restarted with en high: pg never rose");
    // rst_n low with the clock stopped
    @(negedge ck);
    #(100.0) clk_stop_lvl = 1'b0;
    clk_run = 1'b0;
    #(T / 3) rst_n = 1'b0;
    #(SETTLE);
    expect_outs(4'b0000, "rst_n fall, clock stopped");
    #(2 * T) rst_n = 1'b1;
    @(negedge ck);
    #(100.0) clk_run = 1'b1;

    // second starts after en was high 3 us and 8 us
    for (int h = 0; h < 2; h++) begin
      discharge();
      at_phase(617.0);
      en = 1'b1;
      #(((h != 0) ? 8 : 3) * T);
      at_phase(433.0);
      en = 1'b0;
      #(2 * T);
      start($sformatf("second start after en high %0d us", (h != 0) ? 8 : 3), ok);
    end

    repeat (3) edge_();
    if (trips == 0) fail("no comparator trip with pgc steady through edge 4");
    if (reruns == 0) fail("no drop and re-run through the model");
    if (deeps == 0) fail("no deep dip through the model");
    for (int w = 0; w < 2; w++)
      for (int st = 0; st < 16; st++)
        if ((st == 0 || st == 8 || st == 12 || st == 14 || st == 15) && !seen[w][st])
          fail($sformatf("%s fall never met outputs %b", (w != 0) ? "rst_n" : "en", 4'(st)));
    $display("logic_tb: %0d checks, %0d failures", checks, failures);
    $display("failures = %0d", failures);
    $finish;
  end

  // a start stopped `s` edges after en rose; ok once pg is high
  task automatic start_to(input int s, output bit ok);
    at_phase(617.0);
    en = 1'b1;
    repeat (s) edge_();
    ok = (pg === 1'b1);
  endtask

  // bound the run
  initial begin
    #(20e6);
    fail("time-out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
