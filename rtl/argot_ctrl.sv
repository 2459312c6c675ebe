module argot_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  // test modes: sampled at frame boundaries in a later revision, unused now
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic       tm_raw,
  input  logic       tm_short,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic       dec,
  output logic       sample,
  output logic       track,
  output logic [9:0] dac_p,
  output logic [9:0] dac_n,
  output logic       comp_en,
  output logic       cal,
  output logic       pre,
  output logic [9:0] dout,
  output logic       done,
  output logic       raw,
  output logic       raw_valid
);

  localparam int unsigned CYCLES = 12;
  localparam int unsigned REFRESH_PERIOD = 200;

  // reset release synchroniser: the first frame starts at the third
  // rising edge after rst_n rises
  logic [1:0] reset_release;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_release <= 2'b00;
    else        reset_release <= {reset_release[0], 1'b1};
  end

  assign reset_n = reset_release[1];

  // frame sequencer
  logic [3:0] cycle;
  logic [7:0] frame;
  logic       refresh;
  logic       last;
  logic [3:0] cycle_next;
  logic [7:0] frame_next;
  logic       refresh_next;

  assign last         = cycle == 4'(CYCLES - 1);
  assign cycle_next   = last ? 4'd0 : cycle + 4'd1;
  assign frame_next   = !last ? frame : (frame == 8'(REFRESH_PERIOD - 1)) ? 8'd0 : frame + 8'd1;
  assign refresh_next = frame_next == 8'd0;

  // the reset state is the idle last cycle of a refresh frame
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      cycle   <= 4'(CYCLES - 1);
      frame   <= 8'(REFRESH_PERIOD - 1);
      refresh <= 1'b1;
    end else begin
      cycle   <= cycle_next;
      frame   <= frame_next;
      refresh <= refresh_next;
    end
  end

  // code under trial
  logic [9:0] code;
  logic [9:0] code_next;

  always_comb begin
    code_next = code;
    // dec = 1 keeps the bit under trial
    if (!refresh && cycle >= 4'd2) code_next[4'd11 - cycle] = dec;
    if (refresh_next || cycle_next < 4'd2) code_next = '0;
    else code_next[4'd11 - cycle_next] = 1'b1;
  end

  // registered outputs
  logic track_rise;
  logic track_fall;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      code       <= '0;
      dac_n      <= '0;
      sample     <= 1'b0;
      track_rise <= 1'b1;
      pre        <= 1'b1;
      cal        <= 1'b0;
      comp_en    <= 1'b0;
      dout       <= '0;
      done       <= 1'b0;
    end else begin
      code       <= code_next;
      dac_n      <= refresh_next ? '0 : ~code_next;
      sample     <= !refresh_next && cycle_next < 4'd2;
      track_rise <= refresh_next || cycle_next < 4'd2;
      pre        <= refresh_next && cycle_next < 4'd5;
      // cal falls at the rising edge that ends cycle 10, where eval falls
      // with clk: argot's clock gating must beat this register and its buffer
      cal        <= refresh_next && cycle_next >= 4'd5 && cycle_next < 4'd11;
      comp_en    <= refresh_next ? (cycle_next >= 4'd5 && cycle_next < 4'd11)
                                 : cycle_next >= 4'd2;
      done       <= last && !refresh;
      if (last && !refresh) dout <= {code[9:1], dec};
    end
  end

  // the top plates open half a cycle before the bottom plates
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) track_fall <= 1'b1;
    else          track_fall <= refresh || cycle != 4'd1;
  end

  // only one input of the and changes at a time, so track is glitch free
  assign track = track_rise && track_fall;
  assign dac_p = code;

  // test-mode outputs, unused now
  assign raw       = 1'b0;
  assign raw_valid = 1'b0;

endmodule
