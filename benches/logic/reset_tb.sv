`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD_NS = 50.0;

  logic       CLK = 1'b1;
  logic       RST_N = 1'b1;
  logic       CAL_EN = 1'b0;
  logic       CMP = 1'b0;
  logic       MODE_LOW = 1'b1;
  logic [6:0] TRIM;
  logic       CAL_DONE;
  logic       CMP_EN;

  bit armed = 1'b0;
  int unknowns = 0;
  int checks = 0;

  cal_sar dut (.*);

  always #(PERIOD_NS / 2) CLK = ~CLK;

  // Any comparator decision will do here, so CMP follows a fixed pseudo-random pattern.
  always @(posedge CLK) if (CMP_EN === 1'b1) #3 CMP = $urandom % 2;

  // CHECKS
  // Every output bit that is x or z counts, both at each sampling point and on any change.
  task automatic sample(input string where);
    logic [8:0] outputs;
    outputs = {TRIM, CAL_DONE, CMP_EN};
    checks++;
    foreach (outputs[index]) begin
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        unknowns++;
        if (unknowns <= 20) $display("UNKNOWN at %t, %s: TRIM %b CAL_DONE %b CMP_EN %b", $realtime, where, TRIM, CAL_DONE, CMP_EN);
      end
    end
  endtask

  always @(TRIM or CAL_DONE or CMP_EN) if (armed) sample("on a change");

  task automatic sample_clocks(input int count, input string where);
    repeat (count) begin
      @(negedge CLK);
      #10 sample(where);
      @(posedge CLK);
      #10 sample(where);
    end
  endtask

  // SEQUENCE
  // The registers power up unknown with reset high, and are only judged once RST_N has fallen.
  initial begin
    $timeformat(-9, 1, " ns", 12);
    repeat (2) @(posedge CLK);
    #5 RST_N = 1'b0;
    #10 armed = 1'b1;
    sample("in reset");
    sample_clocks(2, "in reset, CLK running, MODE_LOW high");
    MODE_LOW = 1'b0;
    sample_clocks(2, "in reset, MODE_LOW low");
    MODE_LOW = 1'b1;
    sample_clocks(1, "in reset, MODE_LOW high again");

    @(posedge CLK);
    #5 RST_N = 1'b1;
    sample_clocks(4, "idle after reset, MODE_LOW high");
    MODE_LOW = 1'b0;
    sample_clocks(4, "idle, MODE_LOW low");

    // MODE_LOW moved during the search and again with the code final, so it restarts twice
    @(posedge CLK);
    #5 CAL_EN = 1'b1;
    sample_clocks(4, "during a search");
    MODE_LOW = 1'b1;
    sample_clocks(14, "during and after a search restarted by MODE_LOW");
    MODE_LOW = 1'b0;
    sample_clocks(14, "during and after a restart with the code final");

    @(posedge CLK);
    #5 CAL_EN = 1'b0;
    repeat (3) @(negedge CLK);
    #7 RST_N = 1'b0;
    #10 sample("reset after CAL_DONE");
    MODE_LOW = 1'b1;
    @(posedge CLK);
    #5 RST_N = 1'b1;
    #5 CAL_EN = 1'b1;
    repeat (3) @(negedge CLK);
    #7 RST_N = 1'b0;
    #10 sample("reset during a search");
    sample_clocks(2, "in reset again, MODE_LOW high");
    MODE_LOW = 1'b0;
    sample_clocks(2, "in reset again, MODE_LOW low");

    $display("reset_tb: %0d unknown output bits in %0d samples", unknowns, checks);
    $finish;
  end

endmodule
