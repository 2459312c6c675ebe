// the kit's gating cell under ARGOT_STDCELL, which only make synth and make flow define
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
  // test modes
  input  logic       tm_raw,
  input  logic       tm_short,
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
  logic       short;
  logic       refresh;
  logic       refresh_next;
  logic       convert_next;
  logic       short_next;

  // test mode registers
  logic request_raw;
  logic request_short;
  logic raw_mode;
  logic short_mode;
  logic raw_next;
  logic mode_change;
  logic frame_refresh;
  logic cancel;
  logic cancel_next;

  function automatic logic [3:0] gray(input logic [3:0] value);
    return value ^ (value >> 1);
  endfunction

  // Gray codes of 2 to 13, so one bit toggles at each edge
  assign cycle        = {count[3], ^count[3:2], ^count[3:1], ^count[3:0]} - 4'd2;
  assign last         = cycle == 4'(CYCLES - 1);
  assign cycle_next   = last ? 4'd0 : cycle + 4'd1;
  assign refresh      = !convert && !short;
  assign mode_change  = request_raw != raw_mode || request_short != short_mode;
  // a change of either mode is followed by a refresh frame
  assign frame_refresh = frames_left == 8'd0 || mode_change;
  assign refresh_next = last ? frame_refresh : refresh;
  assign convert_next = last ? !frame_refresh && !request_short : convert;
  assign short_next   = last ? !frame_refresh && request_short : short;
  assign raw_next     = last ? request_raw : raw_mode;
  // precharge-only refresh under TM_RAW
  assign cancel       = refresh && !raw_mode;
  assign cancel_next  = refresh_next && !raw_next;

  // gated clocks
  logic reset_n;
  logic frame_clk;
  logic phase_clk;
  logic upper_clk;
  logic middle_clk;
  logic lower_clk;
  logic raw_clk;
  logic frame_enable;
  logic phase_enable;
  logic upper_enable;
  logic middle_enable;
  logic lower_enable;
  logic raw_enable;

  // frame and code clocks stop in reset, so their registers reset to 0, where Verilator
  // starts them: rst_n held low from time zero gives them no reset edge
  assign frame_enable  = reset_n && last;
  // outputs change into cycles 0, 1 (done), 2, 5 and 11, pump steps into 8 to 10, pin
  // registers into 11; the synchroniser and pin registers need every edge while reset_n is low
  assign phase_enable  = !reset_n || last || cycle == 4'd0 || cycle == 4'd1 || cycle == 4'd4
                         || cycle == 4'd10 || (cancel && cycle >= 4'd7 && cycle <= 4'd9);
  // bit k set into cycle 11 - k, decided into 12 - k, all cleared into 0; a refresh or
  // short frame clears them into cycle 1
  assign upper_enable  = reset_n && (!convert ? cycle == 4'd0
                                              : last || (cycle >= 4'd1 && cycle <= 4'd4));
  assign middle_enable = reset_n && (!convert ? cycle == 4'd0
                                              : last || (cycle >= 4'd4 && cycle <= 4'd7));
  assign lower_enable  = reset_n && (!convert ? cycle == 4'd0 : last || cycle >= 4'd7);
  // raw clock on every edge of a short frame and the one ending it
  assign raw_enable    = reset_n && short;

  argot_clock_gate frame_gate (.clk(clk), .enable(frame_enable), .gated_clk(frame_clk));
  argot_clock_gate phase_gate (.clk(clk), .enable(phase_enable), .gated_clk(phase_clk));
  argot_clock_gate upper_gate (.clk(clk), .enable(upper_enable), .gated_clk(upper_clk));
  argot_clock_gate middle_gate (.clk(clk), .enable(middle_enable), .gated_clk(middle_clk));
  argot_clock_gate lower_gate (.clk(clk), .enable(lower_enable), .gated_clk(lower_clk));
  argot_clock_gate raw_gate (.clk(clk), .enable(raw_enable), .gated_clk(raw_clk));

  // reset synchroniser: the first frame starts at the third rising edge after rst_n rises
  logic [1:0] reset_release;

  always_ff @(posedge phase_clk or negedge rst_n) begin
    if (!rst_n) reset_release <= 2'b00;
    else        reset_release <= {reset_release[0], 1'b1};
  end

  assign reset_n = reset_release[1];

  // asynchronous pins, registered a cycle before the frame boundary to settle before any
  // frame register reads them, and at every edge while reset_n is low for the first frame
  always_ff @(posedge phase_clk or negedge rst_n) begin
    if (!rst_n) begin
      request_raw   <= 1'b0;
      request_short <= 1'b0;
    end else if (!reset_n || cycle == 4'd10) begin
      request_raw   <= tm_raw;
      request_short <= tm_short;
    end
  end

  // reset into last refresh cycle
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) count <= gray(4'(CYCLES + 1));
    else          count <= gray(cycle_next + 4'd2);
  end

  // code under trial
  logic [9:0] code;
  logic [9:0] code_next;

  always_comb begin
    code_next = code;
    // dec high keeps the bit
    if (convert && cycle >= 4'd2) code_next[4'd11 - cycle] = dec;
    if (!convert || cycle_next < 4'd2) code_next = '0;
    else code_next[4'd11 - cycle_next] = 1'b1;
    // held where a conversion ends into another frame, so that edge changes convert
    // alone; cleared at the next edge
    if (!convert_next && convert) code_next = code;
  end

  // one variable per clock: a vector split across clocks troubles Verilator's scheduling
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

  // frame registers
  always_ff @(posedge frame_clk or negedge reset_n) begin
    if (!reset_n) begin
      frames_left <= '0;
      convert     <= 1'b0;
      short       <= 1'b0;
      raw_mode    <= 1'b0;
      short_mode  <= 1'b0;
      dout        <= '0;
    end else begin
      frames_left <= frame_refresh ? 8'(REFRESH_PERIOD - 1) : frames_left - 8'd1;
      convert     <= convert_next;
      short       <= short_next;
      raw_mode    <= request_raw;
      short_mode  <= request_short;
      // not reported into another mode's frame
      if (convert && !mode_change) dout <= {code[9:1], dec};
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
      sample     <= convert_next && cycle_next < 4'd2;
      track_rise <= !convert_next || cycle_next < 4'd2;
      // TM_RAW holds pre on and, with cal low, the pump off
      pre        <= raw_next || (refresh_next && cycle_next < 4'd5);
      // cal falls at the rising edge that ends cycle 10, where eval falls
      // with clk: argot's clock gating must beat this register and its buffer
      cal        <= cancel_next && cycle_next >= 4'd5 && cycle_next < 4'd11;
      // short frame fires every cycle
      comp_en    <= short_next || (cancel_next ? cycle_next >= 4'd5 && cycle_next < 4'd11
                                               : convert_next && cycle_next >= 4'd2);
      // pump at 1/2, 1/3 and 1/4 in cycles 8 to 10
      pump_full  <= !(cancel_next && cycle_next >= 4'd8 && cycle_next < 4'd11);
      pump_half  <= !(cancel_next && cycle_next >= 4'd9 && cycle_next < 4'd11);
      pump_third <= !(cancel_next && cycle_next == 4'd10);
      done       <= last && convert && !mode_change;
    end
  end

  // top plates open half a cycle before the bottom plates
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) track_fall <= 1'b1;
    else          track_fall <= !convert || cycle != 4'd1;
  end

  // glitch free: one input changes at a time
  assign track = track_rise && track_fall;

  // One input of each and changes at an edge: convert changes only where a frame ends,
  // after a refresh frame with code 0, after a conversion with code held, sample low and
  // the reference switches closed, until cleared inside the refresh frame. A reset may
  // glitch dac_n, in a conversion that is lost anyway.
  assign dac_p = code & {10{convert}};
  assign dac_n = ~code & {10{convert}};

  // each decision registered at the edge ending its cycle; the last before a refresh frame
  // is dropped, so raw_valid is low through refresh frames, and raw is low wherever raw_valid is
  always_ff @(posedge raw_clk or negedge reset_n) begin
    if (!reset_n) begin
      raw       <= 1'b0;
      raw_valid <= 1'b0;
    end else begin
      raw       <= short && short_next && dec;
      raw_valid <= short && short_next;
    end
  end

endmodule
