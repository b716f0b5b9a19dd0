// Soft telemetry frame: an 8-bit PISO, an 8-bit SIPO and a PRBS7 generator on one clock and reset.
module ug_frame_soft (
  input CLK,
  input RESET_B,        // asynchronous, active low
  input PISO_LOAD,
  input [7:0] PISO_D,
  input PISO_SI,
  output PISO_SO,
  input SIPO_SI,
  output reg [7:0] SIPO_Q,
  output PRBS_Q
);

  // CLOCK
  // Synthesis has no other use for ug_bufclk_1, so the clock root is instantiated by hand.
  wire clock;
  ug_bufclk_1 clock_buffer (.A(CLK), .X(clock));

  // PISO
  reg [7:0] piso;
  always @(posedge clock or negedge RESET_B)
    if (!RESET_B)
      piso <= 8'b0;
    else if (PISO_LOAD)
      piso <= PISO_D;
    else
      piso <= {piso[6:0], PISO_SI};
  assign PISO_SO = piso[7];

  // SIPO
  always @(posedge clock or negedge RESET_B)
    if (!RESET_B)
      SIPO_Q <= 8'b0;
    else
      SIPO_Q <= {SIPO_Q[6:0], SIPO_SI};

  // PRBS7
  // The register holds the complement of the x^7 + x^6 + 1 register, so reset to all zeros is a legal
  // start and Q is stage 7 inverted. All ones maps to itself under XNOR feedback, and is left by forcing
  // a 0 into stage 1. That state is not on the 127-state cycle.
  reg [7:1] stage;
  wire taps, lock_up, feedback;

  // ABC folds an inferred XNOR into the lock-up detector's AND gates, so the XOR is instantiated.
  ug_xor2_1 feedback_xor (.A(stage[6]), .B(stage[7]), .X(taps));
  assign lock_up = &stage;
  assign feedback = ~taps & ~lock_up;

  always @(posedge clock or negedge RESET_B)
    if (!RESET_B)
      stage <= 7'b0;
    else
      stage <= {stage[6:1], feedback};
  assign PRBS_Q = ~stage[7];

endmodule
