module nepra_model #(parameter real DT = 1e-9) (
  input  logic step,                  // one model step of DT on each rising edge
  input  real  vin, iload,            // V, A
  input  logic bias_en, pass_en, boost_en,
  output real  vout, vg,
  output logic pgc, dip);

  localparam int NB = 256;            // boost curve points
  localparam int NSG = 192;           // pass table, vsg points
  localparam int NSD = 80;            // pass table, vsd points
  localparam int NE = 256;            // EA curve points

  // output node
  real cout    = 120e-12;             // 100 pF cap_mim_m3_1 and the chip's 20 pF
  real rdiv    = 40e3;                // divider and ~40 uA bleeder
  real kfb     = 38.0 / 57.0;         // fb tap

  // pass: 960 um / 0.5 um 5 V PMOS, square law at design
  real kp_pass = 0.075;               // A/V2, 40 uA/V2 x 1920
  real vt_pass = 0.95;
  real lam     = 0.05;
  int  pass_nsg = 0, pass_nsd = 0;
  real pass_vsg[NSG];
  real pass_vsd[NSD];
  real pass_i[NSG][NSD];

  // current limit: clamp current into vg against vsg (on the pass's vsg points)
  real vsg_lim = 1.9;                 // about two PMOS thresholds
  real g_lim   = 2e-3;
  real lim_i[NSG];

  // vg node and compensation
  real cvg  = 2.0e-12;                // pass gates, clamp and sense units, strap
  real rz   = 3.3e3;
  real cz   = 40e-12;
  real cgd  = 0.3e-12;                // pass overlap, vout to vg

  // EA: transconductor into vg, design curve itail tanh(gm dv / itail)
  real gm     = 100e-6;               // native pair, 4 uA a side
  real itail  = 8e-6;                 // output current bound
  real ro     = 20e6;
  real vg_ea0 = 2.0;                  // vg where ro's current is zero
  int  ea_n = 0;
  real ea_dv[NE];                     // fb - vref
  real ea_i[NE];                      // current into vg
  real vref   = 1.2;
  real ss_rate = 0.2e6;               // 0.5 uA into 2.4 pF

  // boost: gate swing from vout through Cc, class-AB current into vg
  real alpha  = 0.8;                  // Ccp / (Ccp + gate)
  real tau_pr = 10e-3;                // pseudo-resistor decay
  real ib0    = 8e-6;                 // quiescent a side
  real nut    = 0.036;                // n UT, weak inversion
  real ib_max = 600e-6;
  int  boost_n = 0;
  real boost_dv[NB];                  // gate swing
  real boost_i[NB];                   // current into vg

  // pass off and preset
  real g_pu     = 1e-6;               // weak pull-up, pass_en low
  real i_pre    = 12e-6;              // vg preset sink
  real vsg_pre  = 0.8;                // preset stops vg near the pass threshold

  // power-good window
  real pg_rise  = 1.710;
  real pg_hyst  = 0.020;
  real ov_trip  = 1.849;
  real ov_rel   = 1.833;
  real dip_trip = 1.341;              // deep dip, 1.2 V x 57/51

  // state
  real vo, vgn, vz, dvg_b, ss;
  logic pg_lo, ov_hi, first;

  // tables

  function automatic real interp1(input real x, input int n,
                                  input real xs[], input real ys[]);
    int k;
    if (n < 2) return 0.0;
    if (x <= xs[0]) return ys[0] + (x - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0]);
    if (x >= xs[n-1])
      return ys[n-1] + (x - xs[n-1]) * (ys[n-1] - ys[n-2]) / (xs[n-1] - xs[n-2]);
    k = 0;
    while (k < n - 2 && x > xs[k+1]) k++;
    return ys[k] + (x - xs[k]) * (ys[k+1] - ys[k]) / (xs[k+1] - xs[k]);
  endfunction

  function automatic int bracket(input real x, input int n, input real xs[]);
    int k;
    k = 0;
    while (k < n - 2 && x > xs[k+1]) k++;
    return k;
  endfunction

  // pass current, source vin: bilinear in (vsg, vsd), zero at vsd <= 0
  function automatic real i_pass(input real vsg, input real vsd);
    int a, b;
    real fa, fb, lo, hi;
    if (vsd <= 0.0) return 0.0;
    if (vsg < pass_vsg[0]) vsg = pass_vsg[0];
    if (vsg > pass_vsg[pass_nsg-1]) vsg = pass_vsg[pass_nsg-1];
    if (vsd > pass_vsd[pass_nsd-1]) vsd = pass_vsd[pass_nsd-1];
    a = bracket(vsg, pass_nsg, pass_vsg);
    b = bracket(vsd, pass_nsd, pass_vsd);
    fa = (vsg - pass_vsg[a]) / (pass_vsg[a+1] - pass_vsg[a]);
    fb = (vsd - pass_vsd[b]) / (pass_vsd[b+1] - pass_vsd[b]);
    if (fb < 0.0) fb = 0.0;
    lo = pass_i[a][b]   + fa * (pass_i[a+1][b]   - pass_i[a][b]);
    hi = pass_i[a][b+1] + fa * (pass_i[a+1][b+1] - pass_i[a][b+1]);
    return lo + fb * (hi - lo);
  endfunction

  // square-law PMOS with triode, design values
  function automatic real i_square(input real vsg, input real vsd);
    real vov;
    vov = vsg - vt_pass;
    if (vov <= 0.0 || vsd <= 0.0) return 0.0;
    if (vsd < vov) return kp_pass * (vov - vsd / 2.0) * vsd * (1.0 + lam * vsd);
    return kp_pass / 2.0 * vov * vov * (1.0 + lam * vsd);
  endfunction

  // class-AB pair in weak inversion, up to the burst bound
  function automatic real i_classab(input real dv);
    real i;
    i = ib0 * ($exp(dv / nut) - $exp(-dv / nut));
    if (i > ib_max) i = ib_max;
    if (i < -ib_max) i = -ib_max;
    return i;
  endfunction

  function automatic real tanh_(input real x);
    return ($exp(x) - $exp(-x)) / ($exp(x) + $exp(-x));
  endfunction

  // parameters

  task automatic design_tables();
    pass_nsg = NSG;
    pass_nsd = NSD;
    for (int a = 0; a < NSG; a++) pass_vsg[a] = 3.6 * a / (NSG - 1);
    for (int b = 0; b < NSD; b++) pass_vsd[b] = 3.0 * b / (NSD - 1);
    for (int a = 0; a < NSG; a++)
      for (int b = 0; b < NSD; b++) pass_i[a][b] = i_square(pass_vsg[a], pass_vsd[b]);
    for (int a = 0; a < NSG; a++)
      lim_i[a] = (pass_vsg[a] > vsg_lim) ? g_lim * (pass_vsg[a] - vsg_lim) : 0.0;
    boost_n = 41;
    for (int k = 0; k < boost_n; k++) begin
      boost_dv[k] = -0.4 + 0.02 * k;
      boost_i[k] = i_classab(boost_dv[k]);
    end
    ea_n = 41;
    for (int k = 0; k < ea_n; k++) begin
      ea_dv[k] = -0.2 + 0.01 * k;
      ea_i[k] = itail * tanh_(gm * ea_dv[k] / itail);
    end
  endtask

  function automatic bit digits(input string s);
    if (s.len() == 0) return 0;
    for (int k = 0; k < s.len(); k++)
      if (s[k] < "0" || s[k] > "9") return 0;
    return 1;
  endfunction

  // name_K: returns K, or -1
  function automatic int index1(input string name, input string stem);
    string rest;
    if (name.len() <= stem.len() || name.substr(0, stem.len() - 1) != stem) return -1;
    rest = name.substr(stem.len(), name.len() - 1);
    if (!digits(rest)) return -1;
    return rest.atoi();
  endfunction

  task automatic out_of_range(input int k, input int nmax, input string name, input int line);
    if (k >= nmax)
      $fatal(1, "nepra_model: parameter file line %0d: index out of range in '%s'", line, name);
  endtask

  task automatic set_param(input string name, input real v, input int line);
    int j, k, u;
    string rest;
    case (name)
      "cout":     cout = v;
      "rdiv":     rdiv = v;
      "kfb":      kfb = v;
      "cvg":      cvg = v;
      "rz":       rz = v;
      "cz":       cz = v;
      "cgd":      cgd = v;
      "ro":       ro = v;
      "vg_ea0":   vg_ea0 = v;
      "vref":     vref = v;
      "ss_rate":  ss_rate = v;
      "alpha":    alpha = v;
      "tau_pr":   tau_pr = v;
      "g_pu":     g_pu = v;
      "i_pre":    i_pre = v;
      "vsg_pre":  vsg_pre = v;
      "pg_rise":  pg_rise = v;
      "pg_hyst":  pg_hyst = v;
      "ov_trip":  ov_trip = v;
      "ov_rel":   ov_rel = v;
      "dip_trip": dip_trip = v;
      "boost_n":  boost_n = int'(v);
      "ea_n":     ea_n = int'(v);
      "pass_nsg": pass_nsg = int'(v);
      "pass_nsd": pass_nsd = int'(v);
      default: begin
        if ((k = index1(name, "boost_dv_")) >= 0) begin out_of_range(k, NB, name, line); boost_dv[k] = v; end
        else if ((k = index1(name, "boost_i_")) >= 0) begin out_of_range(k, NB, name, line); boost_i[k] = v; end
        else if ((k = index1(name, "ea_dv_")) >= 0) begin out_of_range(k, NE, name, line); ea_dv[k] = v; end
        else if ((k = index1(name, "ea_i_")) >= 0) begin out_of_range(k, NE, name, line); ea_i[k] = v; end
        else if ((k = index1(name, "pass_vsg_")) >= 0) begin out_of_range(k, NSG, name, line); pass_vsg[k] = v; end
        else if ((k = index1(name, "lim_i_")) >= 0) begin out_of_range(k, NSG, name, line); lim_i[k] = v; end
        else if ((k = index1(name, "pass_vsd_")) >= 0) begin out_of_range(k, NSD, name, line); pass_vsd[k] = v; end
        else if (name.len() > 7 && name.substr(0, 6) == "pass_i_") begin
          rest = name.substr(7, name.len() - 1);
          u = -1;
          for (int c = 0; c < rest.len(); c++) if (rest[c] == "_") u = c;
          if (u < 1 || !digits(rest.substr(0, u - 1)) || !digits(rest.substr(u + 1, rest.len() - 1)))
            $fatal(1, "nepra_model: parameter file line %0d: unknown name '%s'", line, name);
          j = rest.substr(0, u - 1).atoi();
          k = rest.substr(u + 1, rest.len() - 1).atoi();
          if (j >= NSG || k >= NSD)
            $fatal(1, "nepra_model: parameter file line %0d: index out of range in '%s'", line, name);
          pass_i[j][k] = v;
        end
        else $fatal(1, "nepra_model: parameter file line %0d: unknown name '%s'", line, name);
      end
    endcase
  endtask

  task automatic check_table(input string what, input int n, input int nmax, input real xs[]);
    if (n < 2 || n > nmax)
      $fatal(1, "nepra_model: %s has %0d points (2 to %0d)", what, n, nmax);
    for (int k = 1; k < n; k++)
      if (!(xs[k] > xs[k-1]))
        $fatal(1, "nepra_model: %s is not rising at point %0d", what, k);
  endtask

  // a plain decimal or exponent number, nothing else
  function automatic bit is_number(input string s);
    int k, nd;
    k = 0;
    nd = 0;
    if (k < s.len() && (s[k] == "+" || s[k] == "-")) k++;
    while (k < s.len() && s[k] >= "0" && s[k] <= "9") begin k++; nd++; end
    if (k < s.len() && s[k] == ".") begin
      k++;
      while (k < s.len() && s[k] >= "0" && s[k] <= "9") begin k++; nd++; end
    end
    if (nd == 0) return 0;
    if (k < s.len() && (s[k] == "e" || s[k] == "E")) begin
      k++;
      if (k < s.len() && (s[k] == "+" || s[k] == "-")) k++;
      nd = 0;
      while (k < s.len() && s[k] >= "0" && s[k] <= "9") begin k++; nd++; end
      if (nd == 0) return 0;
    end
    return k == s.len();
  endfunction

  function automatic bit blank(input byte c);
    return c == " " || c == "\t" || c == "\n" || c == "\r";
  endfunction

  task automatic read_params();
    string path, line, tok[$];
    int fd, count, k, j;
    real v;
    if (!$value$plusargs("nepra_params=%s", path)) return;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "nepra_model: cannot open parameter file '%s'", path);
    count = 0;
    while ($fgets(line, fd) > 0) begin
      count++;
      tok.delete();
      k = 0;
      while (k < line.len()) begin
        while (k < line.len() && blank(line[k])) k++;
        j = k;
        while (k < line.len() && !blank(line[k])) k++;
        if (k > j) tok.push_back(line.substr(j, k - 1));
      end
      if (tok.size() == 0 || tok[0][0] == "#") continue;
      if (tok.size() != 2 || !is_number(tok[1]) || $sscanf(tok[1], "%f", v) != 1)
        $fatal(1, "nepra_model: parameter file line %0d not parsed: %s", count, line);
      set_param(tok[0], v, count);
    end
    $fclose(fd);
    check_table("boost curve", boost_n, NB, boost_dv);
    check_table("EA curve", ea_n, NE, ea_dv);
    check_table("pass vsg", pass_nsg, NSG, pass_vsg);
    check_table("pass vsd", pass_nsd, NSD, pass_vsd);
    if (cout <= 0.0 || cvg <= 0.0 || cz <= 0.0 || rz <= 0.0 || ro <= 0.0 || rdiv <= 0.0 || tau_pr <= 0.0)
      $fatal(1, "nepra_model: a capacitance or resistance in the parameter file is not positive");
  endtask

  initial begin
    design_tables();
    read_params();
    vo = 0.0;
    vgn = 0.0;
    vout = 0.0;
    vg = 0.0;
    vz = 0.0;
    dvg_b = 0.0;
    ss = 0.0;
    pg_lo = 1'b1;
    ov_hi = 1'b0;
    pgc = 1'b0;
    dip = 1'b0;
    first = 1'b1;
  end

  // equations

  real fb, vref_eff, i_ea, i_b, i_out, i_z, i_lim, i_off, x_pre, dvo;

  always @(posedge step) begin
    // gate and Cz start at vin, the pass off
    if (first) begin
      vgn = vin;
      vz = vin;
      first = 1'b0;
    end
    fb = kfb * vo;

    // soft start: the reference ramps after pass_en (min select)
    if (bias_en && pass_en) ss = ss + ss_rate * DT;
    else ss = 0.0;
    vref_eff = (ss < vref) ? ss : vref;

    // EA into vg, gm (fb - vref) and ro
    if (bias_en) i_ea = interp1(fb - vref_eff, ea_n, ea_dv, ea_i) + (vg_ea0 - vgn) / ro;
    else i_ea = 0.0;

    // boost: held at the replica while boost_en is low
    if (bias_en && boost_en) i_b = interp1(dvg_b, boost_n, boost_dv, boost_i);
    else i_b = 0.0;

    // pass off: weak pull-up; with the bias on, the preset sinks vg down to vsg_pre
    // (over a 50 mV band, so that the 1 ns step does not chatter on it)
    i_off = 0.0;
    if (!pass_en) begin
      i_off = g_pu * (vin - vgn);
      if (bias_en) begin
        x_pre = (vsg_pre - (vin - vgn)) / 0.05;
        i_off = i_off - i_pre * ((x_pre > 1.0) ? 1.0 : (x_pre < 0.0) ? 0.0 : x_pre);
      end
    end

    // current limit clamp onto vg
    i_lim = interp1(vin - vgn, pass_nsg, pass_vsg, lim_i);

    // Rz-Cz from vg to vin
    i_z = (vgn - vz) / rz;

    // output node: Cout dvout/dt = i_pass - iload - i_divider
    i_out = i_pass(vin - vgn, vin - vo);
    dvo = (i_out - iload - vo / rdiv) / cout * DT;
    vo = vo + dvo;
    if (vo < 0.0) vo = 0.0;

    // gate swing follows vout through Cc and decays through the pseudo-resistors
    if (bias_en && boost_en) dvg_b = dvg_b + alpha * dvo - dvg_b / tau_pr * DT;
    else dvg_b = 0.0;

    // vg node: Cvg dvg/dt = i_ea + i_boost + i_off + i_lim - i_z, and Cgd from vout
    vgn = vgn + (i_ea + i_b + i_off + i_lim - i_z) / cvg * DT + cgd / cvg * dvo;
    if (vgn > vin) vgn = vin;
    if (vgn < 0.0) vgn = 0.0;
    vz = vz + i_z / cz * DT;

    // power-good window with hysteresis, over-voltage release
    if (vo > pg_rise) pg_lo = 1'b0;
    else if (vo < pg_rise - pg_hyst) pg_lo = 1'b1;
    if (vo > ov_trip) ov_hi = 1'b1;
    else if (vo < ov_rel) ov_hi = 1'b0;
    vout <= vo;
    vg <= vgn;
    pgc <= bias_en && !pg_lo && !ov_hi;
    dip <= bias_en && (vo < dip_trip);
  end

endmodule
