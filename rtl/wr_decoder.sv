module wr_decoder
  import wr_ratio_pkg::*;
(
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       TEST_EN,
  input  logic [5:0] RATIO,
  output logic       EN_S2,
  output logic       EN_S1,
  output logic       EN_NM,
  output logic       EN_SX,
  output logic       EN_NX,
  output logic       X2_VDD,
  output logic       X2_VSS,
  output logic       X2_NM,
  output logic       X1_VDD,
  output logic       X1_VSS,
  output logic       X1_NM,
  output logic       XL_VDD,
  output logic       XL_VSS,
  output logic       XL_NM,
  output logic       XM_VDD,
  output logic       XM_VSS,
  output logic       BYP,
  output logic       MODE,
  output logic       WNEG_NX,
  output logic       WPOS_NX,
  output logic       HN_VOUT,
  output logic       HP_VOUT,
  output logic       HN_OUT1,
  output logic       HP_OUT1,
  output logic       HN_NM,
  output logic       HP_NM,
  output logic       HN_X2,
  output logic       HP_X2,
  output logic       HN_X1,
  output logic       HP_X1,
  output logic       HN_XL,
  output logic       HP_XL,
  output logic       RATIO_ERR,
  output logic       TAP0,
  output logic       TAP1
);

  localparam int SEQUENCE_DWELL = 512;
  localparam int ROLE_DELAY = 4;

  logic       sweep;
  logic [5:0] sequence_code;
  logic [1:0] tap;

  // sweep only with the pins at zero in test mode, the taps step in either case
  assign sweep = TEST_EN && RATIO == 6'd0;

  wr_sequencer #(.DWELL(SEQUENCE_DWELL)) sequencer (
    .CLK   (CLK),
    .RST_N (RST_N),
    .RUN   (TEST_EN),
    .CODE  (sequence_code),
    .TAP   (tap)
  );

  // the registers below have no reset, so that a converter with idle test
  // pins starts from the VCO clock alone
  logic [5:0] code_sampled;
  logic [5:0] target;
  logic [5:0] applied;
  logic       selects_on;
  logic       roles_on;
  logic [1:0] settle;
  logic       error;

  always_ff @(posedge CLK) begin
    code_sampled <= sweep ? sequence_code : RATIO;
    error <= !code_valid(code_sampled[5:3], code_sampled[2:0]);
  end

  assign target = code_sampled;

  // break before make: roles off, selects off, new code, selects on, then
  // the roles after ROLE_DELAY clocks so that the mode and well ties settle
  // The break is the else branch so that unknown state in simulation falls
  // into it and clears within three clocks, as any state does in silicon.
  always_ff @(posedge CLK) begin
    if (target == applied) begin
      if (!selects_on) begin
        selects_on <= 1'b1;
        roles_on <= 1'b0;
        settle <= '0;
      end else if (!roles_on) begin
        if (settle == ROLE_DELAY - 1)
          roles_on <= 1'b1;
        else
          settle <= settle + 1'b1;
      end
    end else begin
      roles_on <= 1'b0;
      if (!roles_on)
        selects_on <= 1'b0;
      if (!roles_on && !selects_on)
        applied <= target;
    end
  end

  // The decoded word is kept as a net so that every output ends in a single
  // gate against a gating flop. Applied changes only while that flop is low,
  // so the outputs cannot glitch.
  // every code decoded as a constant, then looked up
  config_t table_entries [64];
  for (genvar code = 0; code < 64; code++) begin : rom
    assign table_entries[code] = decode(3'(code >> 3), 3'(code));
  end

  (* keep *) config_t decoded;
  assign decoded = table_entries[applied];

  logic roles_gate;
  assign roles_gate = selects_on && roles_on;

  // roles
  assign EN_S2 = decoded.en_s2 && roles_gate;
  assign EN_S1 = decoded.en_s1 && roles_gate;
  assign EN_NM = decoded.en_nm && roles_gate;
  assign EN_SX = decoded.en_sx && roles_gate;
  assign EN_NX = decoded.en_nx && roles_gate;

  // rail selects
  assign {X2_VDD, X2_VSS, X2_NM} = decoded.x2 & {3{selects_on}};
  assign {X1_VDD, X1_VSS, X1_NM} = decoded.x1 & {3{selects_on}};
  assign {XL_VDD, XL_VSS, XL_NM} = decoded.xl & {3{selects_on}};
  assign {XM_VDD, XM_VSS} = decoded.xm & {2{selects_on}};
  assign BYP = decoded.bypass && selects_on;

  // mode and well ties
  assign MODE = decoded.mode && selects_on;
  assign WNEG_NX = decoded.wneg_nx && selects_on;
  assign WPOS_NX = decoded.wpos_nx && selects_on;

  // transmission gate halves
  assign {HN_VOUT, HP_VOUT} = decoded.tg_vout & {2{selects_on}};
  assign {HN_OUT1, HP_OUT1} = decoded.tg_out1 & {2{selects_on}};
  assign {HN_NM, HP_NM} = decoded.tg_nm & {2{selects_on}};
  assign {HN_X2, HP_X2} = decoded.tg_x2 & {2{selects_on}};
  assign {HN_X1, HP_X1} = decoded.tg_x1 & {2{selects_on}};
  assign {HN_XL, HP_XL} = decoded.tg_xl & {2{selects_on}};

  assign RATIO_ERR = error;
  assign {TAP1, TAP0} = tap;

endmodule
