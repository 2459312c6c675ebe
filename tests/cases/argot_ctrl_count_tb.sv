`timescale 1ps/1ps

// TM_SHORT high from reset: RAW_VALID sampled while CLK is low, once a
// cycle, as a tester samples it, and counted over three refresh periods
module argot_ctrl_count_tb;

  localparam int PERIOD = 83334;
  localparam int HALF = PERIOD / 2;
  localparam int CYCLES = 12;
  localparam int REFRESH_PERIOD = 200;
  localparam int PERIODS = 3;
  // the reset release synchroniser starts the first frame at the third edge
  localparam int START_EDGES = 3;
  localparam int RESET_WIDTH = 3 * PERIOD;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic tm_raw = 1'b0;
  logic tm_short = 1'b1;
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

  integer seed = 20261226;
  integer edges = 0;
  integer cycles = 0;
  integer valid = 0;
  integer unknown = 0;
  integer raw_without_valid = 0;

  always #(HALF) clk = ~clk;

  initial begin
    #((PERIODS * REFRESH_PERIOD + 10) * CYCLES * PERIOD);
    $fatal(1, "watchdog: the run did not finish");
  end

  // dec changes a quarter period before each rising edge
  always @(negedge clk) begin
    #(HALF / 2);
    dec = $random(seed);
  end

  // cycle 0 of frame 0 starts at the third rising edge after the release
  always @(posedge clk) if (rst_n) edges = edges + 1;

  always @(negedge clk) begin
    if (edges >= START_EDGES) begin
      if (raw_valid === 1'b1) valid = valid + 1;
      else if (raw_valid !== 1'b0) unknown = unknown + 1;
      if (raw === 1'b1 && raw_valid !== 1'b1) raw_without_valid = raw_without_valid + 1;
      cycles = cycles + 1;
      if (cycles % (REFRESH_PERIOD * CYCLES) == 0)
        $display("valid_after_%0d_frames = %0d", cycles / CYCLES, valid);
      if (cycles == PERIODS * REFRESH_PERIOD * CYCLES) begin
        $display("unknown = %0d", unknown);
        $display("raw_without_valid = %0d", raw_without_valid);
        $finish;
      end
    end
  end

  initial begin
    #(RESET_WIDTH + 10000);
    rst_n = 1'b1;
  end

endmodule
