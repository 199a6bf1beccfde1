`timescale 1ns / 1ps

module cal_sar_tb;

  localparam real PERIOD_NS = 50.0;
  localparam real LSB_MV = 0.86;         // trim DAC step at the IF, 54 mV over 63 codes at tt
  localparam real REGENERATION_NS = 3.0; // comparator decision after the rising edge
  localparam real SETTLE_NS = 10.0;      // outputs are read this long after a falling edge
  localparam int FULL_SCALE = 63;

  logic       CLK = 1'b1;
  logic       RST_N = 1'b1;
  logic       CAL_EN = 1'b0;
  logic       CMP = 1'b0;
  logic [6:0] TRIM;
  logic       CAL_DONE;
  logic       CMP_EN;

  real offset_mv = 0.0;      // imposed IF offset, IFP minus IFN
  real comparator_mv = 0.0;  // input-referred comparator offset
  int  failures = 0;
  int  decisions = 0;
  int  calibrations = 0;

  real comparator_values[3] = '{0.0, 1.7, -2.3};
  real far_values[6] = '{-200.0, -100.0, -54.4, 54.4, 100.0, 200.0};

  cal_sar dut (.*);

  always #(PERIOD_NS / 2) CLK = ~CLK;

  // OFFSET LOOP MODEL
  // A set sign bit steers the DAC current so that it pulls a positive offset down.
  function automatic real trim_mv(input logic [6:0] code);
    real magnitude;
    magnitude = code[5:0] * LSB_MV;
    return code[6] ? -magnitude : magnitude;
  endfunction

  function automatic logic decide(input real offset, input real comparator, input logic [6:0] code);
    return (offset + trim_mv(code) + comparator) > 0.0;
  endfunction

  // The comparator samples at the rising edge and its latch output follows after the regeneration time.
  always @(posedge CLK) begin
    if (CMP_EN === 1'b1) begin
      decisions++;
      CMP <= #(REGENERATION_NS) decide(offset_mv, comparator_mv, TRIM);
    end else if (CMP_EN !== 1'b0 && RST_N === 1'b1) begin
      check(1'b0, "CMP_EN is unknown at a rising edge");
    end
  end

  // REFERENCE SEARCH
  function automatic logic [6:0] expected_code(input real offset, input real comparator);
    logic       sign;
    logic [5:0] magnitude;
    logic [5:0] trial;
    sign = decide(offset, comparator, 7'd0);
    magnitude = 6'd0;
    for (int bit_index = 5; bit_index >= 0; bit_index--) begin
      trial = magnitude | (6'd1 << bit_index);
      if (decide(offset, comparator, {sign, trial}) == sign) magnitude = trial;
    end
    return {sign, magnitude};
  endfunction

  // CHECKS
  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      if (failures <= 30) $display("FAIL at %t: %s", $time, message);
    end
  endtask

  // The comparator clock gate and the DAC see these outputs, so they may move only while CLK is low.
  always @(CMP_EN or TRIM or CAL_DONE) begin
    if (RST_N === 1'b1 && CLK !== 1'b0) check(1'b0, "an output moved while CLK was high");
  end

  task automatic expect_reset(input string where);
    check(TRIM === 7'd0 && CAL_DONE === 1'b0 && CMP_EN === 1'b0,
          $sformatf("%s: TRIM %b CAL_DONE %b CMP_EN %b, expected all low", where, TRIM, CAL_DONE, CMP_EN));
  endtask

  // Reset is asserted and released in the high phase, away from the falling edge. CAL_EN is
  // dropped first, because the search starts on a high level in the first clock after reset.
  task automatic reset_pulse();
    @(posedge CLK);
    CAL_EN = 1'b0;
    #5 RST_N = 1'b0;
    #8 expect_reset("in reset");
    @(posedge CLK);
    #5 RST_N = 1'b1;
  endtask

  task automatic hold_clocks(input int count, input logic [6:0] code, input string where);
    repeat (count) begin
      @(negedge CLK);
      #(SETTLE_NS);
      check(TRIM === code && CAL_DONE === 1'b1 && CMP_EN === 1'b0,
            $sformatf("%s: TRIM %b CAL_DONE %b CMP_EN %b, expected %b 1 0", where, TRIM, CAL_DONE, CMP_EN, code));
    end
  endtask

  // CALIBRATION RUN
  // CAL_EN is raised in the high phase. With pulse set it falls again after the falling edge that
  // samples it, otherwise it stays high. Clocks are counted from that edge to the one that raises CAL_DONE.
  task automatic calibrate(input real offset, input real comparator, input bit pulse, input bit toggle);
    int         clocks;
    logic [6:0] expected;
    real        seen_mv;
    string      label;

    offset_mv = offset;
    comparator_mv = comparator;
    seen_mv = offset + comparator;
    expected = expected_code(offset, comparator);
    label = $sformatf("offset %.2f mV, comparator %.2f mV", offset, comparator);
    calibrations++;

    @(posedge CLK);
    check(CMP_EN === 1'b0 && CAL_DONE === 1'b0, $sformatf("%s: CMP_EN or CAL_DONE high before the start", label));
    #5 CAL_EN = 1'b1;
    decisions = 0;
    clocks = 0;
    while (clocks < 12) begin
      @(negedge CLK);
      clocks++;
      #(SETTLE_NS);
      if (pulse) CAL_EN = 1'b0;
      if (toggle) CAL_EN = clocks[0];
      if (CAL_DONE === 1'b1) break;
      check(CMP_EN === 1'b1, $sformatf("%s: CMP_EN low at clock %0d of the search", label, clocks));
      check(CAL_DONE === 1'b0, $sformatf("%s: CAL_DONE unknown at clock %0d", label, clocks));
    end

    check(clocks == 8, $sformatf("%s: CAL_DONE after %0d clocks", label, clocks));
    check(CMP_EN === 1'b0, $sformatf("%s: CMP_EN still high with CAL_DONE", label));
    check(decisions == 7, $sformatf("%s: %0d comparator decisions", label, decisions));
    check(TRIM === expected, $sformatf("%s: code %b, expected %b", label, TRIM, expected));

    // Inside the range the loop must leave less than one step at the comparator; beyond it the
    // code must rest at full scale, with the sign that opposes the offset.
    if (seen_mv > FULL_SCALE * LSB_MV || seen_mv < -FULL_SCALE * LSB_MV)
      check(TRIM === {seen_mv > 0.0, 6'd63}, $sformatf("%s: code %b beyond the range", label, TRIM));
    else
      check(seen_mv + trim_mv(TRIM) <= LSB_MV + 1e-6 && seen_mv + trim_mv(TRIM) >= -LSB_MV - 1e-6,
            $sformatf("%s: %.2f mV left at the comparator", label, seen_mv + trim_mv(TRIM)));
  endtask

  // CASES
  initial begin
    logic [6:0] held;

    $timeformat(-9, 1, " ns", 12);
    #1 RST_N = 1'b0;
    #8 expect_reset("at the start");
    #20 RST_N = 1'b1;

    // Offsets across the range and beyond it, each way, with three comparator offsets
    foreach (comparator_values[index]) begin
      for (int step = -216; step <= 216; step++) begin
        reset_pulse();
        calibrate(step * 0.37, comparator_values[index], 1'b0, 1'b0);
      end
      foreach (far_values[far]) begin
        reset_pulse();
        calibrate(far_values[far], comparator_values[index], 1'b0, 1'b0);
      end
    end

    // CAL_EN held high after CAL_DONE, with the offset moved far away
    reset_pulse();
    calibrate(12.3, 0.0, 1'b0, 1'b0);
    held = TRIM;
    offset_mv = -40.0;
    hold_clocks(20, held, "CAL_EN held high");
    check(decisions == 7, "the comparator fired after CAL_DONE with CAL_EN held high");

    // CAL_EN raised again after CAL_DONE
    @(posedge CLK);
    #5 CAL_EN = 1'b0;
    hold_clocks(3, held, "CAL_EN low after CAL_DONE");
    @(posedge CLK);
    #5 CAL_EN = 1'b1;
    hold_clocks(5, held, "CAL_EN raised again");
    @(posedge CLK);
    #5 CAL_EN = 1'b0;
    hold_clocks(3, held, "CAL_EN dropped again");
    check(decisions == 7, "the comparator fired after CAL_DONE when CAL_EN rose again");

    // CAL_EN pulsed over one falling edge, and toggled during the search
    reset_pulse();
    calibrate(-23.4, 1.1, 1'b1, 1'b0);
    hold_clocks(5, TRIM, "after a one-clock CAL_EN pulse");
    reset_pulse();
    calibrate(31.7, -0.6, 1'b0, 1'b1);

    // A pulse that covers no falling edge is never sampled
    reset_pulse();
    @(posedge CLK);
    #5 CAL_EN = 1'b1;
    #10 CAL_EN = 1'b0;
    repeat (3) begin
      @(negedge CLK);
      #(SETTLE_NS) expect_reset("after a CAL_EN pulse inside the high phase");
    end

    // Reset in the middle of a search, in either phase of CLK, then a clean new search
    for (int phase = 0; phase < 2; phase++) begin
      reset_pulse();
      offset_mv = 17.0;
      @(posedge CLK);
      #5 CAL_EN = 1'b1;
      repeat (3) @(negedge CLK);
      if (phase == 0) @(posedge CLK);
      #7 RST_N = 1'b0;
      #8 expect_reset($sformatf("reset in the %s phase during the search", phase == 0 ? "high" : "low"));
      CAL_EN = 1'b0;
      repeat (2) begin
        @(negedge CLK);
        #(SETTLE_NS) expect_reset("held in reset");
      end
      @(posedge CLK);
      #5 RST_N = 1'b1;
      repeat (3) begin
        @(negedge CLK);
        #(SETTLE_NS) expect_reset("idle after reset");
      end
      calibrate(-9.9, 0.4, 1'b0, 1'b0);
    end

    // Reset after CAL_DONE clears the code
    reset_pulse();
    calibrate(44.0, 0.0, 1'b0, 1'b0);
    @(posedge CLK);
    #5 RST_N = 1'b0;
    #8 expect_reset("reset after CAL_DONE");
    #20 RST_N = 1'b1;
    CAL_EN = 1'b0;

    $display("cal_sar_tb: %0d failures in %0d calibrations", failures, calibrations);
    $finish;
  end

endmodule
