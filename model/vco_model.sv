// vco_model: real-number model of camber-tune's frequency and amplitude.
//
// The coil (L with its series loss R_s) resonates against the tank's C-V,
// averaged over the swing as (1/pi) int C(A sin th) cos^2 th dth at the
// common mode that the swing leaves, plus the core's and loads' capacitance
// under a full sine. Then f = 1 / (2 pi sqrt(L C)) sqrt(1 - 1/Q^2), with
// Q = sqrt(L/C) / R_s, and the current-limited swing is A = I1 R_p,eff: I1,
// the core's fundamental current ((4/pi) I at full switching), scaled from
// band 0's code 16 by the top source's DC current in the band at the code
// (the band pin scales the DAC), against the coil's, tank's and
// loads' conductance. A is found by bisection, and f with it.
//
// The parameter file is written by the model bench (benches/model.tcl) from
// block runs at one corner. Its lines are "kind a b c d e v1 v2"; lines that
// do not scan as eight fields (comments) are skipped.
//   1 0 0 0 0 0 L R_s             coil
//   2 code band 0 0 0 I 0         top source DC current at a DAC code (A)
//   3 band trim im iv ix C G      tank at common mode im, vtune iv, offset ix
//   4 0 0 0 0 ia C G              core driven at amplitude ia, code 16
//   5 0 0 0 0 ia C G              detector, buffer and wires at amplitude ia
//   6 0 0 0 iv 0 vtune 0          vtune grid (V)
//   7 0 0 0 0 ix x 0              offset grid (V, rising from 0)
//   8 0 0 0 0 ia A vcm            amplitude grid (V peak, rising) and its common mode
//   9 im 0 0 0 0 vcm 0            common-mode grid of the tank runs (V, rising)

