`timescale 1ps/1ps

// code and convert changing at one edge glitch dac_p and dac_n; RTL only, as it reads
// registers by name; each hazard is also a bench failure, printed half a period after
// the last edge checked here
module argot_ctrl_hazard;

  integer hazards = 0;
  integer frame_edges = 0;
  logic [9:0] code_before;
  logic       convert_before;

  always @(posedge argot_ctrl_tb.clk) begin
    code_before = argot_ctrl_tb.dut.code;
    convert_before = argot_ctrl_tb.dut.convert;
    #1000;
    if (argot_ctrl_tb.dut.convert !== convert_before) begin
      frame_edges = frame_edges + 1;
      if (argot_ctrl_tb.dut.code !== code_before) begin
        hazards = hazards + 1;
        argot_ctrl_tb.failures = argot_ctrl_tb.failures + 1;
        $display("hazard at %0t ps: code and convert change at one edge", $time);
      end
    end
  end

  final begin
    $display("convert_edges = %0d", frame_edges);
    $display("hazards = %0d", hazards);
  end

endmodule
