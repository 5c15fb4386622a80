// elvquad_ctrl with one input and one output vector for ngspice's d_cosim, and an event log

`timescale 1ps/1ps

module elvquad_ctrl_cosim (
  input  logic [4:0]  din,
  output logic [17:0] dout
);

  logic [15:0] window;
  logic [2:0] band;
  logic [4:0] trim;
  logic preset, preset_high, preset_low, cp_en, reg_en, inj_en, pre_en, lock, lost, cal_fail;

  elvquad_ctrl dut (
    .ref_clk(din[2]), .rst_n(din[3]), .fb(din[1]), .pre(din[0]), .ring(din[4]),
    .reg_addr(4'd4), .reg_wdata(16'd0), .reg_we(1'b0), .reg_rdata(window),
    .band(band), .trim(trim), .preset(preset), .preset_high(preset_high), .preset_low(preset_low),
    .cp_en(cp_en), .reg_en(reg_en), .inj_en(inj_en), .pre_en(pre_en), .lock(lock), .lost(lost), .cal_fail(cal_fail));

  assign dout = {band, trim, preset, preset_high, preset_low, cp_en, reg_en, inj_en, pre_en, lock, lost, cal_fail};

  // One line whenever an output or the sequencer's state moves
  always @(dout or dut.state or din[3] or dut.wander)
    $display("event %0t rst_n=%0d state=%0d band=%0d trim=%0d preset=%0d preset_high=%0d preset_low=%0d cp_en=%0d reg_en=%0d inj_en=%0d pre_en=%0d lock=%0d lost=%0d cal_fail=%0d cause=%0d low=%0d high=%0d wander=%0d",
             $time, din[3], dut.state, band, trim, preset, preset_high, preset_low, cp_en, reg_en, inj_en, pre_en, lock,
             lost, cal_fail, dut.cause, window[4:0], window[12:8], dut.wander);

endmodule
