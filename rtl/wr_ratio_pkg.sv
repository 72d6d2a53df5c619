package wr_ratio_pkg;

  typedef enum logic [1:0] {
    RAIL_VSS = 2'd0,
    RAIL_VDD = 2'd1,
    RAIL_NM  = 2'd2,
    RAIL_NX  = 2'd3
  } rail_t;

  typedef struct packed {
    logic en_s2;
    logic en_s1;
    logic en_nm;
    logic en_sx;
    logic en_nx;
    logic [2:0] x2;     // vdd, vss, nm
    logic [2:0] x1;
    logic [2:0] xl;
    logic [1:0] xm;     // vdd, vss
    logic bypass;
    logic mode;
    logic wneg_nx;
    logic wpos_nx;
    logic [1:0] tg_vout; // n, p
    logic [1:0] tg_out1;
    logic [1:0] tg_nm;
    logic [1:0] tg_x2;
    logic [1:0] tg_x1;
    logic [1:0] tg_xl;
  } config_t;

  function automatic logic code_valid(input logic [2:0] p, input logic [2:0] q);
    return p != 0 && p < q && q >= 2;
  endfunction

  // reduced form of a valid code, zero for an invalid one
  function automatic logic [5:0] normalize(input logic [2:0] p, input logic [2:0] q);
    if (!code_valid(p, q))
      return 6'd0;
    if (p % 3 == 0 && q % 3 == 0)
      return {p / 3'd3, q / 3'd3};
    if (!p[0] && !q[0])
      return {1'b0, p[2:1], 1'b0, q[2:1]};
    return {p, q};
  endfunction

  // rail of digits a and b, NM and NX trade codes in high mode
  function automatic rail_t rail_of(input logic a, input logic b, input logic mode);
    case ({b, a ^ (b && mode)})
      2'b00:   return RAIL_VSS;
      2'b01:   return RAIL_VDD;
      2'b10:   return RAIL_NX;
      default: return RAIL_NM;
    endcase
  endfunction

  // rail voltage in units of VDD/scaled_q
  function automatic int rail_level(input rail_t rail, input int scaled_q, input int a,
                                    input logic mode);
    case (rail)
      RAIL_VDD: return scaled_q;
      RAIL_NM:  return scaled_q - a;
      RAIL_NX:  return mode ? 2 * scaled_q - a : -a;
      default:  return 0;
    endcase
  endfunction

  function automatic int magnitude(input int value);
    return value < 0 ? -value : value;
  endfunction

  // transmission gate halves for a node at level/full of VDD
  function automatic logic [1:0] tg_halves(input int level, input int full);
    return {9 * level < 5 * full, 9 * level > 4 * full};
  endfunction

  function automatic logic [2:0] select_of(input rail_t rail);
    case (rail)
      RAIL_VDD: return 3'b100;
      RAIL_VSS: return 3'b010;
      RAIL_NM:  return 3'b001;
      default:  return 3'b000;
    endcase
  endfunction

  function automatic config_t decode(input logic [2:0] p, input logic [2:0] q);
    config_t cfg;
    int scaled_q, a, b, a_used, best_cost, cost, out1_twice;
    int level_x2, level_x1, level_xl;
    logic mode, nx_used, nm_used;
    rail_t rail_x2, rail_x1, rail_xl, best_x2, best_x1, best_xl;

    cfg = '0;
    if (!code_valid(p, q))
      return cfg;

    // binary-fraction scaling to a denominator of 4 to 7
    scaled_q = q == 2 ? 4 : q == 3 ? 6 : int'(q);
    a = int'(p) * (scaled_q / int'(q));
    b = scaled_q - 4;
    mode = a >= 4;
    a_used = mode ? a - b : a;

    // B keeps its binary digits (X2 the upper, X1 the lower) and the digits
    // of A or A' may spill into XL. Stage 1 must not take NX. Of the rest,
    // the cost prefers no NX, then the smallest weighted bottom-plate swing,
    // then the plain binary split.
    best_cost = 1 << 30;
    best_x2 = RAIL_VSS;
    best_x1 = RAIL_VSS;
    best_xl = RAIL_VSS;
    for (int split = 0; split < 8; split++) begin
      if (2 * split[2] + split[1] + split[0] != a_used)
        continue;
      rail_x2 = rail_of(split[2], b[1], mode);
      rail_x1 = rail_of(split[1], b[0], mode);
      rail_xl = rail_of(split[0], 1'b0, mode);
      if (rail_x1 == RAIL_NX || rail_xl == RAIL_NX)
        continue;

      nx_used = rail_x2 == RAIL_NX;
      nm_used = rail_x2 == RAIL_NM || rail_x1 == RAIL_NM;
      level_x1 = rail_level(rail_x1, scaled_q, a, mode);
      level_xl = rail_level(rail_xl, scaled_q, a, mode);

      // swings in VDD/(2 scaled_q), weights in 60 pF of flying capacitance
      cost = (nx_used ? 1 : 4) * magnitude(2 * a - level_x1 - level_xl)
           + 2 * magnitude(level_x1 - level_xl)
           + (nm_used ? 2 * 2 * (scaled_q - a) : 0)
           + (nx_used ? magnitude(2 * a - (mode ? 2 * scaled_q : 0)) : 0);
      cost = 2 * cost + split[0];
      if (nx_used)
        cost += 1 << 20;

      if (cost < best_cost) begin
        best_cost = cost;
        best_x2 = rail_x2;
        best_x1 = rail_x1;
        best_xl = rail_xl;
      end
    end

    nx_used = best_x2 == RAIL_NX;
    nm_used = best_x2 == RAIL_NM || best_x1 == RAIL_NM || best_xl == RAIL_NM;

    cfg.en_s2 = !nx_used;
    cfg.en_sx = nx_used;
    cfg.en_nx = nx_used;
    cfg.en_nm = nm_used;
    cfg.en_s1 = best_x1 != best_xl;
    cfg.bypass = best_x1 == best_xl;
    cfg.x2 = select_of(best_x2);
    cfg.x1 = select_of(best_x1);
    cfg.xl = select_of(best_xl);
    cfg.mode = mode;
    cfg.xm = nx_used ? {mode, !mode} : 2'b00;
    cfg.wneg_nx = nx_used && !mode;
    cfg.wpos_nx = nx_used && mode;

    level_x2 = rail_level(best_x2, scaled_q, a, mode);
    level_x1 = rail_level(best_x1, scaled_q, a, mode);
    level_xl = rail_level(best_xl, scaled_q, a, mode);
    out1_twice = level_x1 + level_xl;
    cfg.tg_vout = tg_halves(a, scaled_q);
    cfg.tg_out1 = tg_halves(out1_twice, 2 * scaled_q);
    cfg.tg_nm = tg_halves(scaled_q - a, scaled_q);
    cfg.tg_x2 = nx_used ? 2'b00 : tg_halves(level_x2, scaled_q);
    cfg.tg_x1 = tg_halves(level_x1, scaled_q);
    cfg.tg_xl = tg_halves(level_xl, scaled_q);
    return cfg;
  endfunction

endpackage
