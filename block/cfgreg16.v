// cfgreg16: a 16-bit configuration register loaded serially, with a nibble readback bus.
// The shift stage and the control registers are modules of their own, so that synthesis can
// map each onto its own flop of the library.

module cfgreg16 (
    input  wire        clk,
    input  wire        sin,
    input  wire        shift,
    output wire [15:0] q,
    input  wire [1:0]  rsel,
    input  wire        roe,
    output wire [3:0]  rdata
);
    wire [1:0] rsel_q;
    wire       roe_q;

    cfgreg16_shift stage (.clk(clk), .sin(sin), .shift(shift), .q(q));
    cfgreg16_control control (.clk(clk), .rsel(rsel), .roe(roe), .rsel_q(rsel_q), .roe_q(roe_q));

    // one three-state driver per bit of each nibble; at most one nibble drives rdata
    genvar nibble, line;
    generate
        for (nibble = 0; nibble < 4; nibble = nibble + 1) begin : readback
            wire enable = roe_q && (rsel_q == nibble);
            for (line = 0; line < 4; line = line + 1) begin : driver
                assign rdata[line] = enable ? q[4 * nibble + line] : 1'bz;
            end
        end
    endgenerate
endmodule

// q shifts up one bit with sin into bit 0 while shift is high, and holds otherwise
module cfgreg16_shift (
    input  wire        clk,
    input  wire        sin,
    input  wire        shift,
    output reg  [15:0] q
);
    always @(posedge clk)
        if (shift)
            q <= {q[14:0], sin};
endmodule

module cfgreg16_control (
    input  wire       clk,
    input  wire [1:0] rsel,
    input  wire       roe,
    output reg  [1:0] rsel_q,
    output reg        roe_q
);
    always @(posedge clk) begin
        rsel_q <= rsel;
        roe_q  <= roe;
    end
endmodule
