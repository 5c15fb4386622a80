// elvquad control logic on the reference clock.
//
// After reset the sequencer trims the parked divider to TRIM_TARGET and picks the ring's band by counting
// the prescaler, taking an end band beyond the target only within that end's reach and then with vctrl
// preset toward the window's edge on the target's side, half or all the way as the count lies further
// beyond. With vctrl preset it anchors the trim at the nearest code that locks, closes the loop and lets
// it settle, then with the pump held off steps outward from the anchor to the window's ends and places
// the code in it. A slip's sign never picks a side, because codes above the window can lock in another
// ratio and count behind. The lock flag needs fb to agree with ref and pre with fb. A later miss drops it
// and reruns calibration under AUTO_RECAL, or else holds the loop parked with the pump off and vctrl
// preset. A watchdog on fb drops the flag and the pump when the reference stops, and once it is
// back the sequencer recalibrates, or parks without AUTO_RECAL.

`timescale 1ps/1ps

module elvquad_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        pre,
  input  logic        ring,
  input  logic        ring90,

  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  output logic [2:0]  band,
  output logic [4:0]  trim,
  output logic        preset,
  output logic        preset_high,
  output logic        preset_low,
  output logic        preset_half,
  output logic        cp_en,
  output logic        reg_en,
  output logic        inj_en,
  output logic        pre_en,
  output logic        lock,
  output logic        lost,
  output logic        cal_fail
);

  localparam int BITS = 10;
  localparam int EDGE_BITS = 13;
  localparam int LOCK_WINDOW = 64;
  localparam int LOCK_WINDOWS = 4;
  localparam int LOCK_TRIES = 16;
  localparam int ACQUIRE_TRIES = 16;
  localparam int ACQUIRE_WINDOWS = 2;
  localparam int STEP_SETTLE = 8;
  localparam int TOP_CODE = 31;
  localparam int SLIP_TIMEOUT = 1023;
  localparam int RAMP_CYCLES = 256;

  localparam logic [2:0] RESET_BAND = 3'd4;
  localparam logic [4:0] RESET_TRIM = 5'd16;
  localparam logic [9:0] RESET_COUNT_WINDOW = 10'd128;

  // End-band reaches in 1/512 of the count window: how far the measured edge preset moves band 0 up at ss
  // (+21.8 mV), as a share of 6.4 GHz, and band 7 down at ff at 105 C (-25.5 mV), as a share of 5.6 GHz.
  // Each is the least over the conditions where that band lies beyond its end of the range, from the vco
  // bench at commit e447f28 and make preset-levels at commit 4852b3a, both on the schematic.
  // elvquad/band.py reads these values and derives them from the same figures.
  localparam int REACH_SHIFT = 9;
  localparam logic [7:0] RESET_FAST_REACH = 8'd54;
  localparam logic [7:0] RESET_SLOW_REACH = 8'd59;

  // Register addresses
  localparam logic [3:0] ADDR_CTRL = 4'd0;
  localparam logic [3:0] ADDR_OVERRIDE = 4'd1;
  localparam logic [3:0] ADDR_STATUS = 4'd2;
  localparam logic [3:0] ADDR_RESULT = 4'd3;
  localparam logic [3:0] ADDR_WINDOW = 4'd4;
  localparam logic [3:0] ADDR_COUNT = 4'd5;
  localparam logic [3:0] ADDR_SETTLE = 4'd6;
  localparam logic [3:0] ADDR_TRIM = 4'd7;
  localparam logic [3:0] ADDR_REACH = 4'd8;

  // Calibration failure causes
  localparam logic [2:0] CAUSE_NONE = 3'd0;
  localparam logic [2:0] CAUSE_BAND = 3'd1;
  localparam logic [2:0] CAUSE_ACQUIRE = 3'd2;
  localparam logic [2:0] CAUSE_NO_CODE = 3'd3;
  localparam logic [2:0] CAUSE_CODE_END = 3'd4;
  localparam logic [2:0] CAUSE_LOCK = 3'd5;

  typedef enum logic [3:0] {
    S_COARSE,
    S_COARSE_ZERO,
    S_BAND,
    S_BAND_ZERO,
    S_ANCHOR,
    S_ACQUIRE,
    S_SETTLE,
    S_FINE_LOW,
    S_FINE_HIGH,
    S_PLACE,
    S_LOCK,
    S_LOCKED,
    S_HOLD,
    S_FAIL,
    S_EDGE
  } state_t;

  // Reset synchronisers, one for each clock
  logic [1:0] ref_reset_sync, fb_reset_sync, pre_reset_sync;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_reset_sync <= '0;
    else ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) fb_reset_sync <= '0;
    else fb_reset_sync <= {fb_reset_sync[0], 1'b1};

  always_ff @(posedge pre or negedge rst_n)
    if (!rst_n) pre_reset_sync <= '0;
    else pre_reset_sync <= {pre_reset_sync[0], 1'b1};

  wire ref_rst_n = ref_reset_sync[1];
  wire fb_rst_n = fb_reset_sync[1];
  wire pre_rst_n = pre_reset_sync[1];

  // Edge counters in Gray code, each on its own clock
  logic [BITS-1:0] fb_gray, pre_gray;

  elvquad_gray_counter #(.BITS(BITS)) fb_counter (.clk(fb), .rst_n(fb_rst_n), .gray(fb_gray));
  elvquad_gray_counter #(.BITS(BITS)) pre_counter (.clk(pre), .rst_n(pre_rst_n), .gray(pre_gray));

  // Both counts are captured on the falling edge of ref, because in lock fb's edges sit on the
  // rising edge and a capture there could read either side of them
  logic [BITS-1:0] fb_capture, pre_capture, fb_sync, pre_sync, fb_sync_binary, pre_sync_binary, fb_count, pre_count;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      fb_capture <= '0;
      pre_capture <= '0;
    end else begin
      fb_capture <= fb_gray;
      pre_capture <= pre_gray;
    end

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      fb_sync <= '0;
      pre_sync <= '0;
      fb_count <= '0;
      pre_count <= '0;
    end else begin
      fb_sync <= fb_capture;
      pre_sync <= pre_capture;
      fb_count <= fb_sync_binary;
      pre_count <= pre_sync_binary;
    end

  elvquad_gray_decoder #(.BITS(BITS)) fb_decoder (.gray(fb_sync), .binary(fb_sync_binary));
  elvquad_gray_decoder #(.BITS(BITS)) pre_decoder (.gray(pre_sync), .binary(pre_sync_binary));

  // Slip test on fb's clock, with a Gray-coded request and its echo
  logic [1:0] slip_request, slip_echo, slip_echo_meta, slip_echo_sync;
  logic slip_locked, slip_wander;

  elvquad_slip_test #(.BITS(BITS)) slip_test (
    .fb(fb), .rst_n(fb_rst_n), .ring(ring), .ring90(ring90), .pre_gray(pre_gray), .request(slip_request),
    .done(slip_echo), .locked(slip_locked), .behind(), .wander(slip_wander));

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      slip_echo_meta <= '0;
      slip_echo_sync <= '0;
    end else begin
      slip_echo_meta <= slip_echo;
      slip_echo_sync <= slip_echo_meta;
    end

  // Reference watchdog on fb's clock. A Gray count of ref's falling edges, which in lock sit half a
  // cycle from fb's rising edge, crosses into fb's domain, and fb cycles in which it holds still are
  // counted. We count edges rather than toggle one bit because a toggle sampled by an fb near half of
  // ref's rate can hold still. The count moves on every fb cycle while fb runs faster than a fifteenth
  // of ref, and a running count holds for at most ceil(fb/ref) + 1 cycles while fb runs faster than ref,
  // so only a stopped reference reaches REF_IDLE_CYCLES. Before its first move it holds far longer,
  // because ref's domain leaves reset two ref edges after rst_n and fb's after two fb edges, and at ff
  // the parked divider's reset code runs fb at three times ref. The idle count therefore starts only
  // once the count has moved after reset.
  localparam int REF_BITS = 4;
  localparam int REF_IDLE_CYCLES = 6;

  logic [REF_BITS-1:0] ref_edges, ref_gray, ref_gray_meta, ref_gray_sync, ref_gray_last;
  logic [2:0] ref_idle;
  logic ref_started, ref_missing, ref_missing_meta, ref_missing_seen, ref_missing_ack, ack_meta, ack_sync;

  wire [REF_BITS-1:0] ref_next = ref_edges + 1'b1;

  always_ff @(negedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ref_edges <= '0;
      ref_gray <= '0;
    end else begin
      ref_edges <= ref_next;
      ref_gray <= ref_next ^ (ref_next >> 1);
    end

  wire ref_moved = ref_gray_sync != ref_gray_last;

  // ref_missing is cleared only once the sequencer has answered it with the flag and pump low and
  // the reference is moving again, so the gates below never see both inputs change at once
  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      ref_gray_meta <= '0;
      ref_gray_sync <= '0;
      ref_gray_last <= '0;
      ref_idle <= '0;
      ref_started <= 1'b0;
      ref_missing <= 1'b0;
      ack_meta <= 1'b0;
      ack_sync <= 1'b0;
    end else begin
      ref_gray_meta <= ref_gray;
      ref_gray_sync <= ref_gray_meta;
      ref_gray_last <= ref_gray_sync;
      ack_meta <= ref_missing_ack;
      ack_sync <= ack_meta;
      if (ref_moved)
        ref_started <= 1'b1;
      if (ref_moved || !ref_started)
        ref_idle <= '0;
      else if (ref_idle != 3'(REF_IDLE_CYCLES))
        ref_idle <= ref_idle + 1'b1;
      if (!ref_moved && ref_idle == 3'(REF_IDLE_CYCLES - 1))
        ref_missing <= 1'b1;
      else if (ref_moved && ack_sync)
        ref_missing <= 1'b0;
    end

  // Back in ref's domain, the acknowledge rises on the edge where the sequencer acts on the loss
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ref_missing_meta <= 1'b0;
      ref_missing_seen <= 1'b0;
      ref_missing_ack <= 1'b0;
    end else begin
      ref_missing_meta <= ref_missing;
      ref_missing_seen <= ref_missing_meta;
      ref_missing_ack <= ref_missing_seen;
    end

  // The flag and the pump fall, and LOST rises, as soon as fb's domain sees the reference stop
  logic sequencer_lock, sequencer_lost, sequencer_cp_en;

  assign lock = sequencer_lock && !ref_missing;
  assign lost = sequencer_lost || ref_missing;
  assign cp_en = sequencer_cp_en && !ref_missing;

  // Registers
  logic auto_recal, band_override, trim_override, recal, clear_lost;
  logic [2:0] override_band;
  logic [4:0] override_trim;
  logic [9:0] count_window;
  logic [11:0] trim_target;
  logic [11:0] settle_wait;
  logic [3:0] place_sixteenths;
  logic [7:0] fast_reach, slow_reach;
  state_t state;
  logic [2:0] cause;
  logic [4:0] window_low, window_high;
  logic wander;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      auto_recal <= 1'b1;
      band_override <= 1'b0;
      trim_override <= 1'b0;
      recal <= 1'b0;
      clear_lost <= 1'b0;
      override_band <= RESET_BAND;
      override_trim <= RESET_TRIM;
      count_window <= RESET_COUNT_WINDOW;
      settle_wait <= 12'd352;
      trim_target <= 12'd211;
      // The reset placement serves references from 375 to 400 MHz, and below 375 MHz the host writes 8
      place_sixteenths <= 4'd4;
      fast_reach <= RESET_FAST_REACH;
      slow_reach <= RESET_SLOW_REACH;
    end else begin
      recal <= 1'b0;
      clear_lost <= 1'b0;
      if (reg_we)
        case (reg_addr)
          ADDR_CTRL: begin
            auto_recal <= reg_wdata[0];
            band_override <= reg_wdata[1];
            trim_override <= reg_wdata[2];
            recal <= reg_wdata[3];
          end
          ADDR_OVERRIDE: begin
            override_band <= reg_wdata[2:0];
            override_trim <= reg_wdata[12:8];
          end
          ADDR_STATUS: clear_lost <= reg_wdata[1];
          ADDR_COUNT: count_window <= reg_wdata[9:0];
          ADDR_SETTLE: settle_wait <= reg_wdata[11:0];
          ADDR_TRIM: begin
            trim_target <= reg_wdata[11:0];
            place_sixteenths <= reg_wdata[15:12];
          end
          ADDR_REACH: begin
            fast_reach <= reg_wdata[7:0];
            slow_reach <= reg_wdata[15:8];
          end
          default: ;
        endcase
    end

  always_comb
    case (reg_addr)
      ADDR_CTRL: reg_rdata = {13'd0, trim_override, band_override, auto_recal};
      ADDR_OVERRIDE: reg_rdata = {3'd0, override_trim, 5'd0, override_band};
      ADDR_STATUS: reg_rdata = {4'd0, state, 1'b0, cause, wander, cal_fail, lost, lock};
      ADDR_RESULT: reg_rdata = {3'd0, trim, 5'd0, band};
      ADDR_WINDOW: reg_rdata = {3'd0, window_high, 3'd0, window_low};
      ADDR_COUNT: reg_rdata = {6'd0, count_window};
      ADDR_SETTLE: reg_rdata = {4'd0, settle_wait};
      ADDR_TRIM: reg_rdata = {place_sixteenths, trim_target};
      ADDR_REACH: reg_rdata = {slow_reach, fast_reach};
      default: reg_rdata = '0;
    endcase

  // Count window: a short settle, then fb and pre edges over length ref cycles. The 10-bit counts wrap
  // within a long window, so each cycle's step is added to a 13-bit count that saturates, which stays
  // above any TRIM_TARGET or COUNT_WINDOW that can be written.
  logic measure_start, measure_busy, measure_done, measure_counting;
  logic [9:0] measure_timer, measure_length;
  logic [BITS-1:0] fb_last, pre_last;
  logic [EDGE_BITS-1:0] fb_edges, pre_edges;

  wire [BITS-1:0] fb_step = fb_count - fb_last;
  wire [BITS-1:0] pre_step = pre_count - pre_last;
  wire [EDGE_BITS:0] fb_sum = {1'b0, fb_edges} + fb_step;
  wire [EDGE_BITS:0] pre_sum = {1'b0, pre_edges} + pre_step;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      measure_busy <= 1'b0;
      measure_done <= 1'b0;
      measure_counting <= 1'b0;
      measure_timer <= '0;
      fb_last <= '0;
      pre_last <= '0;
      fb_edges <= '0;
      pre_edges <= '0;
    end else begin
      measure_done <= 1'b0;
      fb_last <= fb_count;
      pre_last <= pre_count;
      if (measure_start) begin
        measure_busy <= 1'b1;
        measure_counting <= 1'b0;
        measure_timer <= 10'(STEP_SETTLE - 1);
      end else if (measure_busy) begin
        if (measure_timer != 0)
          measure_timer <= measure_timer - 1'b1;
        else if (!measure_counting) begin
          measure_counting <= 1'b1;
          measure_timer <= measure_length - 1'b1;
          fb_edges <= '0;
          pre_edges <= '0;
        end
        if (measure_counting) begin
          fb_edges <= fb_sum[EDGE_BITS] ? '1 : fb_sum[EDGE_BITS-1:0];
          pre_edges <= pre_sum[EDGE_BITS] ? '1 : pre_sum[EDGE_BITS-1:0];
          if (measure_timer == 0) begin
            measure_busy <= 1'b0;
            measure_done <= 1'b1;
          end
        end
      end
    end

  // Search state
  logic [2:0] bit_index;
  logic [4:0] code;
  logic [EDGE_BITS-1:0] pass_count, fail_count;
  logic [11:0] timer;
  logic [4:0] tries;
  logic [2:0] good_windows;
  logic slip_waiting, window_bad;
  logic [BITS-1:0] baseline;
  logic [8:0] ramp;
  logic [4:0] origin, anchor, anchor_distance;
  logic anchor_above, anchor_skip, acquire_slipped;

  wire slip_done = slip_waiting && slip_echo_sync == slip_request;
  wire slip_ready = slip_waiting && (slip_done || timer == 0);
  wire slip_ok = slip_done && slip_locked && !slip_wander;
  wire [1:0] next_request = {slip_request[0], ~slip_request[1]};

  wire [EDGE_BITS-1:0] target_count = EDGE_BITS'(trim_target);
  wire [4:0] trial = code | (5'd1 << bit_index);
  wire [4:0] next_bit = 5'd1 << (bit_index - 1'b1);

  wire coarse_pass = fb_edges <= trim_target;
  wire band_pass = pre_edges >= count_window;
  wire [4:0] coarse_code = coarse_pass ? trial : code;
  wire [4:0] band_code = band_pass ? trial : code;

  // Anchor order from the first code: +1, -1, +2, -2 and so on, skipping codes outside 0 to 31
  wire [5:0] next_distance = {1'b0, anchor_distance} + 1'b1;
  wire below_same = anchor_above && anchor_distance != 0 && anchor_distance <= origin;
  wire above_next = {1'b0, origin} + next_distance <= 6'(TOP_CODE);
  wire below_next = next_distance <= {1'b0, origin};
  wire anchor_left = below_same || above_next || below_next;
  wire [4:0] anchor_next_distance = below_same ? anchor_distance : next_distance[4:0];
  wire anchor_next_above = !below_same && above_next;
  wire [4:0] anchor_code = anchor_next_above ? origin + anchor_next_distance : origin - anchor_next_distance;

  // Distances from the target of the last passing and last failing counts
  wire [EDGE_BITS-1:0] coarse_pass_count = coarse_pass ? fb_edges : pass_count;
  wire [EDGE_BITS-1:0] coarse_fail_count = coarse_pass ? fail_count : fb_edges;
  wire [EDGE_BITS-1:0] band_pass_count = band_pass ? pre_edges : pass_count;
  wire [EDGE_BITS-1:0] band_fail_count = band_pass ? fail_count : pre_edges;
  wire [EDGE_BITS-1:0] window_count = EDGE_BITS'(count_window);

  // End bands: a count below band 0's or above band 7's window by less than that end's reach is taken.
  // Band 0 is only judged in S_BAND_ZERO, so one product serves both ends.
  wire [7:0] end_reach = state == S_BAND_ZERO ? fast_reach : slow_reach;
  wire [17:0] end_scaled = count_window * end_reach;
  wire [EDGE_BITS-1:0] end_limit = EDGE_BITS'(end_scaled >> REACH_SHIFT);
  wire [EDGE_BITS-1:0] end_beyond = state == S_BAND_ZERO ? window_count - pre_edges : pre_edges - window_count;
  wire end_within = end_beyond < end_limit;

  // Edge preset by the count's distance beyond the window: none within a quarter of the reach, half the
  // edge up to three quarters, and the whole edge beyond
  wire [EDGE_BITS-1:0] end_quarter = end_limit >> 2;
  wire end_near = end_beyond < end_quarter;
  wire end_half = end_beyond < end_limit - end_quarter;

  // Lock test
  wire [BITS-1:0] running = pre_count - fb_count;
  wire [BITS-1:0] drift = running - baseline;
  wire drift_small = drift == '0 || drift == 1 || drift == '1;
  wire fb_agrees = fb_edges >= EDGE_BITS'(LOCK_WINDOW - 1) && fb_edges <= EDGE_BITS'(LOCK_WINDOW + 1);
  wire window_good = fb_agrees && drift_small && !window_bad;

  // Placement: low + (((high - low) * sixteenths + 8) >> 4)
  wire [4:0] width = window_high - window_low;
  wire [9:0] scaled = width * place_sixteenths + 10'd8;
  wire [4:0] placed = window_low + scaled[8:4];

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state <= S_COARSE;
      band <= RESET_BAND;
      trim <= RESET_TRIM;
      preset <= 1'b1;
      preset_high <= 1'b0;
      preset_low <= 1'b0;
      preset_half <= 1'b0;
      sequencer_cp_en <= 1'b0;
      reg_en <= 1'b0;
      inj_en <= 1'b0;
      pre_en <= 1'b1;
      sequencer_lock <= 1'b0;
      sequencer_lost <= 1'b0;
      cal_fail <= 1'b0;
      cause <= CAUSE_NONE;
      code <= '0;
      bit_index <= 3'd4;
      pass_count <= '0;
      fail_count <= '0;
      timer <= '0;
      tries <= '0;
      good_windows <= '0;
      slip_request <= '0;
      slip_waiting <= 1'b0;
      window_bad <= 1'b0;
      baseline <= '0;
      ramp <= '0;
      window_low <= '0;
      window_high <= '0;
      origin <= '0;
      anchor <= '0;
      anchor_distance <= '0;
      anchor_above <= 1'b0;
      anchor_skip <= 1'b0;
      acquire_slipped <= 1'b0;
      wander <= 1'b0;
      measure_start <= 1'b1;
      measure_length <= 10'd128;
    end else begin
      measure_start <= 1'b0;
      reg_en <= 1'b1;
      if (clear_lost) sequencer_lost <= 1'b0;
      if (slip_waiting && timer != 0) timer <= timer - 1'b1;
      if (slip_ready) slip_waiting <= 1'b0;
      if (slip_done) wander <= slip_wander;

      if (recal) begin
        restart();
        pre_en <= 1'b1;
        sequencer_lock <= 1'b0;
        cal_fail <= 1'b0;
        cause <= CAUSE_NONE;
      end else if (ref_missing_seen)
        reference_lost();
      else
        case (state)
          // Coarse trim: the highest code whose parked fb count stays at or below the target, then
          // the nearer of it and the next code up, which is always the last code that failed
          S_COARSE:
            if (trim_override) begin
              if (!measure_busy && !measure_start) begin
                trim <= override_trim;
                state <= S_BAND;
              end
            end else if (measure_done) begin
              if (coarse_pass) begin
                code <= trial;
                pass_count <= fb_edges;
              end else
                fail_count <= fb_edges;
              if (bit_index != 0) begin
                bit_index <= bit_index - 1'b1;
                trim <= coarse_code | next_bit;
                measure_start <= 1'b1;
              end else if (coarse_code == 0) begin
                state <= S_COARSE_ZERO;
                trim <= '0;
                measure_start <= 1'b1;
              end else begin
                if (coarse_code != 5'd31 && distance(coarse_fail_count, target_count) < distance(coarse_pass_count, target_count))
                  trim <= coarse_code + 1'b1;
                else
                  trim <= coarse_code;
                state <= S_BAND;
              end
            end

          S_COARSE_ZERO:
            if (measure_done) begin
              if (fb_edges <= target_count && distance(fail_count, target_count) < distance(fb_edges, target_count))
                trim <= 5'd1;
              else
                trim <= 5'd0;
              state <= S_BAND;
            end

          // Band: the slowest band whose prescaler count still reaches the window, then the nearer
          // of it and the next slower one. Beyond band 7 or band 0 that end band is taken within its
          // reach, with vctrl preset toward the window's edge, and beyond the reach calibration fails.
          // Band 7 counting exactly the window is on target and keeps VDD/2.
          S_BAND:
            if (!inj_en) begin
              inj_en <= 1'b1;
              code <= '0;
              bit_index <= 3'd2;
              if (band_override) begin
                band <= override_band;
                start_anchor(trim, 1'b0);
              end else begin
                band <= 3'd4;
                measure_start <= 1'b1;
                measure_length <= count_window;
              end
            end else if (measure_done) begin
              if (band_pass) begin
                code <= trial;
                pass_count <= pre_edges;
              end else
                fail_count <= pre_edges;
              if (bit_index != 0) begin
                bit_index <= bit_index - 1'b1;
                band <= band_code[2:0] | next_bit[2:0];
                measure_start <= 1'b1;
              end else if (band_code == 0) begin
                state <= S_BAND_ZERO;
                band <= '0;
                measure_start <= 1'b1;
              end else if (band_code == 5'd7) begin
                if (pre_edges == window_count) begin
                  band <= 3'd7;
                  start_anchor(trim, 1'b0);
                end else if (end_within)
                  start_end(1'b0);
                else
                  fail(CAUSE_BAND);
              end else begin
                if (window_count - band_fail_count < band_pass_count - window_count)
                  band <= band_code[2:0] + 1'b1;
                else
                  band <= band_code[2:0];
                start_anchor(trim, 1'b0);
              end
            end

          S_BAND_ZERO:
            if (measure_done) begin
              if (!band_pass) begin
                if (end_within)
                  start_end(1'b1);
                else
                  fail(CAUSE_BAND);
              end else begin
                band <= window_count - fail_count < pre_edges - window_count ? 3'd1 : 3'd0;
                start_anchor(trim, 1'b0);
              end
            end

          // The edge preset charges Cz through R1 and the preset's own resistance, about the time
          // constant that SETTLE_WAIT covers for the filter's zero, so the same wait is used here
          S_EDGE:
            if (timer != 0)
              timer <= timer - 1'b1;
            else
              start_anchor(trim, 1'b0);

          // Anchor: the first code, then its neighbours on alternate sides, until one locks. The first
          // search runs with vctrl preset, and one after a slip in acquire with vctrl held.
          S_ANCHOR:
            if (slip_ready || anchor_skip) begin
              anchor_skip <= 1'b0;
              if (slip_ok) begin
                anchor <= trim;
                state <= S_ACQUIRE;
              end else if (!anchor_left)
                fail(CAUSE_NO_CODE);
              else begin
                anchor_distance <= anchor_next_distance;
                anchor_above <= anchor_next_above;
                slip(anchor_code);
              end
            end

          // Acquire: the loop runs until two windows in a row in which fb agrees with ref and the running
          // difference of pre and fb moves by at most one. A slip holds the pump off and anchors again.
          S_ACQUIRE:
            if (!sequencer_cp_en) begin
              preset <= 1'b0;
              preset_high <= 1'b0;
              preset_low <= 1'b0;
              preset_half <= 1'b0;
              sequencer_cp_en <= 1'b1;
              tries <= '0;
              good_windows <= '0;
              baseline <= running;
              window_bad <= 1'b0;
              measure_start <= 1'b1;
              measure_length <= 10'(LOCK_WINDOW);
            end else if (!drift_small && !trim_override)
              acquire_slip();
            else begin
              if (!drift_small) window_bad <= 1'b1;
              if (measure_done) begin
                window_bad <= 1'b0;
                if (window_good && good_windows == 3'(ACQUIRE_WINDOWS - 1)) begin
                  state <= S_SETTLE;
                  timer <= settle_wait;
                end else if (window_good) begin
                  good_windows <= good_windows + 1'b1;
                  measure_start <= 1'b1;
                end else if (tries == 5'(ACQUIRE_TRIES - 1))
                  fail(CAUSE_ACQUIRE);
                else begin
                  tries <= tries + 1'b1;
                  good_windows <= '0;
                  baseline <= running;
                  measure_start <= 1'b1;
                end
              end
            end

          // A fixed wait lets the filter's zero settle before the pump is held off. A slip here counts
          // as one in acquire.
          S_SETTLE:
            if (!drift_small && !trim_override)
              acquire_slip();
            else if (!drift_small) begin
              state <= S_ACQUIRE;
              good_windows <= '0;
              baseline <= running;
              window_bad <= 1'b0;
              measure_start <= 1'b1;
            end else if (timer != 0)
              timer <= timer - 1'b1;
            else if (trim_override)
              state <= S_PLACE;
            else begin
              sequencer_cp_en <= 1'b0;
              if (anchor == 0) begin
                window_low <= '0;
                fail(CAUSE_CODE_END);
              end else begin
                state <= S_FINE_LOW;
                slip(anchor - 1'b1);
              end
            end

          // Fine trim: each end one code at a time outward from the anchor, up to the first code that fails
          S_FINE_LOW:
            if (slip_ready) begin
              if (!slip_ok) begin
                window_low <= trim + 1'b1;
                if (anchor == 5'(TOP_CODE)) begin
                  window_high <= anchor;
                  fail(CAUSE_CODE_END);
                end else begin
                  state <= S_FINE_HIGH;
                  slip(anchor + 1'b1);
                end
              end else if (trim == 0) begin
                window_low <= '0;
                fail(CAUSE_CODE_END);
              end else
                slip(trim - 1'b1);
            end

          S_FINE_HIGH:
            if (slip_ready) begin
              if (!slip_ok) begin
                window_high <= trim - 1'b1;
                state <= S_PLACE;
              end else if (trim == 5'(TOP_CODE)) begin
                window_high <= trim;
                fail(CAUSE_CODE_END);
              end else
                slip(trim + 1'b1);
            end

          // Placement by frequency in the window, then the pump back on
          S_PLACE: begin
            if (!trim_override) trim <= placed;
            start_lock();
          end

          // Lock: four windows in a row in which fb agrees with ref and the running difference of
          // pre and fb has moved by at most one
          S_LOCK: begin
            if (ramp != 0) begin
              ramp <= ramp - 1'b1;
              sequencer_cp_en <= ramp[2:0] == 3'd1;
            end
            if (!drift_small) window_bad <= 1'b1;
            if (measure_done) begin
              measure_start <= 1'b1;
              window_bad <= 1'b0;
              if (window_good) begin
                if (good_windows == 3'(LOCK_WINDOWS - 1)) begin
                  state <= S_LOCKED;
                  sequencer_lock <= 1'b1;
                end else
                  good_windows <= good_windows + 1'b1;
              end else if (tries == 5'(LOCK_TRIES - 1))
                fail(CAUSE_LOCK);
              else begin
                tries <= tries + 1'b1;
                good_windows <= '0;
                baseline <= running;
              end
            end
          end

          // Locked: the same test on every window. A miss drops the flag and sets the sticky status.
          S_LOCKED: begin
            if (!drift_small) window_bad <= 1'b1;
            if (measure_done) begin
              window_bad <= 1'b0;
              if (window_good)
                measure_start <= 1'b1;
              else begin
                sequencer_lock <= 1'b0;
                sequencer_lost <= 1'b1;
                if (auto_recal)
                  restart();
                else
                  hold();
              end
            end
          end

          default: ;
        endcase
    end

  // Calibration from the coarse trim, with the loop parked again
  task automatic restart();
    state <= S_COARSE;
    band <= RESET_BAND;
    trim <= trim_override ? override_trim : RESET_TRIM;
    preset <= 1'b1;
    preset_high <= 1'b0;
    preset_low <= 1'b0;
    preset_half <= 1'b0;
    sequencer_cp_en <= 1'b0;
    inj_en <= 1'b0;
    code <= '0;
    bit_index <= 3'd4;
    acquire_slipped <= 1'b0;
    wander <= 1'b0;
    measure_start <= 1'b1;
    measure_length <= count_window;
  endtask

  // While the reference is away the sequencer restarts, or parks without AUTO_RECAL, on every cycle
  // it gets, so it resumes from there once the watchdog lets go. A failure is kept for the host.
  task automatic reference_lost();
    sequencer_lock <= 1'b0;
    sequencer_lost <= 1'b1;
    if (state != S_FAIL && state != S_HOLD) begin
      if (auto_recal)
        restart();
      else
        hold();
    end
  endtask

  // Pump off, vctrl preset, prescaler off
  task automatic park();
    preset <= 1'b1;
    preset_high <= 1'b0;
    preset_low <= 1'b0;
    preset_half <= 1'b0;
    sequencer_cp_en <= 1'b0;
    pre_en <= 1'b0;
  endtask

  // Without AUTO_RECAL a loss of lock parks the loop as a failure does, because the divider may have
  // left its range and then reverses the loop's sign. Band, trim and inj_en are kept for the host.
  task automatic hold();
    state <= S_HOLD;
    park();
  endtask

  task automatic fail(input logic [2:0] reason);
    state <= S_FAIL;
    cause <= reason;
    cal_fail <= 1'b1;
    sequencer_lock <= 1'b0;
    park();
  endtask

  // An end band beyond the target, with vctrl preset toward the window's edge on the target's side. A
  // whole edge for a target just beyond the band would leave the ring nearly its whole reach beyond the
  // target on the other side, so a near count keeps VDD/2 and a middle one takes half the edge.
  task automatic start_end(input logic high);
    band <= high ? 3'd0 : 3'd7;
    if (end_near)
      start_anchor(trim, 1'b0);
    else begin
      preset_high <= high;
      preset_low <= !high;
      preset_half <= end_half;
      state <= S_EDGE;
      timer <= settle_wait;
    end
  endtask

  // Anchor search from first, which a held trim skips. With slipped set, first is taken as failed
  // without a test.
  task automatic start_anchor(input logic [4:0] first, input logic slipped);
    if (trim_override)
      state <= S_ACQUIRE;
    else begin
      state <= S_ANCHOR;
      origin <= first;
      anchor_distance <= '0;
      anchor_above <= 1'b1;
      anchor_skip <= slipped;
      if (!slipped) slip(first);
    end
  endtask

  // A slip in acquire holds the pump off where vctrl is and anchors again around the code in use, once.
  // That code is not tested again, because a code near its lock edge slips on the pump's first pulses
  // while vctrl, held, stays near the preset, where the code would lock and be chosen again.
  task automatic acquire_slip();
    sequencer_cp_en <= 1'b0;
    if (acquire_slipped)
      fail(CAUSE_ACQUIRE);
    else begin
      acquire_slipped <= 1'b1;
      start_anchor(trim, 1'b1);
    end
  endtask

  task automatic slip(input logic [4:0] value);
    trim <= value;
    slip_request <= next_request;
    slip_waiting <= 1'b1;
    timer <= 12'(SLIP_TIMEOUT);
  endtask

  // The pump comes back for one cycle in eight at first. fb's phase to ref is arbitrary after the
  // fine trim, and at full rate the detector's pulses pile up on Cp and kick the ring past the
  // divider's lock edge.
  task automatic start_lock();
    state <= S_LOCK;
    sequencer_cp_en <= 1'b1;
    ramp <= 9'(RAMP_CYCLES - 1);
    tries <= '0;
    good_windows <= '0;
    baseline <= running;
    window_bad <= 1'b0;
    measure_start <= 1'b1;
    measure_length <= 10'(LOCK_WINDOW);
  endtask

  function automatic logic [EDGE_BITS-1:0] distance(input logic [EDGE_BITS-1:0] value, input logic [EDGE_BITS-1:0] target);
    return value > target ? value - target : target - value;
  endfunction

endmodule