module vco_model #(
    parameter string PARAMS = "model/params_tt.txt"
) (
    input  real        vtune,
    input  logic       band,
    input  logic [2:0] trim,
    input  logic [4:0] code,
    input  logic       en,
    output real        f_hz,
    output real        amp_v
);

  localparam int NM = 4;
  localparam int NV = 24;
  localparam int NX = 24;
  localparam int NA = 12;
  localparam int STEPS = 48;  // points over half a cycle in the swing average
  localparam int BISECTIONS = 30;
  localparam real PI = 3.14159265358979;

  real coil_l, coil_rs;
  real i_code[2][32];
  real tank_c[2][8][NM][NV][NX], tank_g[2][8][NM][NV][NX];
  bit  tank_known[2][8];
  real core_c[NA], core_g[NA], load_c[NA], load_g[NA];
  real vt_grid[NV], x_grid[NX], a_grid[NA], a_vcm[NA], cm_grid[NM];
  int  nv, nx, na, nm;
  bit  loaded = 1'b0;

  // parameter file
  initial begin
    int fd, kind, a, b, c, d, e, n;
    real v1, v2;
    string line;
    nv = 0;
    nx = 0;
    na = 0;
    nm = 0;
    coil_l = 0.0;
    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "vco_model: cannot open %s", PARAMS);
    while ($fgets(line, fd) != 0) begin
      n = $sscanf(line, "%d %d %d %d %d %d %g %g", kind, a, b, c, d, e, v1, v2);
      if (n != 8) continue;
      if (a < 0 || b < 0 || c < 0 || d < 0 || e < 0 || a >= 32 || b >= 8 || c >= NM || d >= NV
          || e >= NX || (kind == 3 && a >= 2) || (kind == 2 && b >= 2) || (kind == 9 && a >= NM)
          || ((kind == 4 || kind == 5 || kind == 8) && e >= NA))
        $fatal(1, "vco_model: index out of range in %s: %0s", PARAMS, line);
      case (kind)
        1: begin coil_l = v1; coil_rs = v2; end
        2: i_code[b][a] = v1;
        3: begin
          tank_c[a][b][c][d][e] = v1;
          tank_g[a][b][c][d][e] = v2;
          tank_known[a][b] = 1'b1;
        end
        4: begin core_c[e] = v1; core_g[e] = v2; end
        5: begin load_c[e] = v1; load_g[e] = v2; end
        6: begin vt_grid[d] = v1; if (d + 1 > nv) nv = d + 1; end
        7: begin x_grid[e] = v1; if (e + 1 > nx) nx = e + 1; end
        8: begin a_grid[e] = v1; a_vcm[e] = v2; if (e + 1 > na) na = e + 1; end
        9: begin cm_grid[a] = v1; if (a + 1 > nm) nm = a + 1; end
        default: $fatal(1, "vco_model: unknown line kind %0d in %s", kind, PARAMS);
      endcase
    end
    $fclose(fd);
    if (coil_l <= 0.0 || nv < 2 || nx < 2 || na < 2 || nm < 2 || i_code[0][16] <= 0.0
        || i_code[1][16] <= 0.0)
      $fatal(1, "vco_model: %s lacks the coil, a band's code-16 current or a grid", PARAMS);
    loaded = 1'b1;
  end

  // Linear interpolation: the grid cell below v, and the weight of the one
  // above (held at the ends).
  function automatic int below(input int which, input real v);
    int k, n;
    real next;
    n = which == 0 ? nv : (which == 1 ? nx : (which == 2 ? na : nm));
    k = 0;
    while (k < n - 2) begin
      next = which == 0 ? vt_grid[k + 1] : (which == 1 ? x_grid[k + 1] :
             (which == 2 ? a_grid[k + 1] : cm_grid[k + 1]));
      if (v < next) break;
      k++;
    end
    return k;
  endfunction

  function automatic real weight(input real low, input real high, input real v);
    real w;
    w = (v - low) / (high - low);
    return w < 0.0 ? 0.0 : (w > 1.0 ? 1.0 : w);
  endfunction

  // The tank's small-signal C and G at common mode vcm, vtune vt, offset x.
  task automatic tank_at(input int b, input int t, input real vcm, input real vt, input real x,
                         output real c, output real g);
    int im, iv, ix;
    real wm, wv, wx, wgt;
    im = below(3, vcm);
    wm = weight(cm_grid[im], cm_grid[im + 1], vcm);
    iv = below(0, vt);
    wv = weight(vt_grid[iv], vt_grid[iv + 1], vt);
    ix = below(1, x);
    wx = weight(x_grid[ix], x_grid[ix + 1], x);
    c = 0.0;
    g = 0.0;
    for (int dm = 0; dm < 2; dm++)
      for (int dv = 0; dv < 2; dv++)
        for (int dx = 0; dx < 2; dx++) begin
          wgt = (dm ? wm : 1 - wm) * (dv ? wv : 1 - wv) * (dx ? wx : 1 - wx);
          c += wgt * tank_c[b][t][im + dm][iv + dv][ix + dx];
          g += wgt * tank_g[b][t][im + dm][iv + dv][ix + dx];
        end
  endtask

  // The tank over a swing of peak a: describing-function C and G.
  task automatic tank_over_swing(input int b, input int t, input real vcm, input real vt,
                                 input real a, output real c_eff, output real g_eff);
    real th, w, x, c, g;
    c_eff = 0.0;
    g_eff = 0.0;
    for (int k = 0; k < STEPS; k++) begin
      th = PI * (k + 0.5) / STEPS - PI / 2;
      w = 2.0 / STEPS * $cos(th) ** 2;
      x = a * $sin(th);
      tank_at(b, t, vcm, vt, x < 0.0 ? -x : x, c, g);
      c_eff += w * c;
      g_eff += w * g;
    end
  endtask

  // At a swing of peak a: frequency, and the current left over, I1 - A / R_p,eff.
  task automatic balance(input int b, input int t, input real vt, input int d, input real a,
                         output real f, output real excess);
    int ia;
    real wa, vcm, c_tank, g_tank, c, g_loss, g_core, q, w, g_coil;
    ia = below(2, a);
    wa = weight(a_grid[ia], a_grid[ia + 1], a);
    vcm = (1 - wa) * a_vcm[ia] + wa * a_vcm[ia + 1];
    tank_over_swing(b, t, vcm, vt, a, c_tank, g_tank);
    c = c_tank + (1 - wa) * (core_c[ia] + load_c[ia]) + wa * (core_c[ia + 1] + load_c[ia + 1]);
    q = $sqrt(coil_l / c) / coil_rs;
    f = 1.0 / (2 * PI * $sqrt(coil_l * c)) * $sqrt(1.0 - 1.0 / (q * q));
    w = 2 * PI * f;
    g_coil = coil_rs / (coil_rs ** 2 + (w * coil_l) ** 2);
    g_loss = g_coil + g_tank + (1 - wa) * load_g[ia] + wa * load_g[ia + 1];
    g_core = (1 - wa) * core_g[ia] + wa * core_g[ia + 1];
    excess = -g_core * a * i_code[b][d] / i_code[0][16] - a * g_loss;
  endtask

  // f_hz and amp_v read 0 until the file is read, and for a band and trim
  // that it does not hold
  always @* begin : operating_point
    real low, high, mid, f, excess;
    int b, t, d;
    b = int'(band);
    t = int'(trim);
    d = int'(code);
    f_hz = 0.0;
    amp_v = 0.0;
    if (loaded && tank_known[b][t]) begin
      low = a_grid[0];
      high = a_grid[na - 1];
      mid = low;
      if (en) begin
        for (int k = 0; k < BISECTIONS; k++) begin
          mid = 0.5 * (low + high);
          balance(b, t, vtune, d, mid, f, excess);
          if (excess > 0.0) low = mid;
          else high = mid;
        end
      end
      balance(b, t, vtune, d, mid, f, excess);
      f_hz = f;
      amp_v = en ? mid : 0.0;
    end
  end

endmodule
