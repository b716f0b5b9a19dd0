// ugvale cell models, written by ugvale.views.verilog from the cell table, with the delays and checks of Liberty ugvale_tt_0p65V_25C at the nominal slew of 0.18 ns and load of 0.006 pF
`timescale 1ns/1ps

module ug_inv_1 (input A, output Y);
  assign Y = ~A;

  specify
    (A => Y) = (0.4119, 0.3678);
  endspecify
endmodule

module ug_bufclk_1 (input A, output X);
  assign X = A;

  specify
    (A => X) = (0.5965, 0.6187);
  endspecify
endmodule

module ug_dfrq_1 (input D, input CLK, input RESET_B, output reg Q);
  reg notifier;
  wire D_d, CLK_d, RESET_B_d;
  always @(posedge CLK_d or negedge RESET_B_d)
    if (!RESET_B_d)
      Q <= 1'b0;
    else
      Q <= D_d;
  // A violated check leaves the stored bit unknown
  always @(notifier)
    Q <= 1'bx;

  specify
    (posedge CLK => (Q +: D)) = (1.718, 1.391);
    (negedge RESET_B => (Q +: 1'b0)) = (1.571, 1.571);
    $setuphold(posedge CLK, posedge D, 0.7148, 0.1857, notifier,,, CLK_d, D_d);
    $setuphold(posedge CLK, negedge D, 1.063, -0.5309, notifier,,, CLK_d, D_d);
    $recrem(posedge RESET_B, posedge CLK, -0.2689, 0.7276, notifier,,, RESET_B_d, CLK_d);
    $width(posedge CLK, 0.9202, 0, notifier);
    $width(negedge CLK, 1.382, 0, notifier);
    $width(negedge RESET_B, 1.224, 0, notifier);
  endspecify

`ifdef UGVALE_TIMING
`ifdef __ICARUS__
  // Icarus reads the timing checks above without running them, so the same limits are
  // checked here. An offset is a data or reset edge's time less the clock edge's, and a
  // check is violated when the offset lies between minus the setup (lead) and the hold (lag).
  // Only a timing run compiles them: with zero delays Q of one register moves in the time
  // step of the clock edge and would fail the hold check of the next.
  realtime clock_rise = -1.0e9, clock_fall = -1.0e9, data_rise = -1.0e9, data_fall = -1.0e9;
  realtime clear_rise = -1.0e9, clear_fall = -1.0e9;
  function in_window(input real offset, input real lead, input real lag);
    in_window = offset > -lead && offset < lag;
  endfunction
  task violated;
    notifier = notifier === 1'b0;
  endtask
  always @(posedge CLK) begin
    if (RESET_B && (in_window(data_rise - $realtime, 0.7148, 0.1857)
        || in_window(data_fall - $realtime, 1.063, -0.5309)))
      violated;
    if (in_window(clear_rise - $realtime, -0.2689, 0.7276) || $realtime - clock_fall < 1.382)
      violated;
    clock_rise = $realtime;
  end
  always @(negedge CLK) begin
    if ($realtime - clock_rise < 0.9202)
      violated;
    clock_fall = $realtime;
  end
  always @(posedge D) begin
    if (RESET_B && in_window($realtime - clock_rise, 0.7148, 0.1857))
      violated;
    data_rise = $realtime;
  end
  always @(negedge D) begin
    if (RESET_B && in_window($realtime - clock_rise, 1.063, -0.5309))
      violated;
    data_fall = $realtime;
  end
  always @(posedge RESET_B) begin
    if (in_window($realtime - clock_rise, -0.2689, 0.7276) || $realtime - clear_fall < 1.224)
      violated;
    clear_rise = $realtime;
  end
  always @(negedge RESET_B)
    clear_fall = $realtime;
`endif
`endif
endmodule

module ug_mux2_1 (input A0, input A1, input S, output X);
  assign X = (A0&~S)|(A1&S);

  specify
    (A0 => X) = (0.8455, 0.9742);
    (A1 => X) = (0.8423, 1.011);
    (S => X) = (1.081, 1.195);
  endspecify
endmodule

module ug_xor2_1 (input A, input B, output X);
  assign X = A^B;

  specify
    (A => X) = (0.8376, 0.7587);
    (B => X) = (0.9124, 0.8104);
  endspecify
endmodule

module ug_tap ();
endmodule

module ug_endcap ();
endmodule

module ug_fill_1 ();
endmodule

module ug_fill_2 ();
endmodule

module ug_fill_4 ();
endmodule
