`timescale 1ns / 1ps

module cal_sar_tb;

  localparam real PERIOD_NS = 50.0;
  localparam real REGENERATION_NS = 3.0; // comparator decision after the rising edge
  localparam real SETTLE_NS = 10.0;      // outputs are read this long after a falling edge
  localparam real CHECK_NS = 9.0;        // the monitor reads ahead of the cases, which act at SETTLE_NS
  localparam real CHANGE_NS = 15.0;      // a pin moved in the low phase moves this long after the falling edge
  localparam int FULL_SCALE = 63;
  localparam int SEARCH_EDGES = 8;       // falling edges from the start edge to CAL_DONE, both counted

  logic       CLK = 1'b1;
  logic       RST_N = 1'b1;
  logic       CAL_EN = 1'b0;
  logic       CMP = 1'b0;
  logic       MODE_LOW = 1'b0;
  logic [6:0] TRIM;
  logic       CAL_DONE;
  logic       CMP_EN;
  bit         clock_stopped = 1'b0;  // CLK holds its level while set

  real lsb_mv[2] = '{0.86, 1.6};     // trim DAC step at the IF in the high and the low mode
  real offset_mv[2] = '{0.0, 0.0};  // imposed IF offset in each mode, IFP minus IFN
  real comparator_mv = 0.0;         // input-referred comparator offset
  int  failures = 0;
  int  decisions = 0;
  int  calibrations = 0;

  real comparator_values[3] = '{0.0, 1.7, -2.3};
  real far_values[6] = '{-200.0, -100.0, -54.4, 54.4, 100.0, 200.0};
  real far_values_low[6] = '{-250.0, -150.0, -101.5, 101.5, 150.0, 250.0};

  cal_sar dut (.*);

  always #(PERIOD_NS / 2) if (!clock_stopped) CLK = ~CLK;

  // OFFSET LOOP MODEL
  // A set sign bit steers the DAC current so that it pulls a positive offset down. The analog
  // blocks follow MODE_LOW at once, so the offset and the step are those of the pin's present level.
  function automatic real trim_mv(input logic [6:0] code, input logic mode);
    real magnitude;
    magnitude = code[5:0] * lsb_mv[mode];
    return code[6] ? -magnitude : magnitude;
  endfunction

  function automatic logic decide(input real offset, input real comparator, input logic [6:0] code, input logic mode);
    return (offset + trim_mv(code, mode) + comparator) > 0.0;
  endfunction

  // REFERENCE SEARCH
  function automatic logic [6:0] expected_code(input real offset, input real comparator, input logic mode);
    logic       sign;
    logic [5:0] magnitude;
    logic [5:0] trial;
    sign = decide(offset, comparator, 7'd0, mode);
    magnitude = 6'd0;
    for (int bit_index = 5; bit_index >= 0; bit_index--) begin
      trial = magnitude | (6'd1 << bit_index);
      if (decide(offset, comparator, {sign, trial}, mode) == sign) magnitude = trial;
    end
    return {sign, magnitude};
  endfunction

  // REFERENCE MONITOR
  // Each falling edge is checked against a model of the search and of the stored mode, which
  // RST_N clears and every falling edge loads from MODE_LOW.
  logic       mode_seen = 1'b0;
  bit         started = 1'b0;       // a search has started since reset
  int         search_edge = 0;      // falling edges of the present search, its start or restart edge being 1
  int         search_decisions = 0;
  logic       search_mode;          // MODE_LOW at the first decision of the present search
  bit         mixed = 1'b0;         // a later decision of the present search was taken in the other mode
  logic [6:0] final_code;
  int         restarts = 0;
  realtime    restart_time = 0;
  bit         reset_since_edge = 1'b0;

  task automatic clear_reference();
    mode_seen = 1'b0;
    started = 1'b0;
    search_edge = 0;
  endtask

  always @(negedge RST_N) begin
    clear_reference();
    reset_since_edge = 1'b1;
  end

  always @(negedge CLK) begin
    bit restart;
    bit start;
    if (RST_N !== 1'b1) begin
      clear_reference();
    end else begin
      restart = started && MODE_LOW !== mode_seen;
      start = !started && CAL_EN === 1'b1;
      mode_seen = MODE_LOW;
      if (restart) begin
        restarts++;
        restart_time = $realtime;
      end
      if (restart || start) begin
        started = 1'b1;
        search_edge = 1;
        search_decisions = 0;
        mixed = 1'b0;
      end else if (started) begin
        search_edge++;
      end
      reset_since_edge = 1'b0;
      #(CHECK_NS);
      if (!reset_since_edge && RST_N === 1'b1) check_edge();
    end
  end

  task automatic check_edge();
    logic [6:0] expected;
    string      where;
    where = $sformatf("edge %0d of a search, %s mode", search_edge, low_or_high(MODE_LOW));
    if (search_decisions > 0) expected = expected_code(offset_mv[search_mode], comparator_mv, search_mode);
    if (!started) begin
      check(TRIM === 7'd0 && CAL_DONE === 1'b0 && CMP_EN === 1'b0,
            $sformatf("idle: TRIM %b CAL_DONE %b CMP_EN %b, expected all low", TRIM, CAL_DONE, CMP_EN));
    end else if (search_edge == 1) begin
      check(TRIM === 7'd0 && CAL_DONE === 1'b0 && CMP_EN === 1'b1,
            $sformatf("%s: TRIM %b CAL_DONE %b CMP_EN %b, expected 0 0 1", where, TRIM, CAL_DONE, CMP_EN));
    end else if (search_edge < SEARCH_EDGES) begin
      check(CAL_DONE === 1'b0 && CMP_EN === 1'b1, $sformatf("%s: CAL_DONE %b CMP_EN %b, expected 0 1", where, CAL_DONE, CMP_EN));
      if (search_edge == 2 && !mixed)
        check(TRIM === {expected[6], 6'b100000}, $sformatf("%s: TRIM %b, expected the sign and the MSB", where, TRIM));
    end else if (search_edge == SEARCH_EDGES) begin
      check(CAL_DONE === 1'b1 && CMP_EN === 1'b0, $sformatf("%s: CAL_DONE %b CMP_EN %b, expected 1 0", where, CAL_DONE, CMP_EN));
      check(search_decisions == 7, $sformatf("%s: %0d comparator decisions", where, search_decisions));
      if (!mixed) begin
        calibrations++;
        check(TRIM === expected, $sformatf("%s: code %b, expected %b", where, TRIM, expected));
      end
      final_code = TRIM;
    end else begin
      check(TRIM === final_code && CAL_DONE === 1'b1 && CMP_EN === 1'b0,
            $sformatf("%s: TRIM %b CAL_DONE %b CMP_EN %b, expected the code held", where, TRIM, CAL_DONE, CMP_EN));
    end
  endtask

  // COMPARATOR
  // It samples at the rising edge and its latch output follows after the regeneration time.
  always @(posedge CLK) begin
    if (CMP_EN === 1'b1) begin
      decisions++;
      if (search_decisions == 0) search_mode = MODE_LOW;
      else if (MODE_LOW !== search_mode) mixed = 1'b1;
      search_decisions++;
      CMP <= #(REGENERATION_NS) decide(offset_mv[MODE_LOW], comparator_mv, TRIM, MODE_LOW);
    end else if (CMP_EN !== 1'b0 && RST_N === 1'b1) begin
      check(1'b0, "CMP_EN is unknown at a rising edge");
    end
  end

  // CHECKS
  function automatic string low_or_high(input logic low);
    if (low) return "low";
    return "high";
  endfunction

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
    real        step_mv;
    logic       mode;
    string      label;

    mode = MODE_LOW;
    step_mv = lsb_mv[mode];
    offset_mv[mode] = offset;
    comparator_mv = comparator;
    seen_mv = offset + comparator;
    expected = expected_code(offset, comparator, mode);
    label = $sformatf("offset %.2f mV, comparator %.2f mV, %s mode", offset, comparator, low_or_high(mode));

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
    if (seen_mv > FULL_SCALE * step_mv || seen_mv < -FULL_SCALE * step_mv)
      check(TRIM === {seen_mv > 0.0, 6'd63}, $sformatf("%s: code %b beyond the range", label, TRIM));
    else
      check(seen_mv + trim_mv(TRIM, mode) <= step_mv + 1e-6 && seen_mv + trim_mv(TRIM, mode) >= -step_mv - 1e-6,
            $sformatf("%s: %.2f mV left at the comparator", label, seen_mv + trim_mv(TRIM, mode)));
  endtask

  // MODE CHANGES
  // Reset with MODE_LOW already at its level
  task automatic reset_in_mode(input logic mode);
    MODE_LOW = mode;
    reset_pulse();
  endtask

  // CAL_EN is raised in the high phase, and the next falling edge starts the search.
  task automatic start_search();
    @(posedge CLK);
    #5 CAL_EN = 1'b1;
  endtask

  // MODE_LOW moves 5 ns into the high phase, or CHANGE_NS into the low phase.
  task automatic move_mode(input logic mode, input bit low_phase, output realtime moved);
    if (low_phase) begin
      @(negedge CLK);
      #(CHANGE_NS) MODE_LOW = mode;
    end else begin
      @(posedge CLK);
      #5 MODE_LOW = mode;
    end
    moved = $realtime;
  endtask

  // Back and forth within one clock, either inside the high phase or over one falling edge
  task automatic pulse_mode(input bit over_edge, output realtime moved);
    @(posedge CLK);
    if (over_edge) begin
      #15 MODE_LOW = ~MODE_LOW;
      @(negedge CLK);
      #(CHANGE_NS) MODE_LOW = ~MODE_LOW;
    end else begin
      #5 MODE_LOW = ~MODE_LOW;
      #10 MODE_LOW = ~MODE_LOW;
    end
    moved = $realtime;
  endtask

  // Follows at least four falling edges, and on until the search has ended and held its code for two
  // edges, then checks the restarts since first_restart and the code against the reference for the
  // mode at the end. The last restart must come on the first falling edge after the pin last moved.
  task automatic finish_search(input string label, input int first_restart, input int expected_restarts, input realtime moved);
    int         clocks;
    logic [6:0] expected;
    clocks = 0;
    while ((clocks < 4 || !(started && search_edge >= SEARCH_EDGES + 2)) && clocks < 40) begin
      @(negedge CLK);
      #(SETTLE_NS);
      clocks++;
    end
    expected = expected_code(offset_mv[MODE_LOW], comparator_mv, MODE_LOW);
    check(clocks < 40, $sformatf("%s: no CAL_DONE", label));
    check(restarts - first_restart == expected_restarts,
          $sformatf("%s: %0d restarts, expected %0d", label, restarts - first_restart, expected_restarts));
    if (expected_restarts > 0)
      check(restart_time > moved && restart_time - moved < PERIOD_NS,
            $sformatf("%s: restart %.1f ns after MODE_LOW moved", label, restart_time - moved));
    check(TRIM === expected && CAL_DONE === 1'b1 && CMP_EN === 1'b0,
          $sformatf("%s: TRIM %b CAL_DONE %b CMP_EN %b, expected %b 1 0", label, TRIM, CAL_DONE, CMP_EN, expected));
  endtask

  // The search is started in from_mode and the pin moved so that cal_sar sees the change on
  // restart_edge, the start edge being 1. A change seen on the start edge itself starts the search
  // in the new mode with no restart. CAL_EN stays high from the high mode and falls after the
  // start edge from the low mode.
  task automatic change_in_search(input int restart_edge, input logic from_mode, input bit low_phase);
    int      first_restart;
    realtime moved;
    string   label;

    label = $sformatf("MODE_LOW %b to %b in the %s phase, seen on edge %0d", from_mode, !from_mode,
                      low_or_high(low_phase), restart_edge);
    offset_mv = '{-21.3, 33.8};
    comparator_mv = 0.9;
    reset_in_mode(from_mode);
    first_restart = restarts;

    // Edges are counted as the start edge is, and edge 0 is an idle edge.
    for (int edge_index = 0; edge_index <= restart_edge || edge_index <= 2; edge_index++) begin
      if (low_phase && edge_index == restart_edge) begin
        #(CHANGE_NS) MODE_LOW = !from_mode;
        moved = $realtime;
      end
      @(posedge CLK);
      #5;
      if (edge_index == 1) CAL_EN = 1'b1;
      if (edge_index == 2 && from_mode) CAL_EN = 1'b0;
      if (!low_phase && edge_index == restart_edge) begin
        MODE_LOW = !from_mode;
        moved = $realtime;
      end
      @(negedge CLK);
    end
    finish_search(label, first_restart, restart_edge > 1 ? 1 : 0, moved);
    CAL_EN = 1'b0;
  endtask

  // CASES
  initial begin
    logic [6:0] held;
    int         first_restart;
    realtime    moved;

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
    offset_mv[0] = -40.0;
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
      offset_mv[0] = 17.0;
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

    // Offsets across the range and beyond it in the low mode, whose full scale is 100.8 mV
    foreach (comparator_values[index]) begin
      for (int step = -200; step <= 200; step++) begin
        reset_in_mode(1'b1);
        calibrate(step * 0.59, comparator_values[index], 1'b0, 1'b0);
      end
      foreach (far_values_low[far]) begin
        reset_in_mode(1'b1);
        calibrate(far_values_low[far], comparator_values[index], 1'b0, 1'b0);
      end
    end

    // MODE_LOW moved in IDLE before any CAL_EN, in either phase and over one edge: nothing starts,
    // and the search that follows sees no change
    reset_in_mode(1'b0);
    first_restart = restarts;
    move_mode(1'b1, 1'b0, moved);
    repeat (4) @(negedge CLK);
    move_mode(1'b0, 1'b1, moved);
    repeat (4) @(negedge CLK);
    pulse_mode(1'b1, moved);
    repeat (4) @(negedge CLK);
    move_mode(1'b1, 1'b1, moved);
    repeat (4) @(negedge CLK);
    #(SETTLE_NS) expect_reset("MODE_LOW moved before any CAL_EN");
    calibrate(19.4, -1.2, 1'b0, 1'b0);
    check(restarts == first_restart, "a restart after MODE_LOW moved before any CAL_EN");

    // MODE_LOW moved while RST_N is low, then left high: nothing starts, and after three idle edges
    // a search runs in the low mode with no restart
    @(posedge CLK);
    CAL_EN = 1'b0;
    #5 RST_N = 1'b0;
    MODE_LOW = 1'b0;
    @(negedge CLK);
    #(CHANGE_NS) MODE_LOW = 1'b1;
    @(negedge CLK);
    #(CHANGE_NS) MODE_LOW = 1'b0;
    @(posedge CLK);
    #5 MODE_LOW = 1'b1;
    #8 expect_reset("MODE_LOW moved in reset");
    @(posedge CLK);
    #5 RST_N = 1'b1;
    repeat (3) begin
      @(negedge CLK);
      #(SETTLE_NS) expect_reset("idle after reset with MODE_LOW high");
    end
    first_restart = restarts;
    calibrate(-28.8, 0.3, 1'b0, 1'b0);
    check(restarts == first_restart, "a restart after reset with MODE_LOW high");

    // A search started on each of the first four falling edges after reset, in either mode, with no
    // restart. For the first edge CAL_EN is already high when RST_N rises.
    offset_mv = '{14.6, -52.7};
    comparator_mv = 0.8;
    for (int mode = 1; mode >= 0; mode--) begin
      for (int start_edge = 1; start_edge <= 4; start_edge++) begin
        @(posedge CLK);
        CAL_EN = 1'b0;
        MODE_LOW = mode[0];
        #5 RST_N = 1'b0;
        @(posedge CLK);
        if (start_edge == 1) CAL_EN = 1'b1;
        #5 RST_N = 1'b1;
        if (start_edge > 1) begin
          repeat (start_edge - 1) @(posedge CLK);
          #5 CAL_EN = 1'b1;
        end
        first_restart = restarts;
        finish_search($sformatf("CAL_EN first sampled on edge %0d after reset, %s mode", start_edge, low_or_high(mode[0])),
                      first_restart, 0, moved);
        CAL_EN = 1'b0;
      end
    end

    // MODE_LOW moved with the code final, high to low in the high phase, back in the low phase
    reset_in_mode(1'b0);
    offset_mv[1] = -37.5;
    calibrate(12.9, 0.6, 1'b0, 1'b0);
    hold_clocks(2, TRIM, "before the mode moves");
    first_restart = restarts;
    move_mode(1'b1, 1'b0, moved);
    finish_search("high to low with the code final", first_restart, 1, moved);
    first_restart = restarts;
    move_mode(1'b0, 1'b1, moved);
    finish_search("low to high with the code final", first_restart, 1, moved);
    CAL_EN = 1'b0;

    // CLK stopped after CAL_DONE, high and then low, and MODE_LOW moved while it is stopped. The code
    // and CAL_DONE hold until the first falling edge once CLK runs again, which restarts the search.
    for (int stop_level = 1; stop_level >= 0; stop_level--) begin
      held = TRIM;
      if (stop_level) @(posedge CLK);
      else @(negedge CLK);
      clock_stopped = 1'b1;
      first_restart = restarts;
      #107 MODE_LOW = ~MODE_LOW;
      #200 check(TRIM === held && CAL_DONE === 1'b1 && CMP_EN === 1'b0 && restarts == first_restart,
                 $sformatf("MODE_LOW moved with CLK stopped %s: TRIM %b CAL_DONE %b CMP_EN %b, expected %b 1 0",
                           stop_level ? "high" : "low", TRIM, CAL_DONE, CMP_EN, held));
      clock_stopped = 1'b0;
      moved = $realtime;
      finish_search($sformatf("CLK run again after it stopped %s", stop_level ? "high" : "low"), first_restart, 1, moved);
    end

    // MODE_LOW moved during a search, seen on each of its edges and on the two after CAL_DONE
    for (int restart_edge = 1; restart_edge <= SEARCH_EDGES + 2; restart_edge++)
      for (int from_mode = 0; from_mode < 2; from_mode++)
        for (int low_phase = 0; low_phase < 2; low_phase++)
          change_in_search(restart_edge, from_mode[0], low_phase[0]);

    // Back and forth within one clock. Inside the high phase no falling edge sees it, and over one
    // falling edge it restarts the search twice, ending in the mode it started from.
    offset_mv = '{47.2, -88.0};
    comparator_mv = -0.4;
    for (int from_mode = 0; from_mode < 2; from_mode++) begin
      reset_in_mode(from_mode[0]);
      first_restart = restarts;
      start_search();
      repeat (3) @(negedge CLK);
      pulse_mode(1'b0, moved);
      finish_search("a pulse inside the high phase during a search", first_restart, 0, moved);
      pulse_mode(1'b0, moved);
      finish_search("a pulse inside the high phase with the code final", first_restart, 0, moved);
      CAL_EN = 1'b0;

      reset_in_mode(from_mode[0]);
      first_restart = restarts;
      start_search();
      repeat (4) @(negedge CLK);
      pulse_mode(1'b1, moved);
      finish_search("a pulse over one falling edge during a search", first_restart, 2, moved);
      first_restart = restarts;
      pulse_mode(1'b1, moved);
      finish_search("a pulse over one falling edge with the code final", first_restart, 2, moved);
      CAL_EN = 1'b0;
    end

    // Reset in the low mode during a search, then a new search in the high mode
    reset_in_mode(1'b1);
    start_search();
    repeat (4) @(negedge CLK);
    #7 RST_N = 1'b0;
    CAL_EN = 1'b0;
    MODE_LOW = 1'b0;
    #8 expect_reset("reset during a search in the low mode");
    @(posedge CLK);
    #5 RST_N = 1'b1;
    repeat (3) @(negedge CLK);
    calibrate(-47.3, 2.0, 1'b0, 1'b0);

    $display("cal_sar_tb: %0d failures in %0d calibrations", failures, calibrations);
    $finish;
  end

endmodule
