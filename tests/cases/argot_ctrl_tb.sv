`timescale 1ps/1ps

module argot_ctrl_tb;

  localparam int PERIOD = 83334;
  localparam int HALF = PERIOD / 2;
  // read delay after an edge
  localparam int SETTLE = 2000;
  localparam int REFRESH_PERIOD = 200;
  // first frame at third edge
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
  integer mode_changes = 0;
  integer short_frames = 0;
  integer precharge_frames = 0;
  integer valid_decisions = 0;
  integer reported = 0;

  // reference model
  localparam int REFRESH = 0;
  localparam int CONVERSION = 1;
  localparam int SHORT = 2;
  logic       in_reset = 1'b1;
  integer     start_edges = 0;
  integer     frame = 0;
  integer     cycle = 0;
  integer     kind = REFRESH;
  integer     next_kind = REFRESH;
  integer     since_refresh = 0;
  logic [9:0] register = '0;
  logic [9:0] result = '0;
  logic       result_new = 1'b0;
  // registered pins and frame modes
  logic       request_raw = 1'b0;
  logic       request_short = 1'b0;
  logic       raw_mode = 1'b0;
  logic       short_mode = 1'b0;
  logic       change = 1'b0;
  logic       raw_bit = 1'b0;
  logic       raw_strobe = 1'b0;

  // {sample, track, dac_p, dac_n, comp_en, cal, pre, pump_full, pump_half, pump_third, dout,
  // done, raw, raw_valid}
  function automatic logic [40:0] reset_outputs();
    return {1'b0, 1'b1, 10'd0, 10'd0, 1'b0, 1'b0, 1'b1, 3'b111, 10'd0, 1'b0, 1'b0, 1'b0};
  endfunction

  function automatic logic [40:0] expected(input logic after_fall);
    logic refresh;
    logic track_high;
    if (in_reset || start_edges < START_EDGES) return reset_outputs();
    refresh = kind == REFRESH;
    // precharge-only refresh under TM_RAW
    if (refresh && raw_mode)
      return {1'b0, 1'b1, 10'd0, 10'd0, 1'b0, 1'b0, 1'b1, 3'b111, result, result_new, 2'b00};
    if (refresh) begin
      // pump at 1/2, 1/3 and 1/4 in cycles 8 to 10
      return {1'b0, 1'b1, 10'd0, 10'd0, cycle >= 5 && cycle <= 10,
              cycle >= 5 && cycle <= 10, cycle <= 4, cycle < 8 || cycle > 10,
              cycle < 9 || cycle > 10, cycle != 10, result, result_new, 2'b00};
    end
    // short frame fires every cycle
    if (kind == SHORT)
      return {1'b0, 1'b1, 10'd0, 10'd0, 1'b1, 1'b0, raw_mode, 3'b111, result, result_new,
              raw_bit, raw_strobe};
    // track falls mid cycle 1
    track_high = cycle == 0 || (cycle == 1 && !after_fall);
    return {cycle <= 1, track_high, register, ~register, cycle >= 2, 1'b0, raw_mode, 3'b111,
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

  // run takes about 15500 cycles
  initial begin
    #(20000 * PERIOD);
    $fatal(1, "watchdog: the run did not finish in 20000 cycles");
  end

  // dec changes before each rise
  always @(negedge clk) begin
    #(HALF / 2);
    dec = $random(seed);
  end

  always @(posedge clk) begin
    if (!in_reset) begin
      if (start_edges < START_EDGES) begin
        start_edges = start_edges + 1;
        // pins registered at every release edge but the last
        if (start_edges < START_EDGES) begin
          request_raw = tm_raw;
          request_short = tm_short;
        end else begin
          raw_mode = request_raw;
          short_mode = request_short;
          frame = 0;
          cycle = 0;
          kind = REFRESH;
          since_refresh = 0;
          refresh_frames = refresh_frames + 1;
          if (raw_mode) precharge_frames = precharge_frames + 1;
        end
      end else begin
        result_new = 1'b0;
        if (kind == CONVERSION && cycle >= 2) register[11 - cycle] = dec;
        next_kind = kind;
        if (cycle == 11) begin
          // refresh on change or period
          change = request_raw != raw_mode || request_short != short_mode;
          since_refresh = since_refresh + 1;
          if (change || since_refresh == REFRESH_PERIOD) next_kind = REFRESH;
          else next_kind = request_short ? SHORT : CONVERSION;
          if (kind == CONVERSION) begin
            conversions = conversions + 1;
            // not reported into another mode's frame
            if (!change) begin
              result = register;
              result_new = 1'b1;
              reported = reported + 1;
            end
          end
        end
        // shown next cycle if still short
        raw_strobe = kind == SHORT && next_kind == SHORT;
        raw_bit = raw_strobe && dec;
        if (raw_strobe) valid_decisions = valid_decisions + 1;
        if (cycle == 11) begin
          if (change) mode_changes = mode_changes + 1;
          raw_mode = request_raw;
          short_mode = request_short;
          kind = next_kind;
          frame = frame + 1;
          cycle = 0;
          if (kind == REFRESH) begin
            since_refresh = 0;
            refresh_frames = refresh_frames + 1;
            if (raw_mode) precharge_frames = precharge_frames + 1;
          end
          if (kind == SHORT) short_frames = short_frames + 1;
        end else begin
          if (cycle == 10) begin
            request_raw = tm_raw;
            request_short = tm_short;
          end
          cycle = cycle + 1;
        end
        if (kind != CONVERSION || cycle < 2) register = '0;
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
    request_raw = 1'b0;
    request_short = 1'b0;
    raw_mode = 1'b0;
    short_mode = 1'b0;
    raw_bit = 1'b0;
    raw_strobe = 1'b0;
    // asynchronous reset check
    #1000 check("in reset", 1'b0);
    #(width - 1000);
    rst_n = 1'b1;
    in_reset = 1'b0;
  endtask

  // pins change late in a cycle
  task automatic change_at(input integer at_cycle, input logic [1:0] mode);
    do @(negedge clk); while (in_reset || start_edges < START_EDGES || cycle != at_cycle);
    #(HALF / 2);
    {tm_raw, tm_short} = mode;
  endtask

  // wait in the new mode
  task automatic settle(input logic [1:0] mode, input integer frames);
    integer target;
    while ({raw_mode, short_mode} !== mode) @(negedge clk);
    target = frame + frames;
    while (frame < target) @(negedge clk);
  endtask

  // Euler circuit of all twelve mode changes, 00 back to 00
  localparam logic [25:0] CIRCUIT = 26'b00_01_10_11_00_10_00_11_01_11_10_01_00;

  function automatic logic [1:0] circuit(input integer step);
    return CIRCUIT[25 - 2 * step -: 2];
  endfunction

  initial begin
    #1 rst_n = 1'b0;
    #999 check("at start", 1'b0);
    #(RESET_WIDTH + 10000);
    rst_n = 1'b1;
    in_reset = 1'b0;
    // second refresh, then mid-frame reset
    wait (frame == REFRESH_PERIOD + 3 && cycle == 6);
    #(HALF / 3);
    assert_reset(RESET_WIDTH);
    wait (frame == 4 && cycle == 0);
    // each change in each cycle
    for (int at_cycle = 0; at_cycle < 12; at_cycle++)
      for (int step = 1; step < 13; step++) begin
        change_at(at_cycle, circuit(step));
        settle(circuit(step), 2);
      end
    // periodic refresh in three modes
    change_at(3, 2'b11);
    settle(2'b11, 205);
    change_at(8, 2'b01);
    settle(2'b01, 205);
    change_at(0, 2'b10);
    settle(2'b10, 205);
    // reset with both pins high
    change_at(5, 2'b11);
    wait (cycle == 9);
    #(HALF / 3);
    assert_reset(RESET_WIDTH);
    wait (frame == 3 && cycle == 0);
    change_at(7, 2'b01);
    settle(2'b01, 3);
    change_at(2, 2'b00);
    settle(2'b00, 3);
    #(HALF);
    $display("checks = %0d", checks);
    $display("conversions = %0d", conversions);
    $display("refresh_frames = %0d", refresh_frames);
    $display("precharge_frames = %0d", precharge_frames);
    $display("mode_changes = %0d", mode_changes);
    $display("reported = %0d", reported);
    $display("short_frames = %0d", short_frames);
    $display("valid_decisions = %0d", valid_decisions);
    $display("reset_unknown = %0d", reset_unknown);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
