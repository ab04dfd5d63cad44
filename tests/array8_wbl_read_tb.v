// Bench of the behavioural view gc2t_85c_array8 with WBL moving while a row is read
`timescale 1ns/1ps

module array8_wbl_read_tb;
    reg  [7:0] wwl = 8'hff;
    reg  [7:0] rwl = 8'h00;
    reg  [7:0] wbl = 8'h00;
    wire [7:0] rbl;

    gc2t_85c_array8 dut (
        .WWL0(wwl[0]), .WWL1(wwl[1]), .WWL2(wwl[2]), .WWL3(wwl[3]),
        .WWL4(wwl[4]), .WWL5(wwl[5]), .WWL6(wwl[6]), .WWL7(wwl[7]),
        .RWL0(rwl[0]), .RWL1(rwl[1]), .RWL2(rwl[2]), .RWL3(rwl[3]),
        .RWL4(rwl[4]), .RWL5(rwl[5]), .RWL6(rwl[6]), .RWL7(rwl[7]),
        .WBL0(wbl[0]), .WBL1(wbl[1]), .WBL2(wbl[2]), .WBL3(wbl[3]),
        .WBL4(wbl[4]), .WBL5(wbl[5]), .WBL6(wbl[6]), .WBL7(wbl[7]),
        .RBL0(rbl[0]), .RBL1(rbl[1]), .RBL2(rbl[2]), .RBL3(rbl[3]),
        .RBL4(rbl[4]), .RBL5(rbl[5]), .RBL6(rbl[6]), .RBL7(rbl[7])
    );

    realtime risen;
    integer r;

    task write(input integer row, input [7:0] data);
        begin
            wbl = data;
            #1 wwl[row] = 1'b0;
            #2 wwl[row] = 1'b1;
            #1;
        end
    endtask

    task rise(input integer row);
        begin
            rwl[row] = 1'b1;
            risen = $realtime;
        end
    endtask

    // RBL at the pattern test's sample, 5 ns after RWL rose, printed column 7 first; then
    // the read and any write end, and WBL returns to 5A
    task sample(input [8*48:1] what, input integer row);
        begin
            #(risen + 5 - $realtime) $display("%0s: %b", what, rbl);
            rwl[row] = 1'b0;
            wwl = 8'hff;
            #1 wbl = 8'h5a;
            #1;
        end
    endtask

    task read(input [8*48:1] what, input integer row);
        begin
            rise(row);
            sample(what, row);
        end
    endtask

    initial begin
        #1;

        // Row 0 holds A5 (1 in columns 0, 2, 5 and 7), every other row 0, WBL at the inverse
        write(0, 8'ha5);
        for (r = 1; r < 8; r = r + 1)
            write(r, 8'h00);
        wbl = 8'h5a;
        #1;

        // WBL rises under the 1s 2 ns into the read, as the data of a write of row 5
        rise(0);
        #1 wwl[5] = 1'b0;
        #1 wbl = 8'hff;
        sample("rising, row 5 written", 0);
        read("row 0 again, WBL still", 0);
        read("row 5", 5);

        // The same rise with no write
        rise(0);
        #2 wbl = 8'hff;
        sample("rising, no write", 0);
        read("row 0 again after the rise with no write", 0);

        // WBL falls under the 0s of columns 1, 3, 4 and 6
        rise(0);
        #2 wbl = 8'h00;
        sample("falling", 0);

        // A pulse of WBL under the 1s that is over before the sample, and a read after it
        // with WBL still, which only the fall of RWL clears
        rise(0);
        #1 wbl = 8'hff;
        #1 wbl = 8'h5a;
        sample("pulse under the 1s", 0);
        read("row 0 after the pulse, WBL still", 0);

        // WBL rises in the step RWL rises, in both orders
        // The #0 lets the model see the first change before the second.
        rise(0);
        #0 wbl = 8'hff;
        sample("rising with RWL, RWL first", 0);
        wbl = 8'hff;
        #0 rise(0);
        sample("rising with RWL, WBL first", 0);

        // WBL1 goes to Z during the read, and WBL6 is at X from before it
        wbl[6] = 1'bx;
        #1 rise(0);
        #2 wbl[1] = 1'bz;
        sample("WBL1 to Z, WBL6 at X", 0);
        read("row 0 last, WBL still", 0);

        $finish(0);
    end
endmodule
