module nepra_step_tb;
  localparam real DT = 1e-9;
  real t_boost = 20e-6;
  real t_rise  = 30e-6;
  real t_fall  = 40e-6;
  real t_end   = 50e-6;
  real t_write = 25e-6;
  real t_edge  = 200e-9;
  real i_lo    = 0.5e-3;
  real i_hi    = 5e-3;

  logic step = 1'b0;
  real vin = 3.0, iload = 0.0;
  logic bias_en = 1'b0, pass_en = 1'b0, boost_en = 1'b0;
  real vout, vg;
  logic pgc, dip;
  string out;
  int fd;
  real t;

  nepra_model #(.DT(DT)) dut (.*);

  // load: 0.5 -> 5 -> 0.5 mA with linear edges
  function automatic real load(input real t);
    if (t < t_rise) return i_lo;
    if (t < t_rise + t_edge) return i_lo + (i_hi - i_lo) * (t - t_rise) / t_edge;
    if (t < t_fall) return i_hi;
    if (t < t_fall + t_edge) return i_hi - (i_hi - i_lo) * (t - t_fall) / t_edge;
    return i_lo;
  endfunction

  initial begin
    if (!$value$plusargs("vin=%f", vin)) vin = 3.0;
    if (!$value$plusargs("out=%s", out)) out = "model_step.dat";
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "nepra_step_tb: cannot write '%s'", out);
    $fwrite(fd, "time vout iload vg pgc\n");
    t = 0.0;
    iload = i_lo;
    bias_en = 1'b1;
    pass_en = 1'b1;
    while (t < t_end) begin
      boost_en = (t >= t_boost);
      iload = load(t);
      #1 step = 1'b1;
      #1 step = 1'b0;
      t = t + DT;
      if (t >= t_write) $fwrite(fd, "%.9e %.9e %.9e %.9e %0d\n", t, vout, iload, vg, pgc);
    end
    $fclose(fd);
    $display("nepra_step_tb: wrote %s", out);
    $finish;
  end
endmodule
