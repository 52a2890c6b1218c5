// The mimcol column as a real-number model around the decimator RTL; units V, s, F.
`timescale 1ns / 1ps
module column;
  localparam real TS = 200e-9;          // 5 MHz
  localparam integer TABLE = 64;

  // ---- references and corner ----
  real vrefp = 0.55, vrefn = 0.05, vrst = 1.0, vdd = 1.2;

  // ---- block figures ----
  real a1, a2, kf;                      // Cs1/Ci1, Cs2/Ci2, Cf/Ci2
  real cmp_offset;                      // decides 1 when y > offset (y from VCM)
  // tables, each a first column x and up to two columns y, linear between rows:
  //   OTA1, OTA2: DC gain against output (x1 from VX, y from VCM); INJ: charge error against VIN, b = 0 and 1;
  //   SF: COL against PD; PDC: PD's capacitance and the pixel's current against PD
  localparam integer OTA1 = 0, OTA2 = 1, INJ = 2, SF = 3, PDC = 4;
  integer tn [0:4];
  real tx [0:4][0:TABLE-1];
  real ty [0:4][0:1][0:TABLE-1];
  real pd_cap;                          // PD's whole capacitance at the reset level
  real pd_reset;                        // PD after the reset switch opens
  real idark = 0.1e-15, iph = 0.0;      // the bench photodiode's currents, out of PD
  real pd = 1.0;                        // the PD node
  integer use_pixel = 0;                // 1: conversions read COL from PD, which moves each clock

  // ---- noise (off unless noise.txt is read) ----
  integer noisy = 0;
  real white_sigma;                     // per sample at VIN: buffer thermal, kT/C, ota1 thermal
  // PD's charge noise, at COL, once per row: the reset level's kT/C, then over the delay a node
  // relaxing through G (r = exp(-G t_unsel / C)) with its paths' current noise, and the
  // selected time as a random walk
  real pd_reset_sigma, pd_relax_r, pd_hold_sigma, pd_sel_sigma;
  localparam integer NF = 24;           // first-order processes, 3 a decade, 0.1 Hz to 10 MHz
  real nf_sigma, nf_tau [0:NF-1], nf_state [0:NF-1];

  // ---- loop state: x1 from VX, y from VCM ----
  real x1 = 0.0, y = 0.0;
  integer decisions [1:255];

  // ---- the decimator RTL ----
  logic dclk = 0, rst_n = 0, osr_255 = 0, start = 0, sub = 0, bit_in = 0;
  logic [16:0] preload = '0;
  wire  [16:0] code;
  wire         done, sat;
  decimator dec (.clk(dclk), .rst_n(rst_n), .osr_255(osr_255), .start(start), .sub(sub),
                 .bit_in(bit_in), .preload(preload), .dr_min(17'd0), .code(code), .done(done),
                 .sat(sat));

  // ---- seeded normal numbers: xorshift64*, Box-Muller ----
  logic [63:0] rng = 64'h9E3779B97F4A7C15;
  task automatic seed(input integer s);
    rng = 64'h9E3779B97F4A7C15 ^ {32'd0, s[31:0]} * 64'd2654435761;
    if (rng == 0) rng = 1;
  endtask
  function automatic real uniform();
    rng = rng ^ (rng >> 12); rng = rng ^ (rng << 25); rng = rng ^ (rng >> 27);
    uniform = ((rng * 64'h2545F4914F6CDD1D) >> 11) / 9007199254740992.0 + 1.0e-17;
  endfunction
  function automatic real normal();
    real r, t;
    r = $sqrt(-2.0 * $ln(uniform()));
    t = 6.283185307179586 * uniform();
    normal = r * $cos(t);
  endfunction

  // ---- tables: linear between rows, held flat beyond the ends ----
  function automatic real interp(input integer id, input integer col, input real x);
    integer k;
    interp = ty[id][col][0];
    if (x >= tx[id][tn[id]-1]) interp = ty[id][col][tn[id]-1];
    else for (k = 1; k < tn[id]; k = k + 1)
      if (x >= tx[id][k-1] && x < tx[id][k])
        interp = ty[id][col][k-1] + (ty[id][col][k] - ty[id][col][k-1])
                 * (x - tx[id][k-1]) / (tx[id][k] - tx[id][k-1]);
  endfunction
  function automatic real lookup1(input real x);        // ota1's gain at x1
    lookup1 = interp(OTA1, 0, x);
  endfunction
  function automatic real lookup2(input real x);        // ota2's gain at y
    lookup2 = interp(OTA2, 0, x);
  endfunction
  function automatic real charge_error(input real u, input integer b);
    charge_error = interp(INJ, b, u);
  endfunction
  function automatic real follower(input real v);      // COL with PD at v
    follower = interp(SF, 0, v);
  endfunction
  function automatic real pd_lookup(input real v, input integer which);   // 0: C, 1: current
    pd_lookup = interp(PDC, which, v);
  endfunction

  // ---- the PD node: C(PD) dPD/dt = -(I_pixel(PD) + I_dark + I_ph) ----
  task automatic pd_clock();
    pd = pd - (pd_lookup(pd, 1) + idark + iph) * TS / pd_lookup(pd, 0);
  endtask
  // a charge dq taken from PD, through C(PD) in small parts
  task automatic pd_charge(input real dq);
    integer k;
    for (k = 0; k < 20; k = k + 1) pd = pd - dq / 20.0 / pd_lookup(pd, 0);
  endtask
  task automatic pd_wait(input integer clocks);
    integer k;
    for (k = 0; k < clocks; k = k + 1) pd_clock();
  endtask

  // ---- one clock of the loop ----
  // P1: VIN sampled on Cs1 and Cf, x1 on Cs2; the comparator takes y: b = (y > offset).
  // P2: the shared bottom plate goes to VREF(b); with finite gain A at the output it reaches,
  //   x1' = p1 x1 + (g1 / g1m) a1 (u - VREF + e_b(u))
  //   y'  = p2 y  + g2 (a2 x1 + kf (u - VREF))
  // with p = (1 + 1/A) / (1 + (1 + a)/A) and g = 1 / (1 + (1 + a)/A), a the integrator's input
  // ratios (a1; a2 + kf), and g1m the g1 at x1 = a1 (u - VREF).
  // e_b(u), the first integrator's charge error per cycle referred to VIN, was measured on one step
  // from VCM (x1 from 0 to a1 (u - VREF), with the gain there), so g1 enters only as its move
  // from that level to the one reached here, and the leak p1 as it acts on x1.
  task automatic cycle(input real u, output integer b);
    real vref, q1, aa, p1, g1, g10, x1n, q2, p2, g2, yn;
    b = (y > cmp_offset) ? 1 : 0;
    vref = b ? vrefp : vrefn;
    q1 = a1 * (u - vref + charge_error(u, b));
    g10 = 1.0 / (1.0 + (1.0 + a1) / lookup1(a1 * (u - vref)));
    aa = lookup1(x1 + q1);
    p1 = (1.0 + 1.0 / aa) / (1.0 + (1.0 + a1) / aa);
    g1 = 1.0 / (1.0 + (1.0 + a1) / aa);
    x1n = p1 * x1 + g1 / g10 * q1;
    q2 = a2 * x1 + kf * (u - vref);
    aa = lookup2(y + q2);
    p2 = (1.0 + 1.0 / aa) / (1.0 + (1.0 + a2 + kf) / aa);
    g2 = 1.0 / (1.0 + (1.0 + a2 + kf) / aa);
    yn = p2 * y + g2 * q2;
    x1 = x1n;
    y = yn;
  endtask

  // ---- noise at one sample: white terms and the buffer's 1/f, advanced by dt ----
  // Each first-order process moves exactly over dt: s <- s r + sigma sqrt(1 - r^2) n, r = exp(-dt/tau);
  // r and its partner are kept for dt = TS, the step inside a conversion.
  real nf_r [0:NF-1], nf_q [0:NF-1];
  real spare = 0.0;
  integer have_spare = 0;
  function automatic real normal2();          // Box-Muller, both values used
    real r, t;
    if (have_spare) begin
      have_spare = 0;
      normal2 = spare;
    end else begin
      r = $sqrt(-2.0 * $ln(uniform()));
      t = 6.283185307179586 * uniform();
      spare = r * $sin(t);
      have_spare = 1;
      normal2 = r * $cos(t);
    end
  endfunction
  function automatic real flicker(input real dt);
    integer k;
    real r;
    flicker = 0.0;
    for (k = 0; k < NF; k = k + 1) begin
      if (dt == TS)
        nf_state[k] = nf_state[k] * nf_r[k] + nf_q[k] * normal2();
      else begin
        r = $exp(-dt / nf_tau[k]);
        nf_state[k] = nf_state[k] * r + nf_sigma * $sqrt(1.0 - r * r) * normal2();
      end
      flicker = flicker + nf_state[k];
    end
  endfunction
  real since = 0.0;                      // time since the 1/f processes last moved
  function automatic real sample_noise();
    sample_noise = 0.0;
    if (noisy) begin
      sample_noise = white_sigma * normal2() + flicker(since + TS);
      since = 0.0;
    end
  endfunction

  // ---- one conversion: start (preload, direction), then M clocks on the column level ucol ----
  task automatic convert(input integer m, input integer subtract, input integer pre,
                         input real ucol, output integer result);
    integer n, b;
    real u_now;
    osr_255 = (m == 255); sub = subtract; preload = pre[16:0]; start = 1;
    #50 dclk = 1; #100 dclk = 0; #50;
    start = 0;
    since = since + TS;
    x1 = 0.0; y = 0.0;                  // integrators leave reset inside the first P1
    if (use_pixel) pd_clock();
    for (n = 1; n <= m; n = n + 1) begin
      if (use_pixel) begin
        u_now = follower(pd);
        pd_clock();
      end else
        u_now = ucol;
      cycle(u_now + sample_noise(), b);
      decisions[n] = b;
      bit_in = b;
      #50 dclk = 1; #100 dclk = 0; #50;
    end
    if (!done) $fatal(1, "column: the decimator is not done after %0d clocks", m);
    result = $signed(code);
  endtask

  // the decimator alone, with one decision: b[n] = 1 at capture `one`, else 0
  task automatic decimate_one(input integer m, input integer one, output integer result);
    integer n;
    osr_255 = (m == 255); sub = 0; preload = '0; start = 1;
    #50 dclk = 1; #100 dclk = 0; #50;
    start = 0;
    for (n = 1; n <= m; n = n + 1) begin
      bit_in = (n == one);
      #50 dclk = 1; #100 dclk = 0; #50;
    end
    if (!done) $fatal(1, "column: the decimator is not done after %0d clocks", m);
    result = $signed(code);
  endtask

  // a conversion's time in the noise processes: M clocks plus the start clock
  task automatic wait_noise(input real t);
    since = since + t;
  endtask

  // ---- block figures from blocks.txt: "name value" lines ----
  integer fd, got;
  reg [8*32-1:0] key, extra;
  reg [8*256-1:0] text;
  real value;
  localparam integer KEYS = 512;
  reg [8*32-1:0] keys [0:KEYS-1];
  real values [0:KEYS-1];
  integer nkeys;

  function automatic [7:0] first_char(input reg [8*32-1:0] word);
    integer k;
    first_char = 8'd0;
    for (k = 0; k < 32; k = k + 1)
      if (word[8*k +: 8] != 8'd0) first_char = word[8*k +: 8];
  endfunction

  task automatic read_pairs(input reg [8*256-1:0] path);
    integer line;
    nkeys = 0; line = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "column: can't open %0s", path);
    while ($fgets(text, fd)) begin
      line = line + 1;
      extra = "";
      got = $sscanf(text, "%s %f %s", key, value, extra);
      if (got <= 0 || first_char(key) == "#") continue;      // blank line or comment
      if (got != 2 || extra != "") $fatal(1, "column: %0s line %0d: not a 'name value' pair", path, line);
      if (value != value || value > 1.0e300 || value < -1.0e300)
        $fatal(1, "column: %0s line %0d: %0s is not a finite number", path, line, key);
      if (nkeys == KEYS) $fatal(1, "column: %0s: more than %0d values", path, KEYS);
      keys[nkeys] = key; values[nkeys] = value; nkeys = nkeys + 1;
    end
    $fclose(fd);
  endtask
  function automatic real pick(input reg [8*32-1:0] name, input reg [8*256-1:0] path);
    integer k, found;
    found = 0; pick = 0.0;
    for (k = 0; k < nkeys; k = k + 1)
      if (keys[k] == name) begin pick = values[k]; found = 1; end
    if (!found) $fatal(1, "column: %0s has no %0s", path, name);
  endfunction
  function automatic reg [8*32-1:0] indexed(input reg [8*32-1:0] stem, input integer k);
    reg [8*32-1:0] s;
    $sformat(s, "%0s_%0d", stem, k);
    indexed = s;
  endfunction
  function automatic integer count(input reg [8*32-1:0] name, input reg [8*256-1:0] path);
    real c;
    c = pick(name, path);
    if (c < 2 || c > TABLE || c != $rtoi(c)) $fatal(1, "column: %0s: %0s = %g is not a table length of 2 to %0d", path, name, c, TABLE);
    count = $rtoi(c);
  endfunction

  // one table NAME_n, NAME_X_I, NAME_Y1_I (and NAME_Y2_I), its x rising
  task automatic load_table(input integer id, input reg [8*32-1:0] name, input reg [8*32-1:0] x,
                            input reg [8*32-1:0] y1, input reg [8*32-1:0] y2, input reg [8*256-1:0] path);
    integer k;
    reg [8*32-1:0] stem;
    $sformat(stem, "%0s_n", name);
    tn[id] = count(stem, path);
    for (k = 0; k < tn[id]; k = k + 1) begin
      $sformat(stem, "%0s_%0s", name, x);  tx[id][k] = pick(indexed(stem, k), path);
      $sformat(stem, "%0s_%0s", name, y1); ty[id][0][k] = pick(indexed(stem, k), path);
      if (y2 != "") begin
        $sformat(stem, "%0s_%0s", name, y2); ty[id][1][k] = pick(indexed(stem, k), path);
      end
      if (k > 0 && tx[id][k] <= tx[id][k-1]) $fatal(1, "column: %0s: %0s_%0s not rising", path, name, x);
    end
  endtask

  task automatic load_blocks(input reg [8*256-1:0] path);
    integer k;
    read_pairs(path);
    a1 = pick("a1", path); a2 = pick("a2", path); kf = pick("kf", path);
    cmp_offset = pick("cmp_offset", path);
    pd_cap = pick("pd_cap", path);
    pd_reset = pick("pd_reset", path);
    load_table(OTA1, "ota1", "x", "a", "", path);
    load_table(OTA2, "ota2", "x", "a", "", path);
    load_table(INJ, "inj", "u", "e0", "e1", path);
    load_table(SF, "sf", "pd", "col", "", path);
    load_table(PDC, "pdc", "pd", "c", "i", path);
    for (k = 0; k < tn[PDC]; k = k + 1)
      if (ty[PDC][0][k] <= 0) $fatal(1, "column: %0s: pdc_c_%0d is not a capacitance", path, k);
  endtask

  // ideal blocks: the design's ratios, a gain of 1e12, no charge error, no offset
  task automatic ideal_blocks();
    integer k;
    a1 = 0.25; a2 = 0.15; kf = 0.1125; cmp_offset = 0.0; pd_cap = 10e-15; pd_reset = vrst;
    for (k = 0; k < 5; k = k + 1) begin
      tn[k] = 2; tx[k][0] = -1.0; tx[k][1] = 1.5;
    end
    ty[OTA1][0][0] = 1e12; ty[OTA1][0][1] = 1e12; ty[OTA2][0][0] = 1e12; ty[OTA2][0][1] = 1e12;
    ty[INJ][0][0] = 0.0; ty[INJ][0][1] = 0.0; ty[INJ][1][0] = 0.0; ty[INJ][1][1] = 0.0;
    ty[SF][0][0] = -1.0; ty[SF][0][1] = 1.5;
    ty[PDC][0][0] = 10e-15; ty[PDC][0][1] = 10e-15; ty[PDC][1][0] = 0.0; ty[PDC][1][1] = 0.0;
  endtask

  // noise.txt: white terms as one per-sample deviation, the held charge, and N_f of the buffer
  // and ota1 (input-referred, the same transfer) for the 1/f
  task automatic load_noise(input reg [8*256-1:0] path);
    integer k;
    real fc;
    read_pairs(path);
    white_sigma = $sqrt(pick("white_sample_v2", path));
    load_pd_noise(path);
    // a sum of first-order processes, 3 a decade, has S(f) = sigma^2 (3 / ln 10) / f
    nf_sigma = $sqrt((pick("buf_nf", path) + pick("ota1_nf", path)) * $ln(10.0) / 3.0);
    for (k = 0; k < NF; k = k + 1) begin
      fc = 0.1 * (10.0 ** (k / 3.0));
      nf_tau[k] = 1.0 / (6.283185307179586 * fc);
      nf_r[k] = $exp(-TS / nf_tau[k]);
      nf_q[k] = nf_sigma * $sqrt(1.0 - nf_r[k] * nf_r[k]);
      nf_state[k] = nf_sigma * normal2();
    end
    noisy = 1;
  endtask

  // the PD node's noise over one row, from its capacitance, conductance and currents' noise
  task automatic load_pd_noise(input reg [8*256-1:0] path);
    real c, g, tu, conv, s_u, s_s, kt;
    c = pick("pd_c", path); g = pick("pd_g", path); tu = pick("t_unsel", path);
    conv = pick("conv_v_per_c", path);
    kt = 1.380649e-23 * (pick("temp_c", path) + 273.15);
    s_u = pick("pd_s_unsel", path) + pick("pd_t_unsel", path) + 2.0 * 1.602176634e-19 * pick("i_dark", path);
    s_s = pick("pd_s_sel", path) + pick("pd_t_sel", path) + 2.0 * 1.602176634e-19 * pick("i_dark", path);
    if (c <= 0.0 || g < 0.0) $fatal(1, "column: %0s: pd_c or pd_g out of range", path);
    pd_reset_sigma = conv * $sqrt(kt * c);
    pd_relax_r = $exp(-g * tu / c);
    // stationary variance s C / 4G, of which 1 - r^2 builds up over t_unsel; g = 0 a random walk
    if (g > 0.0) pd_hold_sigma = conv * $sqrt(s_u * c / (4.0 * g) * (1.0 - pd_relax_r * pd_relax_r));
    else pd_hold_sigma = conv * $sqrt(0.5 * s_u * tu);
    pd_sel_sigma = conv * $sqrt(0.5 * s_s * pick("t_sel", path));
  endtask

  // reset the decimator
  task automatic power_up();
    rst_n = 0; #10 rst_n = 1; #10;
  endtask
endmodule
