// Late-cycle counter of the CBSC filter, shifted out on one scan pin in 64-cycle frames.

`timescale 1ns / 1ps

module cbsc_testmode (
  input  logic phi1,
  input  logic rst_n,     // asynchronous assert, released on phi1's fall
  input  logic test_en,
  input  logic late,      // from the core, stable at phi1's fall
  output logic scan_out
);

  // Every flop takes phi1's falling edge, so d_cosim feeds phi1 as it is and the flow times one clock.

  // RESET SYNCHRONISER
  logic reset_meta, reset_sync;

  always_ff @(negedge phi1 or negedge rst_n)
    if (!rst_n) {reset_sync, reset_meta} <= 2'b00;
    else        {reset_sync, reset_meta} <= {reset_meta, 1'b1};

  // TEST ENABLE SYNCHRONISER
  logic test_meta, test_sync;

  always_ff @(negedge phi1 or negedge reset_sync)
    if (!reset_sync) {test_sync, test_meta} <= 2'b00;
    else             {test_sync, test_meta} <= {test_meta, test_en};

  // WINDOW AND COUNT
  logic [5:0] cycle;
  logic [6:0] count;
  logic [6:0] count_next;
  logic       window_end;

  assign count_next = count + 7'(late);
  assign window_end = test_sync && cycle == 6'd63;

  always_ff @(negedge phi1 or negedge reset_sync)
    if (!reset_sync) begin
      cycle <= '0;
      count <= '0;
    end else if (!test_sync || window_end) begin
      cycle <= '0;
      count <= '0;
    end else begin
      cycle <= cycle + 6'd1;
      count <= count_next;
    end

  // FRAME SHIFTER
  // Zeros shift in behind the frame, so scan_out returns to 0 without a bit counter.
  // A window is 64 cycles and a frame 8, so a frame always ends before the next loads.
  logic [7:0] frame;

  always_ff @(negedge phi1 or negedge reset_sync)
    if (!reset_sync)     frame <= '0;
    else if (window_end) frame <= {1'b1, count_next};
    else                 frame <= {frame[6:0], 1'b0};

  assign scan_out = frame[7];

endmodule
