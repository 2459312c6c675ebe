// clock gate: the kit's integrated cell in synthesis and the flow, a latch
// and an and in simulation; only make synth and make flow define ARGOT_STDCELL
module argot_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef ARGOT_STDCELL
  sg13g2_lgcp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk && enable_latched;
`endif

endmodule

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
  output logic       pump_full,
  output logic       pump_half,
  output logic       pump_third,
  output logic [9:0] dout,
  output logic       done,
  output logic       raw,
  output logic       raw_valid
);

  localparam int unsigned CYCLES = 12;
  localparam int unsigned REFRESH_PERIOD = 200;

  // frame sequencer
  logic [3:0] count;
  logic [3:0] cycle;
  logic [3:0] cycle_next;
  logic       last;
  logic [7:0] frames_left;
  logic       convert;
  logic       refresh;
  logic       refresh_next;

  function automatic logic [3:0] gray(input logic [3:0] value);
    return value ^ (value >> 1);
  endfunction

  // the count runs through the Gray codes of 2 to 13, so one bit toggles
  // at each edge
  assign cycle        = {count[3], ^count[3:2], ^count[3:1], ^count[3:0]} - 4'd2;
  assign last         = cycle == 4'(CYCLES - 1);
  assign cycle_next   = last ? 4'd0 : cycle + 4'd1;
  assign refresh      = !convert;
  assign refresh_next = last ? frames_left == 8'd0 : refresh;

  // clock gating: each gated clock passes only the rising edges at which
  // its registers may change
  logic reset_n;
  logic frame_clk;
  logic phase_clk;
  logic upper_clk;
  logic middle_clk;
  logic lower_clk;
  logic frame_enable;
  logic phase_enable;
  logic upper_enable;
  logic middle_enable;
  logic lower_enable;

  // The frame and code clocks stop in reset, so their registers reset to 0,
  // where Verilator starts them: a deck that holds rst_n low from time zero
  // gives them no reset edge.
  assign frame_enable  = reset_n && last;
  // phase outputs change into cycles 0, 1 (done), 2, 5 and 11, and in a
  // refresh frame into 8 to 10 (pump steps); the reset synchroniser needs
  // every edge while reset_n is low
  assign phase_enable  = !reset_n || last || cycle == 4'd0 || cycle == 4'd1 || cycle == 4'd4
                         || cycle == 4'd10 || (refresh && cycle >= 4'd7 && cycle <= 4'd9);
  // code bit k is set into cycle 11 - k and decided into cycle 12 - k, and
  // all are cleared into cycle 0; a refresh frame clears them into cycle 1
  assign upper_enable  = reset_n && (refresh ? cycle == 4'd0
                                             : last || (cycle >= 4'd1 && cycle <= 4'd4));
  assign middle_enable = reset_n && (refresh ? cycle == 4'd0
                                             : last || (cycle >= 4'd4 && cycle <= 4'd7));
  assign lower_enable  = reset_n && (refresh ? cycle == 4'd0 : last || cycle >= 4'd7);

  argot_clock_gate frame_gate (.clk(clk), .enable(frame_enable), .gated_clk(frame_clk));
  argot_clock_gate phase_gate (.clk(clk), .enable(phase_enable), .gated_clk(phase_clk));
  argot_clock_gate upper_gate (.clk(clk), .enable(upper_enable), .gated_clk(upper_clk));
  argot_clock_gate middle_gate (.clk(clk), .enable(middle_enable), .gated_clk(middle_clk));
  argot_clock_gate lower_gate (.clk(clk), .enable(lower_enable), .gated_clk(lower_clk));

  // reset release synchroniser: the first frame starts at the third
  // rising edge after rst_n rises
  logic [1:0] reset_release;

  always_ff @(posedge phase_clk or negedge rst_n) begin
    if (!rst_n) reset_release <= 2'b00;
    else        reset_release <= {reset_release[0], 1'b1};
  end

  assign reset_n = reset_release[1];

  // the reset state is the idle last cycle of a refresh frame
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) count <= gray(4'(CYCLES + 1));
    else          count <= gray(cycle_next + 4'd2);
  end

  // code under trial
  logic [9:0] code;
  logic [9:0] code_next;

  always_comb begin
    code_next = code;
    // dec = 1 keeps the bit under trial
    if (!refresh && cycle >= 4'd2) code_next[4'd11 - cycle] = dec;
    if (refresh || cycle_next < 4'd2) code_next = '0;
    else code_next[4'd11 - cycle_next] = 1'b1;
    // held where a conversion ends into a refresh frame, so that the edge
    // changes refresh alone; cleared at the next edge
    if (refresh_next && !refresh) code_next = code;
  end

  // one variable for each clock, as a vector split across clocks would
  // trouble Verilator's scheduling
  logic [9:7] code_upper;
  logic [6:4] code_middle;
  logic [3:0] code_lower;

  always_ff @(posedge upper_clk or negedge reset_n) begin
    if (!reset_n) code_upper <= '0;
    else          code_upper <= code_next[9:7];
  end

  always_ff @(posedge middle_clk or negedge reset_n) begin
    if (!reset_n) code_middle <= '0;
    else          code_middle <= code_next[6:4];
  end

  always_ff @(posedge lower_clk or negedge reset_n) begin
    if (!reset_n) code_lower <= '0;
    else          code_lower <= code_next[3:0];
  end

  assign code = {code_upper, code_middle, code_lower};

  // frames_left counts the conversions left before the next refresh frame
  always_ff @(posedge frame_clk or negedge reset_n) begin
    if (!reset_n) begin
      frames_left <= '0;
      convert     <= 1'b0;
      dout        <= '0;
    end else begin
      frames_left <= frames_left == 8'd0 ? 8'(REFRESH_PERIOD - 1) : frames_left - 8'd1;
      convert     <= !refresh_next;
      if (convert) dout <= {code[9:1], dec};
    end
  end

  // registered outputs
  logic track_rise;
  logic track_fall;

  always_ff @(posedge phase_clk or negedge reset_n) begin
    if (!reset_n) begin
      sample     <= 1'b0;
      track_rise <= 1'b1;
      pre        <= 1'b1;
      cal        <= 1'b0;
      comp_en    <= 1'b0;
      pump_full  <= 1'b1;
      pump_half  <= 1'b1;
      pump_third <= 1'b1;
      done       <= 1'b0;
    end else begin
      sample     <= !refresh_next && cycle_next < 4'd2;
      track_rise <= refresh_next || cycle_next < 4'd2;
      pre        <= refresh_next && cycle_next < 4'd5;
      // cal falls at the rising edge that ends cycle 10, where eval falls
      // with clk: argot's clock gating must beat this register and its buffer
      cal        <= refresh_next && cycle_next >= 4'd5 && cycle_next < 4'd11;
      comp_en    <= refresh_next ? (cycle_next >= 4'd5 && cycle_next < 4'd11)
                                 : cycle_next >= 4'd2;
      // pump steps to 1/2, 1/3 and 1/4 in cancellation cycles 8, 9 and 10
      pump_full  <= !(refresh_next && cycle_next >= 4'd8 && cycle_next < 4'd11);
      pump_half  <= !(refresh_next && cycle_next >= 4'd9 && cycle_next < 4'd11);
      pump_third <= !(refresh_next && cycle_next == 4'd10);
      done       <= last && convert;
    end
  end

  // the top plates open half a cycle before the bottom plates
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) track_fall <= 1'b1;
    else          track_fall <= refresh || cycle != 4'd1;
  end

  // only one input of the and changes at a time, so track is glitch free
  assign track = track_rise && track_fall;

  // Only one input of each and below changes at an edge. convert changes
  // only where a frame ends. Where a refresh frame ends, code is 0. Where a
  // conversion ends into a refresh frame, sample stays low and the
  // reference switches stay closed, so code is held there and cleared
  // inside the refresh frame, and no glitch reaches the bottom plates. A
  // reset may glitch dac_n; the conversion it cuts is lost anyway.
  assign dac_p = code & {10{convert}};
  assign dac_n = ~code & {10{convert}};

  // test-mode outputs, unused now
  assign raw       = 1'b0;
  assign raw_valid = 1'b0;

endmodule
