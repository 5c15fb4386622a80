// Divider slip test on fb's own clock.
//
// On each new request it waits SETTLE fb cycles and then watches COUNT more. pre's Gray count is
// captured on both edges of fb, and the divider is locked when, seen from at least one of the two
// edges, every one of the COUNT cycles held exactly one pre edge. A pre edge that coincides with one
// fb edge cannot sit near the other as well, so a locked divider always passes on one side, while a
// slip of one count shows on both.
//
// A count cannot see a divider that runs a pattern of unequal periods averaging a quarter of its input,
// so two taps of the ring, a quarter ring period apart, are also sampled on fb's rising edge. In a
// clean divide-by-4 fb's edges sit at one phase of the ring and the samples hold, while a pattern moves
// them. A code is wandering when both samples change within the counted cycles. The taps' transitions
// lie 0.23 to 0.27 ring cycles apart, and at most 0.52 cycles separate two transitions of one tap, so a
// pattern that moves fb's sampled phase by more than 0.52 ring cycles is caught wherever it sits, and
// one under 0.23 cycles never is. A clean code whose fb edge sits on one tap's transition toggles that
// sample with jitter, but it is then about a quarter period from the other tap's transitions.

`timescale 1ps/1ps

module elvquad_slip_test #(
  parameter int BITS = 10,
  parameter int SETTLE = 20,
  parameter int COUNT = 64
) (
  input  logic            fb,
  input  logic            rst_n,
  input  logic            ring,
  input  logic            ring90,
  input  logic [BITS-1:0] pre_gray,
  input  logic [1:0]      request,
  output logic [1:0]      done,
  output logic            locked,
  output logic            behind,
  output logic            wander
);

  // Captures of pre's count, one on each edge of fb
  logic [BITS-1:0] rise_capture, rise_sync, fall_capture, fall_sync;

  always_ff @(negedge fb or negedge rst_n)
    if (!rst_n) fall_capture <= '0;
    else fall_capture <= pre_gray;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      rise_capture <= '0;
      rise_sync <= '0;
      fall_sync <= '0;
    end else begin
      rise_capture <= pre_gray;
      rise_sync <= rise_capture;
      fall_sync <= fall_capture;
    end

  logic [BITS-1:0] rise_value, fall_value;

  elvquad_gray_decoder #(.BITS(BITS)) rise_decoder (.gray(rise_sync), .binary(rise_value));
  elvquad_gray_decoder #(.BITS(BITS)) fall_decoder (.gray(fall_sync), .binary(fall_value));

  // Ring taps on fb's rising edge, each through its own two flops
  logic ring_meta, ring_sync, ring_last, ring90_meta, ring90_sync, ring90_last;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      ring_meta <= 1'b0;
      ring_sync <= 1'b0;
      ring_last <= 1'b0;
      ring90_meta <= 1'b0;
      ring90_sync <= 1'b0;
      ring90_last <= 1'b0;
    end else begin
      ring_meta <= ring;
      ring_sync <= ring_meta;
      ring_last <= ring_sync;
      ring90_meta <= ring90;
      ring90_sync <= ring90_meta;
      ring90_last <= ring90_sync;
    end

  wire ring_moved = ring_sync != ring_last;
  wire ring90_moved = ring90_sync != ring90_last;

  // Request from the reference clock
  logic [1:0] request_meta, request_sync;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      request_meta <= '0;
      request_sync <= '0;
    end else begin
      request_meta <= request;
      request_sync <= request_meta;
    end

  // Settle, then count
  logic busy, counting;
  logic [6:0] cycle;
  logic [BITS-1:0] rise_last, fall_last, rise_start;
  logic rise_clean, fall_clean, anomaly_seen, anomaly_behind, moved_seen, moved90_seen;

  wire [BITS-1:0] rise_step = rise_value - rise_last;
  wire [BITS-1:0] fall_step = fall_value - fall_last;
  wire [BITS-1:0] total = rise_value - rise_start;
  wire rise_clean_now = rise_clean && rise_step == 1;
  wire fall_clean_now = fall_clean && fall_step == 1;
  wire first_behind = anomaly_seen ? anomaly_behind : rise_step != 0;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      busy <= 1'b0;
      counting <= 1'b0;
      cycle <= '0;
      rise_last <= '0;
      fall_last <= '0;
      rise_start <= '0;
      rise_clean <= 1'b0;
      fall_clean <= 1'b0;
      anomaly_seen <= 1'b0;
      anomaly_behind <= 1'b0;
      moved_seen <= 1'b0;
      moved90_seen <= 1'b0;
      done <= '0;
      locked <= 1'b0;
      behind <= 1'b0;
      wander <= 1'b0;
    end else begin
      rise_last <= rise_value;
      fall_last <= fall_value;

      if (!busy) begin
        if (request_sync != done) begin
          busy <= 1'b1;
          counting <= 1'b0;
          cycle <= '0;
        end
      end else if (!counting) begin
        if (cycle == 7'(SETTLE - 1)) begin
          counting <= 1'b1;
          cycle <= '0;
          rise_start <= rise_value;
          rise_clean <= 1'b1;
          fall_clean <= 1'b1;
          anomaly_seen <= 1'b0;
          moved_seen <= 1'b0;
          moved90_seen <= 1'b0;
        end else
          cycle <= cycle + 1'b1;
      end else begin
        rise_clean <= rise_clean_now;
        fall_clean <= fall_clean_now;
        if (ring_moved) moved_seen <= 1'b1;
        if (ring90_moved) moved90_seen <= 1'b1;
        if (!anomaly_seen && rise_step != 1) begin
          anomaly_seen <= 1'b1;
          anomaly_behind <= rise_step != 0;
        end

        if (cycle == 7'(COUNT - 1)) begin
          busy <= 1'b0;
          done <= request_sync;
          locked <= rise_clean_now || fall_clean_now;
          behind <= !(rise_clean_now || fall_clean_now) && (total > BITS'(COUNT) || (total == BITS'(COUNT) && first_behind));
          wander <= (moved_seen || ring_moved) && (moved90_seen || ring90_moved);
        end else
          cycle <= cycle + 1'b1;
      end
    end

endmodule
