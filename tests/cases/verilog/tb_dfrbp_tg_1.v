`timescale 1ns / 1ps
module tb_dfrbp_tg_1;
  reg clk;
  reg d;
  reg reset_b;
  wire q;
  wire q_n;
  integer errors;

  ot_hv_dfrbp_tg_1 dut (.Q(q), .Q_N(q_n), .CLK(clk), .D(d), .RESET_B(reset_b));

  task expect_q;
    input value;
    input [8*32-1:0] step;
    if (q !== value || q_n !== !value) begin
      $display("FAIL %0s: Q = %b Q_N = %b, expected Q = %b", step, q, q_n, value);
      errors = errors + 1;
    end
  endtask

  // Q_N against Q, checked once both outputs have settled
  always @(q or q_n)
    #0.01 if (q_n !== ~q) begin
      $display("FAIL at %0t ps: Q = %b Q_N = %b", $realtime, q, q_n);
      errors = errors + 1;
    end

  initial begin
    errors = 0;
    clk = 1'b0;
    d = 1'b1;
    reset_b = 1'b1;

    // CAPTURE ON THE RISING EDGE
    #5 clk = 1'b1;
    #1 expect_q(1'b1, "capture 1");
    d = 1'b0;
    #4 clk = 1'b0;
    #1 expect_q(1'b1, "falling edge after 1");
    #4 clk = 1'b1;
    #1 expect_q(1'b0, "capture 0");
    d = 1'b1;
    #4 clk = 1'b0;
    #1 expect_q(1'b0, "falling edge after 0");
    #4 clk = 1'b1;
    #1 expect_q(1'b1, "capture 1 again");

    // RESET WHILE CLK IS LOW
    #4 clk = 1'b0;
    #2 reset_b = 1'b0;
    #0.1 expect_q(1'b0, "reset with CLK low");
    #2.9 clk = 1'b1;
    #1 expect_q(1'b0, "rising edge in reset");
    reset_b = 1'b1;
    #1 expect_q(1'b0, "release with CLK high");
    #3 clk = 1'b0;
    #5 clk = 1'b1;
    #1 expect_q(1'b1, "capture 1 after release");

    // RESET WHILE CLK IS HIGH
    #1 reset_b = 1'b0;
    #0.1 expect_q(1'b0, "reset with CLK high");
    #0.9 clk = 1'b0;
    #1 expect_q(1'b0, "falling edge in reset");
    reset_b = 1'b1;
    #1 expect_q(1'b0, "release with CLK low");
    #3 clk = 1'b1;
    #1 expect_q(1'b1, "capture 1 after second release");

    if (errors == 0)
      $display("PASS");
    else
      $display("FAIL %0d errors", errors);
    $finish;
  end
endmodule
