// Register test: reset values, write and read-back, read-only fields, and the writes that act on calibration

`timescale 1ps/1ps

module elvquad_ctrl_register_test;

  localparam int WAIT_CYCLES = 6000;
  localparam int ADDRESSES = 16;

  // Addresses, reset values and writable bits of the datasheet's register table
  localparam logic [3:0] CTRL = 4'd0, OVERRIDE = 4'd1, STATUS = 4'd2, RESULT = 4'd3, WINDOW = 4'd4,
                         COUNT = 4'd5, SETTLE = 4'd6, TRIM = 4'd7, REACH = 4'd8;
  localparam logic [15:0] RECAL = 16'h0008, LOST = 16'h0002, WANDER = 16'h0008;

  function automatic logic [15:0] reset_value(input logic [3:0] address);
    case (address)
      CTRL: return 16'h0001;
      OVERRIDE, RESULT: return 16'h1004;
      COUNT: return 16'd128;
      SETTLE: return 16'd352;
      TRIM: return 16'h40d3;
      REACH: return {dut.RESET_SLOW_REACH, dut.RESET_FAST_REACH};
      default: return 16'h0000;
    endcase
  endfunction

  function automatic logic [15:0] write_mask(input logic [3:0] address);
    case (address)
      CTRL: return 16'h0007;
      OVERRIDE: return 16'h1f07;
      COUNT: return 16'h03ff;
      SETTLE: return 16'h0fff;
      TRIM: return 16'hffff;
      REACH: return 16'hffff;
      default: return 16'h0000;
    endcase
  endfunction

  // Sequencer states as the STATUS register reports them
  localparam logic [3:0] COARSE = 4'd0, BAND = 4'd2, LOCKED = 4'd11, HOLD = 4'd12, FAIL = 4'd13;

  // Calibration failure causes
  localparam logic [2:0] NO_BAND = 3'd1, NO_AGREEMENT = 3'd2, NO_CODE = 3'd3, CODE_END = 3'd4;

  // Patterns by pairs of complements, which set every two bits unequal at least once
  function automatic logic [15:0] pattern(input int index);
    case (index)
      0: return 16'h5555;
      1: return 16'haaaa;
      2: return 16'h3333;
      3: return 16'hcccc;
      4: return 16'h0f0f;
      5: return 16'hf0f0;
      6: return 16'h00ff;
      7: return 16'hff00;
      8: return 16'hffff;
      default: return 16'h0000;
    endcase
  endfunction

  logic ref_clk = 1'b0, fb = 1'b0, pre = 1'b0, ring = 1'b0, ring90 = 1'b0, rst_n = 1'bx;
  logic fb_running = 1'b0, pre_running = 1'b0, ring_moving = 1'b0, ring90_moving = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0, reg_rdata;
  logic reg_we = 1'b0;
  logic [2:0] band;
  logic [4:0] trim;
  logic preset, preset_high, preset_low, preset_half, cp_en, reg_en, inj_en, pre_en, lock, lost, cal_fail;

  elvquad_ctrl dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb), .pre(pre), .ring(ring), .ring90(ring90),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .band(band), .trim(trim), .preset(preset), .preset_high(preset_high), .preset_low(preset_low),
    .preset_half(preset_half), .cp_en(cp_en), .reg_en(reg_en), .inj_en(inj_en), .pre_en(pre_en), .lock(lock),
    .lost(lost), .cal_fail(cal_fail));

  // ref at 400 MHz. fb and pre run at exactly ref's rate when enabled, as in lock, 600 and 1200 ps
  // behind its rising edge, so that no capture on ref's falling edge meets one of their edges.
  always #1250 ref_clk = ~ref_clk;

  initial begin
    #1850;
    forever begin
      if (fb_running) fb = ~fb;
      #1250;
    end
  end

  initial begin
    #2450;
    forever begin
      if (pre_running) pre = ~pre;
      #1250;
    end
  end

  // The ring's taps, which move against fb when enabled
  always #1907 if (ring_moving) ring = ~ring;
  always #2213 if (ring90_moving) ring90 = ~ring90;

  // Register port, driven on ref's falling edge
  logic [15:0] expected [ADDRESSES];
  int checks = 0, misses = 0;

  task automatic write(input logic [3:0] address, input logic [15:0] value);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  task automatic read(input logic [3:0] address, output logic [15:0] value);
    @(negedge ref_clk);
    reg_addr = address;
    #1 value = reg_rdata;
  endtask

  task automatic check(input string label, input logic [3:0] address, input logic [15:0] mask,
                       input logic [15:0] want);
    logic [15:0] value;
    read(address, value);
    compare(label, address, value, mask, want);
  endtask

  // Reads on the falling edge that ends a write, while a one-cycle pulse such as RECAL is still high
  task automatic check_written(input string label, input logic [15:0] want);
    logic [15:0] value;
    #1 value = reg_rdata;
    compare(label, reg_addr, value, 16'hffff, want);
  endtask

  task automatic compare(input string label, input logic [3:0] address, input logic [15:0] value,
                         input logic [15:0] mask, input logic [15:0] want);
    checks++;
    if ((value & mask) !== (want & mask)) begin
      misses++;
      $display("register_miss %s: address %0d read 0x%04h, expected 0x%04h under mask 0x%04h", label, address,
               value, want, mask);
    end
  endtask

  task automatic check_all(input string label);
    for (int address = 0; address < ADDRESSES; address++)
      check(label, 4'(address), 16'hffff, expected[address]);
  endtask

  task automatic check_status(input string label, input logic [15:0] want);
    check(label, STATUS, 16'hffff, want);
  endtask

  // The loop's controls as {preset, preset_high, preset_low, preset_half, cp_en, inj_en, pre_en}
  task automatic check_controls(input string label, input logic [6:0] want);
    logic [6:0] value;
    @(negedge ref_clk);
    value = {preset, preset_high, preset_low, preset_half, cp_en, inj_en, pre_en};
    checks++;
    if (value !== want) begin
      misses++;
      $display("register_miss %s: controls read %07b, expected %07b", label, value, want);
    end
  endtask

  function automatic logic [15:0] status(input logic [3:0] state, input logic [2:0] cause, input logic fail,
                                         input logic lost_flag, input logic lock_flag);
    return {4'd0, state, 1'b0, cause, 1'b0, fail, lost_flag, lock_flag};
  endfunction

  function automatic logic [15:0] codes(input logic [2:0] band_code, input logic [4:0] trim_code);
    return {3'd0, trim_code, 5'd0, band_code};
  endfunction

  // Waits until the masked STATUS bits read the wanted value; a time-out is a miss
  task automatic wait_status(input string label, input logic [15:0] mask, input logic [15:0] want);
    logic [15:0] value;
    for (int cycle = 0; cycle < WAIT_CYCLES; cycle++) begin
      read(STATUS, value);
      if ((value & mask) === (want & mask)) return;
    end
    checks++;
    misses++;
    $display("register_miss %s: STATUS read 0x%04h after %0d cycles, waited for 0x%04h under mask 0x%04h", label,
             value, WAIT_CYCLES, want, mask);
  endtask

  task automatic restore();
    for (int address = 0; address < ADDRESSES; address++)
      if (write_mask(4'(address)) != 0) begin
        write(4'(address), reset_value(4'(address)));
        expected[address] = reset_value(4'(address));
      end
  endtask

  logic [15:0] value;

  initial begin
    for (int address = 0; address < ADDRESSES; address++)
      expected[address] = reset_value(4'(address));

    // Reset values, before and after a write in reset. rst_n starts unknown, because the flops of fb's
    // and pre's domains see no reset without a falling edge while those clocks are stopped.
    #10 rst_n = 1'b0;
    #10000;
    check_all("reset value in reset");
    for (int address = 0; address < ADDRESSES; address++)
      write(4'(address), 16'hffff & ~RECAL);
    check_all("reset value after a write in reset");

    // Reset values just after the release, with the sequencer's first count window still running
    @(negedge ref_clk) rst_n = 1'b1;
    repeat (3) @(negedge ref_clk);
    check_all("reset value after release");

    // With fb and pre stopped, calibration ends with no band, and every read-only field then holds
    wait_status("no band with fb and pre stopped", 16'hffff, status(FAIL, NO_BAND, 1'b1, 1'b0, 1'b0));
    read(STATUS, expected[STATUS]);
    read(RESULT, expected[RESULT]);
    read(WINDOW, expected[WINDOW]);

    // Every writable field in both states of every bit, each write read back at every address.
    // RECAL stays clear here because it would restart the sequencer.
    for (int address = 0; address < ADDRESSES; address++)
      for (int index = 0; index < 10; index++) begin
        value = pattern(index);
        if (address == CTRL) value &= ~RECAL;
        write(4'(address), value);
        expected[address] = (expected[address] & ~write_mask(4'(address))) | (value & write_mask(4'(address)));
        check_written($sformatf("write 0x%04h to address %0d, read at once", value, address), expected[address]);
        check_all($sformatf("write 0x%04h to address %0d", value, address));
      end
    restore();
    check_all("written back to reset values");

    // RECAL restarts calibration from a failure, clears CAL_FAIL and CAUSE, and reads 0
    write(CTRL, reset_value(CTRL) | RECAL);
    check_written("RECAL reads 0", reset_value(CTRL));
    repeat (2) @(negedge ref_clk);
    check_status("RECAL after a failure", status(COARSE, 3'd0, 1'b0, 1'b0, 1'b0));
    check("RECAL after a failure", RESULT, 16'hffff, codes(3'd4, 5'd16));

    // A second RECAL during the band search starts again from the coarse trim
    wait_status("band search after RECAL", 16'h0f00, status(BAND, 3'd0, 1'b0, 1'b0, 1'b0));
    write(CTRL, reset_value(CTRL) | RECAL);
    repeat (2) @(negedge ref_clk);
    check_status("RECAL during the band search", status(COARSE, 3'd0, 1'b0, 1'b0, 1'b0));
    check("RECAL during the band search", RESULT, 16'hffff, codes(3'd4, 5'd16));
    wait_status("no band after the second RECAL", 16'hffff, status(FAIL, NO_BAND, 1'b1, 1'b0, 1'b0));

    // Both overrides: RECAL loads OVERRIDE.trim, the band search is skipped, and acquire fails with fb stopped
    write(OVERRIDE, codes(3'd5, 5'd9));
    write(CTRL, 16'h0007 | RECAL);
    repeat (2) @(negedge ref_clk);
    check("RECAL under TRIM_OVERRIDE", RESULT, 16'hffff, codes(3'd4, 5'd9));
    wait_status("no agreement in acquire under both overrides", 16'hffff, status(FAIL, NO_AGREEMENT, 1'b1, 1'b0, 1'b0));
    check("codes under both overrides", RESULT, 16'hffff, codes(3'd5, 5'd9));

    // Lock with fb and pre at ref's rate, then pre stopped: LOST is set, and AUTO_RECAL clear holds the sequencer
    fb_running = 1'b1;
    pre_running = 1'b1;
    write(CTRL, 16'h0006 | RECAL);
    wait_status("lock under both overrides", 16'hffff, status(LOCKED, 3'd0, 1'b0, 1'b0, 1'b1));
    check("codes in lock", RESULT, 16'hffff, codes(3'd5, 5'd9));
    pre_running = 1'b0;
    wait_status("loss of lock without AUTO_RECAL", 16'hffff, status(HOLD, 3'd0, 1'b0, 1'b1, 1'b0));
    check_controls("HOLD parks the loop with vctrl preset", 7'b1000010);
    check("HOLD keeps the codes", RESULT, 16'hffff, codes(3'd5, 5'd9));

    // LOST ignores a write of 0 to its bit, and the other STATUS bits ignore writes of 1
    write(STATUS, ~LOST);
    check_status("STATUS written with LOST clear", status(HOLD, 3'd0, 1'b0, 1'b1, 1'b0));
    write(STATUS, LOST);
    check_status("LOST cleared by a write of 1", status(HOLD, 3'd0, 1'b0, 1'b0, 1'b0));

    // With AUTO_RECAL set, a loss of lock restarts calibration and LOST stays set through it
    pre_running = 1'b1;
    write(CTRL, 16'h0007 | RECAL);
    wait_status("lock again", 16'hffff, status(LOCKED, 3'd0, 1'b0, 1'b0, 1'b1));
    pre_running = 1'b0;
    wait_status("loss of lock with AUTO_RECAL", 16'h0f03, status(COARSE, 3'd0, 1'b0, 1'b1, 1'b0));
    repeat (100) @(negedge ref_clk);
    check("LOST held through recalibration", STATUS, LOST, LOST);

    // Both ring taps moving fail every code of the anchor search and set WANDER, which RECAL clears. The
    // coarse trim ends at code 31, because fb at ref's rate passes every trial.
    pre_running = 1'b1;
    ring_moving = 1'b1;
    ring90_moving = 1'b1;
    write(CTRL, 16'h0003 | RECAL);
    wait_status("no code with both ring taps moving", 16'hffff, status(FAIL, NO_CODE, 1'b1, 1'b1, 1'b0) | WANDER);
    check("anchor search from code 31", RESULT, 16'hffff, codes(3'd5, 5'd0));
    ring90_moving = 1'b0;
    write(CTRL, 16'h0003 | RECAL);
    repeat (2) @(negedge ref_clk);
    check_status("WANDER cleared by RECAL", status(COARSE, 3'd0, 1'b0, 1'b1, 1'b0));

    // With only the first tap moving, code 31 anchors, and every code below it locks down to code 0
    wait_status("window down to code 0", 16'hffff, status(FAIL, CODE_END, 1'b1, 1'b1, 1'b0));
    check("window down to code 0", WINDOW, 16'h001f, 16'h0000);
    check("low end of the search from code 31", RESULT, 16'hffff, codes(3'd5, 5'd0));
    ring_moving = 1'b0;

    // The second tap alone moving, likewise
    ring90_moving = 1'b1;
    write(CTRL, 16'h0003 | RECAL);
    wait_status("window down to code 0, second tap moving", 16'hffff, status(FAIL, CODE_END, 1'b1, 1'b1, 1'b0));
    check("window down to code 0, second tap moving", WINDOW, 16'h001f, 16'h0000);
    ring90_moving = 1'b0;

    // COUNT_WINDOW 0 counts 1024 cycles, where every band passes and band 7 lies beyond its reach of 0
    write(COUNT, 16'd0);
    write(CTRL, 16'h0001 | RECAL);
    repeat (WAIT_CYCLES) @(negedge ref_clk);
    wait_status("COUNT_WINDOW 0", 16'h0ff4, status(FAIL, NO_BAND, 1'b1, 1'b0, 1'b0));
    write(COUNT, reset_value(COUNT));

    $display("register_checks = %0d", checks);
    $display("register_misses = %0d", misses);
    $finish;
  end

endmodule
