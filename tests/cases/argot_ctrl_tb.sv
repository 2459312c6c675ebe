`timescale 1ps/1ps

module argot_ctrl_tb;

  localparam int PERIOD = 83334;
  localparam int HALF = PERIOD / 2;
  // outputs are read this long after a clock edge
  localparam int SETTLE = 2000;
  localparam int REFRESH_PERIOD = 200;
  // the reset release synchroniser starts the first frame at the third edge
  localparam int START_EDGES = 3;
  localparam int RESET_WIDTH = 3 * PERIOD;

  logic clk = 1'b0;
  // unknown until driven low, so the reset sees an edge at time zero
  logic rst_n;
  logic tm_raw = 1'b0;
  logic tm_short = 1'b0;
  logic dec = 1'b0;
  wire sample, track, comp_en, cal, pre, pump_full, pump_half, pump_third, done, raw, raw_valid;
  wire [9:0] dac_p, dac_n, dout;

  argot_ctrl dut (
    .clk(clk), .rst_n(rst_n), .tm_raw(tm_raw), .tm_short(tm_short), .dec(dec),
    .sample(sample), .track(track), .dac_p(dac_p), .dac_n(dac_n),
    .comp_en(comp_en), .cal(cal), .pre(pre), .pump_full(pump_full),
    .pump_half(pump_half), .pump_third(pump_third), .dout(dout), .done(done),
    .raw(raw), .raw_valid(raw_valid)
  );

  integer seed = 20261224;
  integer failures = 0;
  integer reset_unknown = 0;
  integer conversions = 0;
  integer refresh_frames = 0;
  integer checks = 0;

  // reference model
  logic       in_reset = 1'b1;
  integer     start_edges = 0;
  integer     frame = 0;
  integer     cycle = 0;
  logic [9:0] register = '0;
  logic [9:0] result = '0;
  logic       result_new = 1'b0;

  function automatic logic refresh_frame(input integer index);
    return index % REFRESH_PERIOD == 0;
  endfunction

  // {sample, track, dac_p, dac_n, comp_en, cal, pre, pump_full, pump_half, pump_third, dout,
  // done, raw, raw_valid}
  function automatic logic [40:0] reset_outputs();
    return {1'b0, 1'b1, 10'd0, 10'd0, 1'b0, 1'b0, 1'b1, 3'b111, 10'd0, 1'b0, 1'b0, 1'b0};
  endfunction

  function automatic logic [40:0] expected(input logic after_fall);
    logic refresh;
    logic track_high;
    if (in_reset || start_edges < START_EDGES) return reset_outputs();
    refresh = refresh_frame(frame);
    if (refresh) begin
      // the pump steps to 1/2, 1/3 and 1/4 in cycles 8, 9 and 10
      return {1'b0, 1'b1, 10'd0, 10'd0, cycle >= 5 && cycle <= 10,
              cycle >= 5 && cycle <= 10, cycle <= 4, cycle < 8 || cycle > 10,
              cycle < 9 || cycle > 10, cycle != 10, result, result_new, 2'b00};
    end
    // the top plates open at the falling edge in cycle 1
    track_high = cycle == 0 || (cycle == 1 && !after_fall);
    return {cycle <= 1, track_high, register, ~register, cycle >= 2, 1'b0, 1'b0, 3'b111,
            result, result_new, 2'b00};
  endfunction

  task automatic check(input string moment, input logic after_fall);
    logic [40:0] actual;
    logic [40:0] want;
    actual = {sample, track, dac_p, dac_n, comp_en, cal, pre, pump_full, pump_half, pump_third,
              dout, done, raw, raw_valid};
    want = expected(after_fall);
    checks = checks + 1;
    if (in_reset && ^actual === 1'bx) reset_unknown = reset_unknown + 1;
    if (actual !== want) begin
      failures = failures + 1;
      if (failures <= 10)
        $display("mismatch %s at %0t ps, frame %0d cycle %0d: got %b want %b",
                 moment, $time, frame, cycle, actual, want);
    end
  endtask

  always #(HALF) clk = ~clk;

  // the run takes about 2500 cycles
  initial begin
    #(6000 * PERIOD);
    $fatal(1, "watchdog: the run did not finish in 6000 cycles");
  end

  // dec changes a quarter period before each rising edge
  always @(negedge clk) begin
    #(HALF / 2);
    dec = $random(seed);
  end

  always @(posedge clk) begin
    if (!in_reset) begin
      if (start_edges < START_EDGES) begin
        start_edges = start_edges + 1;
        if (start_edges == START_EDGES) begin
          frame = 0;
          cycle = 0;
          refresh_frames = refresh_frames + 1;
        end
      end else begin
        result_new = 1'b0;
        if (!refresh_frame(frame) && cycle >= 2) register[11 - cycle] = dec;
        if (cycle == 11) begin
          if (!refresh_frame(frame)) begin
            result = register;
            result_new = 1'b1;
            conversions = conversions + 1;
          end
          frame = frame + 1;
          cycle = 0;
          if (refresh_frame(frame)) refresh_frames = refresh_frames + 1;
        end else begin
          cycle = cycle + 1;
        end
        if (refresh_frame(frame) || cycle < 2) register = '0;
        else register[11 - cycle] = 1'b1;
      end
    end
    #(SETTLE) check("after rise", 1'b0);
  end

  always @(negedge clk) begin
    #(SETTLE) check("after fall", 1'b1);
  end

  task automatic assert_reset(input integer width);
    rst_n = 1'b0;
    in_reset = 1'b1;
    start_edges = 0;
    register = '0;
    result = '0;
    result_new = 1'b0;
    // the reset acts without a clock edge
    #1000 check("in reset", 1'b0);
    #(width - 1000);
    rst_n = 1'b1;
    in_reset = 1'b0;
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #999 check("at start", 1'b0);
    #(RESET_WIDTH + 10000);
    rst_n = 1'b1;
    in_reset = 1'b0;
    // past the second refresh frame, then a reset in the middle of a frame
    wait (frame == REFRESH_PERIOD + 3 && cycle == 6);
    #(HALF / 3);
    assert_reset(RESET_WIDTH);
    wait (frame == 4 && cycle == 0);
    #(HALF);
    $display("checks = %0d", checks);
    $display("conversions = %0d", conversions);
    $display("refresh_frames = %0d", refresh_frames);
    $display("reset_unknown = %0d", reset_unknown);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
