// Written by tclsh siret/siret.tcl verilog from targets/gc2t_85c.target and sizes/gc2t_85c.tcl; do not edit
`timescale 1ns/1ps

// Behavioural model of the 8x8 gain-cell array, for logic simulation with the
// ports of its layout. A row takes the write bit lines while its write wordline is low,
// unless VDD has been down since the wordline was last high, and each bit then holds for
// RETENTION_US after the write ends and reads X from then on until it is written again.
// A read puts the inverse of each bit of the one selected row on the read bit lines, and
// whatever the cells would not settle reads X, as does a column whose write bit line moves
// or is not driven during the read. Writes and reads take no time here, and RBL reads 0
// between reads, as the periphery's pre-discharge holds it.
module gc2t_85c_array8 #(
    parameter real RETENTION_US = 10  // retention_us of targets/gc2t_85c.target
) (
    input  WWL0, WWL1, WWL2, WWL3, WWL4, WWL5, WWL6, WWL7,  // write wordlines, low to write
    input  RWL0, RWL1, RWL2, RWL3, RWL4, RWL5, RWL6, RWL7,  // read wordlines, high to read
    input  WBL0, WBL1, WBL2, WBL3, WBL4, WBL5, WBL6, WBL7,  // write bit lines
    output RBL0, RBL1, RBL2, RBL3, RBL4, RBL5, RBL6, RBL7   // read bit lines, pre-discharged
`ifdef USE_POWER_PINS
  , inout  VDD
`endif
);

    // Bundles, indexed by row or column
    wire [7:0] wwl = {WWL7, WWL6, WWL5, WWL4, WWL3, WWL2, WWL1, WWL0};
    wire [7:0] rwl = {RWL7, RWL6, RWL5, RWL4, RWL3, RWL2, RWL1, RWL0};
    wire [7:0] wbl = {WBL7, WBL6, WBL5, WBL4, WBL3, WBL2, WBL1, WBL0};
    reg  [7:0] rbl;
    assign {RBL7, RBL6, RBL5, RBL4, RBL3, RBL2, RBL1, RBL0} = rbl;

`ifdef USE_POWER_PINS
    wire power = VDD;
`else
    wire power = 1'b1;
`endif

    // Cells, row r in bits[8*r +: 8]
    reg [63:0] bits = 64'bx;

    initial
        if (!(RETENTION_US > 0.0)) begin
            $display("%m: RETENTION_US = %f, expected a positive retention", RETENTION_US);
            $finish;
        end

    // Write and retention
    // Every change of a WWL starts a new generation of its row, and a return to 1 sends
    // that generation to expired after the retention. The row turns X only if its WWL has
    // not moved since, so a rewrite cancels the pending timer and starts its own. The timer
    // lands 1 ps early, so that a read at exactly the retention already sees X.
    genvar r;
    generate
        for (r = 0; r < 8; r = r + 1) begin : row
            integer generation = 0;
            integer expired = 0;

            always @(wwl[r]) begin
                generation = generation + 1;
                if (wwl[r] === 1'b1)
                    expired <= #(RETENTION_US * 1000.0 - 0.001) generation;
            end

            // A row open while VDD was down takes nothing until its WWL has been back at 1
            // with VDD up, so VDD returning in the step that WWL rises leaves the row X,
            // whichever of the two this block sees first. The XOR with 0 stores a Z on WBL
            // as X.
            reg unpowered = 1'b0;
            always @(wwl[r], wbl, power, expired) begin
                if (power !== 1'b1)
                    unpowered = 1'b1;
                else if (wwl[r] === 1'b1)
                    unpowered = 1'b0;
                if (wwl[r] === 1'b0 && !unpowered)
                    bits[8*r +: 8] = wbl ^ 8'b0;
                else if (power !== 1'b1 || wwl[r] !== 1'b1 || expired == generation)
                    bits[8*r +: 8] = 8'bx;
            end
        end
    endgenerate

    // Columns disturbed during each row's read, row r in moved[8*r +: 8]
    // A WBL step couples into the RBL of its own column, so a column whose WBL changes while
    // a row is read stays X until that row's RWL falls. WBL as it was in the step before,
    // kept in settled, lets a change in the step that RWL rises count, whichever of the two
    // this model sees first.
    reg [63:0] moved = 64'b0;
    reg [7:0] settled;
    integer j, k;
    always @(wbl, rwl) begin
        for (j = 0; j < 8; j = j + 1)
            if (rwl[j] === 1'b0)
                moved[8*j +: 8] = 8'b0;
            else
                for (k = 0; k < 8; k = k + 1)
                    if (wbl[k] !== settled[k])
                        moved[8*j + k] = 1'b1;
        settled <= wbl;
    end

    // Read
    integer i, c, selected;
    always @* begin
        rbl = 8'b0;
        selected = 0;
        for (i = 0; i < 8; i = i + 1)
            if (rwl[i] === 1'b1) begin
                selected = selected + 1;
                rbl = wwl[i] === 1'b1 ? ~bits[8*i +: 8] : 8'bx;
                for (c = 0; c < 8; c = c + 1)
                    if (moved[8*i + c] || ^wbl[c] === 1'bx)
                        rbl[c] = 1'bx;
            end
        if (selected > 1 || ^rwl === 1'bx || power !== 1'b1)
            rbl = 8'bx;
    end

endmodule
