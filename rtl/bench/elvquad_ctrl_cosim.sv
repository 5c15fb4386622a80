// elvquad_ctrl with one input and one output vector for ngspice's d_cosim, and an event log

`timescale 1ps/1ps

module elvquad_ctrl_cosim (
  input  logic [5:0]  din,
  output logic [18:0] dout
);

  logic [3:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic reg_we = 1'b0;
  logic [2:0] band;
  logic [4:0] trim;
  logic preset, preset_high, preset_low, preset_half, cp_en, reg_en, inj_en, pre_en, lock, lost, cal_fail;

  elvquad_ctrl dut (
    .ref_clk(din[2]), .rst_n(din[3]), .fb(din[1]), .pre(din[0]), .ring(din[4]), .ring90(din[5]),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(),
    .band(band), .trim(trim), .preset(preset), .preset_high(preset_high), .preset_low(preset_low),
    .preset_half(preset_half), .cp_en(cp_en), .reg_en(reg_en), .inj_en(inj_en), .pre_en(pre_en), .lock(lock),
    .lost(lost), .cal_fail(cal_fail));

  assign dout = {band, trim, preset, preset_high, preset_low, preset_half, cp_en, reg_en, inj_en, pre_en, lock, lost,
                 cal_fail};

  // Register writes from the run's arguments: +reg<address>=<value> for addresses 1 to 8 and then CTRL
  // (+reg0, else its reset value), a few cycles after the first reset. RECAL goes with the CTRL write
  // when any other register was written, so that calibration starts again with the new values.
  task automatic write(input logic [3:0] address, input logic [15:0] value);
    @(negedge din[2]);
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
    @(negedge din[2]);
    reg_we = 1'b0;
    $display("write %0t address=%0d value=%0d", $time, address, value);
  endtask

  initial begin
    int value;
    logic [15:0] ctrl;
    logic written, ctrl_given;
    written = 1'b0;
    ctrl = 16'h0001;
    ctrl_given = $value$plusargs("reg0=%d", value);
    if (ctrl_given) ctrl = 16'(value);
    @(posedge din[3]);
    repeat (4) @(negedge din[2]);
    for (int address = 1; address < 9; address++)
      if ($value$plusargs($sformatf("reg%0d=%%d", address), value)) begin
        write(4'(address), 16'(value));
        written = 1'b1;
      end
    if (written || ctrl_given) write(4'd0, ctrl | (written ? 16'h0008 : 16'h0000));
  end

  // One line whenever an output or the sequencer's state moves
  always @(dout or dut.state or din[3] or dut.wander)
    $display("event %0t rst_n=%0d state=%0d band=%0d trim=%0d preset=%0d preset_high=%0d preset_low=%0d preset_half=%0d cp_en=%0d reg_en=%0d inj_en=%0d pre_en=%0d lock=%0d lost=%0d cal_fail=%0d cause=%0d low=%0d high=%0d wander=%0d",
             $time, din[3], dut.state, band, trim, preset, preset_high, preset_low, preset_half, cp_en, reg_en, inj_en,
             pre_en, lock, lost, cal_fail, dut.cause, dut.window_low, dut.window_high, dut.wander);

endmodule
