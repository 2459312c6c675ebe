// d_cosim misreads output bits above 31, so two vectors; make cosim checks their order
module argot_ctrl_cosim (
  input  logic [4:0]  inputs,
  output logic [27:0] analog_outputs,
  output logic [12:0] digital_outputs
);

  argot_ctrl ctrl (
    .clk       (inputs[0]),
    .rst_n     (inputs[1]),
    .tm_raw    (inputs[2]),
    .tm_short  (inputs[3]),
    .dec       (inputs[4]),
    .sample    (analog_outputs[27]),
    .track     (analog_outputs[26]),
    .dac_p     (analog_outputs[25:16]),
    .dac_n     (analog_outputs[15:6]),
    .comp_en   (analog_outputs[5]),
    .cal       (analog_outputs[4]),
    .pre       (analog_outputs[3]),
    .pump_full (analog_outputs[2]),
    .pump_half (analog_outputs[1]),
    .pump_third(analog_outputs[0]),
    .dout      (digital_outputs[12:3]),
    .done      (digital_outputs[2]),
    .raw       (digital_outputs[1]),
    .raw_valid (digital_outputs[0])
  );

endmodule
