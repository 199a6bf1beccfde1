// Successive-approximation search for the IF offset trim code.

module cal_sar (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CAL_EN,
    input  logic       CMP,
    input  logic       MODE_LOW,  // gain mode, sampled on the falling edge like CAL_EN
    output logic [6:0] TRIM,
    output logic       CAL_DONE,
    output logic       CMP_EN     // comparator clock enable, changes only while CLK is low
);

  typedef enum logic [1:0] {
    IDLE,
    SIGN,
    SEARCH,
    HOLD
  } state_t;

  state_t     state;
  logic [5:0] probe;  // magnitude bit under test, one-hot
  logic       same_sign;
  logic       mode_stored;
  logic       mode_changed;

  // The offset has not been crossed while the comparator still agrees with the sign bit.
  assign same_sign = (CMP == TRIM[6]);

  // STORED MODE
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) mode_stored <= 1'b0;
    else mode_stored <= MODE_LOW;
  end

  assign mode_changed = (MODE_LOW != mode_stored);

  // SEARCH STEPS
  // Every update is taken on the falling edge, so the DAC and the comparator
  // filter settle for half a period before the comparator fires on the rising edge.
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state    <= IDLE;
      probe    <= 6'b100000;
      TRIM     <= 7'd0;
      CAL_DONE <= 1'b0;
      CMP_EN   <= 1'b0;
    end else if (mode_changed && state != IDLE) begin
      // The analog blocks have already moved to the new mode, so the code is searched again.
      state    <= SIGN;
      probe    <= 6'b100000;
      TRIM     <= 7'd0;
      CAL_DONE <= 1'b0;
      CMP_EN   <= 1'b1;
    end else begin
      case (state)
        IDLE: begin
          if (CAL_EN) begin
            state  <= SIGN;
            CMP_EN <= 1'b1;
          end
        end

        SIGN: begin
          TRIM[6]   <= CMP;
          TRIM[5:0] <= probe;
          state     <= SEARCH;
        end

        SEARCH: begin
          if (same_sign) TRIM[5:0] <= TRIM[5:0] | (probe >> 1);
          else TRIM[5:0] <= (TRIM[5:0] & ~probe) | (probe >> 1);
          probe <= probe >> 1;

          if (probe[0]) begin
            CAL_DONE <= 1'b1;
            CMP_EN   <= 1'b0;
            state    <= HOLD;
          end
        end

        HOLD: ;
      endcase
    end
  end

endmodule
