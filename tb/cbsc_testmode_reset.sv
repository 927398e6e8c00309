// Reset test of cbsc_testmode in Icarus.

`timescale 1ns / 1ps

module cbsc_testmode_reset;

  localparam int PERIOD = 100;
  localparam int PHI1_HIGH = 47;
  localparam int RESET_CYCLES = 3;
  localparam int ENABLED_CYCLES = 160;  // two whole windows and a partial third
  localparam int IDLE_CYCLES = 20;
  localparam int SEED = 7;

  logic phi1 = 1'b0;
  logic rst_n = 1'b0;
  logic test_en = 1'b0;
  logic late = 1'b0;
  wire  scan_out;

  logic armed = 1'b0;
  int   checks = 0;
  int   unknown = 0;
  int   seed = SEED;

  cbsc_testmode dut (.phi1, .rst_n, .test_en, .late, .scan_out);

  // CLOCK
  always begin
    #3 phi1 = 1'b1;
    #PHI1_HIGH phi1 = 1'b0;
    #(PERIOD - PHI1_HIGH - 3);
  end

  // CHECKS
  task automatic check(string where);
    checks++;
    if ($isunknown(scan_out)) begin
      unknown++;
      $display("%0d ns: scan_out is %b %s", $time, scan_out, where);
    end
  endtask

  always @(phi1)
    if (rst_n) begin
      armed = 1'b1;
      #1 check("after a phi1 edge");
    end

  always @(scan_out) if (armed && $isunknown(scan_out)) check("between edges");

  // STIMULUS
  // late is cleared at phi2's rise and set at phi2's fall, as the core drives it.
  task automatic cycle(bit enable);
    @(negedge phi1);
    #3 late = 1'b0;
    #17 test_en = enable;
    #30 late = $unsigned($random(seed)) % 3 == 0;
  endtask

  initial begin
    repeat (RESET_CYCLES) @(negedge phi1);
    #20 rst_n = 1'b1;

    repeat (ENABLED_CYCLES) cycle(1'b1);
    repeat (IDLE_CYCLES) cycle(1'b0);

    $display("reset test: %0d checks, %0d unknown", checks, unknown);
    $finish;
  end

endmodule
