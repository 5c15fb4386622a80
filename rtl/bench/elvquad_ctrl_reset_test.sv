// Reset test: every output of elvquad_ctrl must be known during reset and on every cycle after it

`timescale 1ps/1ps

module elvquad_ctrl_reset_test;

  localparam int CYCLES = 2000;

  logic ref_clk = 1'b0, fb = 1'b0, pre = 1'b0, ring = 1'b0, ring90 = 1'b0, rst_n = 1'bx;
  logic [3:0] reg_addr = '0;
  logic [15:0] reg_rdata;
  logic [2:0] band;
  logic [4:0] trim;
  logic preset, preset_high, preset_low, preset_half, cp_en, reg_en, inj_en, pre_en, lock, lost, cal_fail;

  elvquad_ctrl dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb), .pre(pre), .ring(ring), .ring90(ring90),
    .reg_addr(reg_addr), .reg_wdata(16'd0), .reg_we(1'b0), .reg_rdata(reg_rdata),
    .band(band), .trim(trim), .preset(preset), .preset_high(preset_high), .preset_low(preset_low),
    .preset_half(preset_half), .cp_en(cp_en), .reg_en(reg_en), .inj_en(inj_en), .pre_en(pre_en), .lock(lock),
    .lost(lost), .cal_fail(cal_fail));

  wire [34:0] outputs = {reg_rdata, band, trim, preset, preset_high, preset_low, preset_half, cp_en, reg_en, inj_en,
                         pre_en, lock, lost, cal_fail};

  // Clocks: ref at 400 MHz, fb and pre a little off it and from each other, and the ring's taps
  // moving against fb
  always #1250 ref_clk = ~ref_clk;
  always #1237 fb = ~fb;
  always #1261 pre = ~pre;
  always #1907 ring = ~ring;
  always #2213 ring90 = ~ring90;

  logic [34:0] unknown = '0;
  int samples = 0;

  task automatic sample();
    for (int index = 0; index < 35; index++)
      if ($isunknown(outputs[index])) unknown[index] = 1'b1;
    samples++;
  endtask

  initial begin
    // reset asserted at power-up, sampled before any clock edge and after a few
    #10 rst_n = 1'b0;
    #100 sample();
    #20000 sample();
    rst_n = 1'b1;

    // every register address, cycle by cycle
    repeat (CYCLES) begin
      @(negedge ref_clk);
      sample();
      reg_addr = reg_addr + 1'b1;
    end

    $display("reset_samples = %0d", samples);
    $display("reset_unknown_mask = %0d", unknown);
    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
