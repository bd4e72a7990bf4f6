`timescale 1ns / 1ps

module autreg_logic_tb;

    logic clk = 1'b0;

    always #25 clk = ~clk

    initial $finish(0);

endmodule
