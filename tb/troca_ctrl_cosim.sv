// Single-vector wrapper that lets ngspice's d_cosim run the controller in Icarus.

`timescale 1ns / 1ps

module troca_ctrl_cosim (
    input  logic [19:0] inputs,
    output logic [29:0] outputs
);

  troca_ctrl ctrl (
      .clk        (inputs[19]),
      .rst_n      (inputs[18]),
      .mode       (inputs[17]),
      .trim_load  (inputs[16]),
      .trim_in    (inputs[15:4]),
      .a_hi       (inputs[3]),
      .a_lo       (inputs[2]),
      .b_hi       (inputs[1]),
      .b_lo       (inputs[0]),
      .sel_in     (outputs[29]),
      .cal_a      (outputs[28]),
      .cal_b      (outputs[27]),
      .cal_pol    (outputs[26]),
      .trim_a     (outputs[25:20]),
      .trim_b     (outputs[19:14]),
      .code       (outputs[13:5]),
      .code_valid (outputs[4]),
      .rnd_bit    (outputs[3]),
      .rnd_valid  (outputs[2]),
      .cal_done   (outputs[1]),
      .escape     (outputs[0])
  );

endmodule
