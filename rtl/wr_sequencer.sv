module wr_sequencer #(
  parameter int DWELL = 512
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       RUN,
  output logic [5:0] CODE,
  output logic [1:0] TAP
);

  localparam int RATIO_COUNT = 17;

  // ratios in ascending order, {p, q}
  function automatic logic [5:0] ratio_at(input logic [4:0] position);
    case (position)
      5'd0:    return {3'd1, 3'd7};
      5'd1:    return {3'd1, 3'd6};
      5'd2:    return {3'd1, 3'd5};
      5'd3:    return {3'd1, 3'd4};
      5'd4:    return {3'd2, 3'd7};
      5'd5:    return {3'd1, 3'd3};
      5'd6:    return {3'd2, 3'd5};
      5'd7:    return {3'd3, 3'd7};
      5'd8:    return {3'd1, 3'd2};
      5'd9:    return {3'd4, 3'd7};
      5'd10:   return {3'd3, 3'd5};
      5'd11:   return {3'd2, 3'd3};
      5'd12:   return {3'd5, 3'd7};
      5'd13:   return {3'd3, 3'd4};
      5'd14:   return {3'd4, 3'd5};
      5'd15:   return {3'd5, 3'd6};
      default: return {3'd6, 3'd7};
    endcase
  endfunction

  // Every tap is held for DWELL clocks (51.2 us at 10 MHz) and the taps run
  // VOUT, OUT1, NM, VCTRL before the next ratio. TEST_OUT is sampled in the
  // last 32 clocks of each dwell, after the break-before-make sequence and
  // the test path have settled.
  logic [$clog2(DWELL)-1:0] dwell;
  logic [4:0] index;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      dwell <= '0;
      TAP <= '0;
      index <= '0;
    end else if (RUN) begin
      dwell <= dwell + 1'b1;
      if (dwell == DWELL - 1) begin
        TAP <= TAP + 1'b1;
        if (TAP == 2'd3)
          index <= index == RATIO_COUNT - 1 ? '0 : index + 1'b1;
      end
    end
  end

  assign CODE = ratio_at(index);

endmodule
