// Pattern bench of the sign-off run, on the behavioural view gc2t_85c_array8
`timescale 1ns/1ps

module array8_pattern_tb;
    reg  WWL0, WWL1, WWL2, WWL3, WWL4, WWL5, WWL6, WWL7;
    reg  RWL0, RWL1, RWL2, RWL3, RWL4, RWL5, RWL6, RWL7;
    reg  WBL0, WBL1, WBL2, WBL3, WBL4, WBL5, WBL6, WBL7;
    wire RBL0, RBL1, RBL2, RBL3, RBL4, RBL5, RBL6, RBL7;
`ifdef USE_POWER_PINS
    wire VDD = 1'b1;
`endif

    gc2t_85c_array8 dut (.*);

    wire [7:0] wwl = {WWL7, WWL6, WWL5, WWL4, WWL3, WWL2, WWL1, WWL0};
    wire [7:0] wbl = {WBL7, WBL6, WBL5, WBL4, WBL3, WBL2, WBL1, WBL0};
    wire [7:0] rbl = {RBL7, RBL6, RBL5, RBL4, RBL3, RBL2, RBL1, RBL0};

    // Written bits, as WBL held while the row's WWL was low
    // A WBL that changes during the write leaves its bit X.
    reg [7:0] written [0:7];
    reg [7:0] writing = 8'b0;
    integer r, c;
    initial
        for (r = 0; r < 8; r = r + 1)
            written[r] = 8'bx;
    always @(wwl, wbl)
        for (r = 0; r < 8; r = r + 1)
            if (wwl[r] !== 1'b0)
                writing[r] = 1'b0;
            else if (!writing[r]) begin
                written[r] = wbl;
                writing[r] = 1'b1;
            end else
                for (c = 0; c < 8; c = c + 1)
                    if (written[r][c] !== wbl[c])
                        written[r][c] = 1'bx;

    // Bits, column 0 first
    function [7:0] columns(input [7:0] value);
        integer i;
        for (i = 0; i < 8; i = i + 1)
            columns[7 - i] = value[i];
    endfunction

    // Read bits are the inverse of RBL, so 1 is a cell that held 1.
    task strobe(input integer row);
        $display("row %0d written %b read %b", row, columns(written[row]), columns(~rbl));
    endtask

`include "gc2t_85c_array8_pattern.vh"
endmodule
