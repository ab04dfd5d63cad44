// Self-checking bench of the behavioural view gc2t_85c_array8
`timescale 1ns/1ps

module array8_tb;
    reg  [7:0] wwl = 8'hff;
    reg  [7:0] rwl = 8'h00;
    reg  [7:0] wbl = 8'h00;
    wire [7:0] rbl;
`ifdef USE_POWER_PINS
    reg  supply = 1'b1;
    wire VDD = supply;
`endif

`ifdef OVERRIDE_US
    gc2t_85c_array8 #(.RETENTION_US(`OVERRIDE_US)) dut (
`else
    gc2t_85c_array8 dut (
`endif
        .WWL0(wwl[0]), .WWL1(wwl[1]), .WWL2(wwl[2]), .WWL3(wwl[3]),
        .WWL4(wwl[4]), .WWL5(wwl[5]), .WWL6(wwl[6]), .WWL7(wwl[7]),
        .RWL0(rwl[0]), .RWL1(rwl[1]), .RWL2(rwl[2]), .RWL3(rwl[3]),
        .RWL4(rwl[4]), .RWL5(rwl[5]), .RWL6(rwl[6]), .RWL7(rwl[7]),
        .WBL0(wbl[0]), .WBL1(wbl[1]), .WBL2(wbl[2]), .WBL3(wbl[3]),
        .WBL4(wbl[4]), .WBL5(wbl[5]), .WBL6(wbl[6]), .WBL7(wbl[7]),
        .RBL0(rbl[0]), .RBL1(rbl[1]), .RBL2(rbl[2]), .RBL3(rbl[3]),
        .RBL4(rbl[4]), .RBL5(rbl[5]), .RBL6(rbl[6]), .RBL7(rbl[7])
`ifdef USE_POWER_PINS
      , .VDD(VDD)
`endif
    );

    // Pattern, bit c of a row is column c
    // Rows come in complementary pairs, so every column holds both values.
    reg [7:0] pattern [0:7];
    initial begin
        pattern[0] = 8'h35;
        pattern[1] = 8'hca;
        pattern[2] = 8'h5c;
        pattern[3] = 8'ha3;
        pattern[4] = 8'h96;
        pattern[5] = 8'h69;
        pattern[6] = 8'h1e;
        pattern[7] = 8'he1;
    end

    realtime retention = `EXPECTED_US * 1000.0;
    realtime ended [0:7];
    realtime first_ended;
    integer checks = 0;
    integer failures = 0;
    integer r;

    // Bits, column 0 first
    function [7:0] columns(input [7:0] value);
        integer c;
        for (c = 0; c < 8; c = c + 1)
            columns[7 - c] = value[c];
    endfunction

    task advance_to(input realtime time_ns);
        #(time_ns - $realtime);
    endtask

    task check(input [8*40:1] what, input [7:0] found, input [7:0] expected);
        begin
            checks = checks + 1;
            if (found !== expected) begin
                failures = failures + 1;
                $display("failed at %0.3f ns: %0s reads %b, expected %b", $realtime, what,
                    columns(found), columns(expected));
            end
        end
    endtask

    // WBL settles before WWL falls and holds until WWL is back at 1.
    task write(input integer row, input [7:0] data);
        begin
            wbl = data;
            #1 wwl[row] = 1'b0;
            #2 wwl[row] = 1'b1;
            ended[row] = $realtime;
            #1;
        end
    endtask

    // Bits of one row as the cells hold them, read 0.5 ns after RWL rises
    task check_row(input [8*40:1] what, input integer row, input [7:0] expected);
        begin
            rwl[row] = 1'b1;
            #0.5 check(what, ~rbl, expected);
            rwl[row] = 1'b0;
            #0.5;
        end
    endtask

    task check_row_at(input realtime time_ns, input [8*40:1] what, input integer row, input [7:0] expected);
        begin
            advance_to(time_ns - 0.5);
            check_row(what, row, expected);
        end
    endtask

    initial begin
        #1;

        // Every row written and read back
        for (r = 0; r < 8; r = r + 1)
            write(r, pattern[r]);
        check("RBL with no row read", rbl, 8'b0);
        for (r = 0; r < 8; r = r + 1)
            check_row("a row of the pattern", r, pattern[r]);

        // Retention, with row 2 rewritten halfway
        advance_to(ended[2] + retention / 2);
        first_ended = ended[2];
        write(2, ~pattern[2]);
        check_row_at(ended[0] + retention - 1, "row 0, 1 ns under the retention", 0, pattern[0]);
        check_row_at(ended[0] + retention, "row 0, at the retention", 0, 8'bx);
        check_row_at(ended[0] + retention + 1, "row 0, 1 ns over the retention", 0, 8'bx);
        check_row_at(ended[1] + retention - 0.1, "row 1, 0.1 ns under the retention", 1, pattern[1]);
        check_row_at(first_ended + retention + 1, "row 2 after its first write expired", 2, ~pattern[2]);
        check_row_at(ended[2] + retention - 1, "row 2, 1 ns under its new retention", 2, ~pattern[2]);
        check_row_at(ended[2] + retention + 1, "row 2, 1 ns over its new retention", 2, 8'bx);

        // Two rows read at once
        write(3, pattern[3]);
        write(4, pattern[4]);
        rwl = 8'b0001_1000;
        #0.5 check("RBL with rows 3 and 4 read", rbl, 8'bx);
        rwl = 8'h00;
        #0.5;

        // WBL at X and Z
        write(5, 8'b1x0z_0101);
        check_row("row 5 written with WBL at X and Z", 5, 8'b1x0x_0101);

        // Row read while it is written
        wbl = pattern[6];
        #1 wwl[6] = 1'b0;
        #1 rwl[6] = 1'b1;
        #0.5 check("RBL of row 6 while written", rbl, 8'bx);
        rwl[6] = 1'b0;
        wwl[6] = 1'b1;
        #1;

        // RWL at X
        write(7, pattern[7]);
        rwl[7] = 1'bx;
        #0.5 check("RBL with RWL7 at X", rbl, 8'bx);
        rwl[7] = 1'b0;
        #0.5;

        // WWL at X
        write(1, pattern[1]);
        wwl[1] = 1'bx;
        #1 wwl[1] = 1'b1;
        check_row("row 1 after WWL1 at X", 1, 8'bx);

`ifdef USE_POWER_PINS
        // VDD at 0
        write(0, pattern[0]);
        supply = 1'b0;
        #1 check("RBL with VDD at 0", rbl, 8'bx);
        supply = 1'b1;
        #1 check_row("row 0 after VDD at 0", 0, 8'bx);
        write(0, pattern[0]);
        check_row("row 0 rewritten after VDD at 0", 0, pattern[0]);

        // Writes with VDD at 0
        // The first ends with WWL0 rising in the step that VDD returns, as a wordline
        // driven from VDD does at power-up.
        supply = 1'b0;
        wbl = ~pattern[0];
        #1 wwl[0] = 1'b0;
        #2 {supply, wwl[0]} = 2'b11;
        #1 check_row("row 0 written with VDD at 0", 0, 8'bx);
        wbl = ~pattern[0];
        #1 wwl[0] = 1'b0;
        #1 supply = 1'b0;
        #1 supply = 1'b1;
        #1 wwl[0] = 1'b1;
        #1 check_row("row 0 written through a drop of VDD", 0, 8'bx);
        write(0, pattern[0]);
        check_row("row 0 rewritten after the drop of VDD", 0, pattern[0]);
`endif

        $display("checks %0d failures %0d", checks, failures);
        $finish(0);
    end
endmodule
