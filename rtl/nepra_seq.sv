// Hazard: pg stays high up to ~6 us after vout falls (N_DROP cycles plus the synchroniser).
module nepra_seq #(
    parameter int N_BIAS = 3,  // bias settling, clock cycles from bias_en to pass_en
    parameter int N_DROP = 4   // synchronised low cycles of pgc that drop pg
) (
    input  logic clk,
    input  logic rst_n,    // always-on reset, active low, asynchronous
    input  logic en,       // block enable, asynchronous
    input  logic pgc,      // power-good comparator, 1 = vout above trip, asynchronous
    input  logic dip,      // deep-dip comparator, 1 = vout far below the trip, asynchronous
    output logic bias_en,
    output logic pass_en,
    output logic boost_en,
    output logic pg
);

  localparam int BW = (N_BIAS > 1) ? $clog2(N_BIAS) : 1;
  localparam int DW = (N_DROP > 1) ? $clog2(N_DROP) : 1;

  // Shared asynchronous clear: chip reset or enable low.
  logic arst_n;
  assign arst_n = rst_n & en;

  // en synchroniser; its second flop is bias_en.
  logic en_s1;
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      en_s1   <= 1'b0;
      bias_en <= 1'b0;
    end else begin
      en_s1   <= 1'b1;
      bias_en <= en_s1;
    end

  // Bias settling count, then the pass device.
  logic [BW-1:0] bias_cnt;
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      bias_cnt <= '0;
      pass_en  <= 1'b0;
    end else if (bias_en && !pass_en) begin
      if (bias_cnt == BW'(N_BIAS - 1)) pass_en <= 1'b1;
      else bias_cnt <= bias_cnt + 1'b1;
    end

  // A deep dip clears pg, the boost and the pgc samples at once, unfiltered: a short
  // of any length then leaves no displaced boost and no pg high with vout at 0.
  // Every flop it clears has a low D input while vout is below the pg trip.
  logic dclr_n;
  assign dclr_n = arst_n & ~dip;

  // pgc synchroniser.
  logic pgc_s1, pgc_s2;
  always_ff @(posedge clk or negedge dclr_n)
    if (!dclr_n) begin
      pgc_s1 <= 1'b0;
      pgc_s2 <= 1'b0;
    end else begin
      pgc_s1 <= pgc;
      pgc_s2 <= pgc_s1;
    end

  // Dip filter: counts synchronised low cycles, cleared by any high cycle.
  logic [DW-1:0] low_cnt;
  logic          drop;
  assign drop = !pgc_s2 && (low_cnt == DW'(N_DROP - 1));

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) low_cnt <= '0;
    else if (pgc_s2) low_cnt <= '0;
    else if (!drop) low_cnt <= low_cnt + 1'b1;

  // boost_en the edge after pgc is seen (only with the pass device on),
  // pg one edge after boost_en; both cleared by a long dip.
  always_ff @(posedge clk or negedge dclr_n)
    if (!dclr_n) begin
      boost_en <= 1'b0;
      pg       <= 1'b0;
    end else if (drop) begin
      boost_en <= 1'b0;
      pg       <= 1'b0;
    end else begin
      // two synchronised samples high: a one-sample pgc pulse (the comparator's
      // over-voltage side lags a fast rise) does not release the boost
      if (pgc_s2 && pgc_s1 && pass_en) boost_en <= 1'b1;
      pg <= boost_en;
    end

endmodule
