// Gate-level testbench of ug_frame_soft at 10 MHz, driven from a stimulus file.
`timescale 1ns/1ps
module bench;
  parameter CYCLES = 1;

  reg clk = 0, reset_b = 0, load = 0, piso_si = 0, sipo_si = 0;
  reg [7:0] d = 0;
  wire so, prbs_q;
  wire [7:0] sipo_q;
  reg [11:0] stimulus [0:CYCLES - 1];
  integer cycle = 0;

  ug_frame_soft block (.CLK(clk), .RESET_B(reset_b), .PISO_LOAD(load), .PISO_D(d), .PISO_SI(piso_si),
                       .PISO_SO(so), .SIPO_SI(sipo_si), .SIPO_Q(sipo_q), .PRBS_Q(prbs_q));

  initial $readmemb("stimulus.mem", stimulus);
  always #50 clk = ~clk;

  // SAMPLE AND DRIVE
  // Outputs are read and inputs changed on the falling edge, 50 ns from either rising edge, to keep
  // clear of the flip-flop's setup, hold and recovery windows.
  always @(negedge clk) begin
    $display("sample %0d %b %b %b", cycle, prbs_q, so, sipo_q);
    if (cycle == CYCLES)
      $finish;
    {reset_b, load, d, piso_si, sipo_si} = stimulus[cycle];
    cycle = cycle + 1;
  end
endmodule
