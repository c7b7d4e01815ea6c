// Testbench of the routed cfgreg16: shifts each pattern in, holds it, reads it back a nibble at
// a time and checks that rdata is released while roe is low. Values are compared at a strobe
// 1 ns before each rising clk edge, because a three-state bus may pass through z between
// drivers. Every failing check prints a line, and the run ends with "N passed, N failed".
`timescale 1ns / 1ps
`default_nettype none

module cfgreg16_tb;
    localparam PERIOD = 10.0;
    localparam STROBE = PERIOD - 1.0;     // after the falling edge at which inputs change
    localparam HOLD_CYCLES = 32;
    localparam MOST = 256;

    reg clk = 1'b0;
    reg sin = 1'b0;
    reg shift = 1'b0;
    reg [1:0] rsel = 2'd0;
    reg roe = 1'b0;
    wire [15:0] q;
    wire [3:0] rdata;

    cfgreg16 dut (.clk(clk), .sin(sin), .shift(shift), .q(q), .rsel(rsel), .roe(roe), .rdata(rdata));

    always #(PERIOD / 2) clk = ~clk;

    reg [15:0] patterns [0:MOST - 1];
    integer count;
    integer passed = 0;
    integer failed = 0;
    integer index;
    integer cycle;
    integer nibble;
    reg [1023:0] file;

    integer position;

    // one check: got must equal want under mask, with x and z counted as wrong
    task check(input [255:0] what, input integer pattern, input [15:0] got, input [15:0] want,
               input [15:0] mask);
        if (((got ^ want) & mask) === 16'd0) begin
            passed = passed + 1;
        end else begin
            failed = failed + 1;
            $write("FAIL pattern %0d (%h) at %0.1f ns: %0s is %b, expected %b, at bits", pattern,
                   patterns[pattern], $realtime, what, got & mask, want & mask);
            for (position = 15; position >= 0; position = position - 1)
                if (mask[position] && got[position] !== want[position])
                    $write(" %0d", position);
            $write("\n");
        end
    endtask

    // rdata must be released: every bit high impedance
    task released(input [255:0] what, input integer pattern);
        if (rdata === 4'bzzzz) begin
            passed = passed + 1;
        end else begin
            failed = failed + 1;
            $display("FAIL pattern %0d (%h) at %0.1f ns: %0s is %b, expected zzzz", pattern,
                     patterns[pattern], $realtime, what, rdata);
        end
    endtask

    // waits for the strobe of the current cycle
    task strobe;
        #(STROBE - PERIOD / 2);
    endtask

    initial begin
        if (!$value$plusargs("patterns=%s", file)) begin
            $display("FAIL no +patterns=FILE given");
            $display("0 passed, 1 failed");
            $finish;
        end
        for (index = 0; index < MOST; index = index + 1)
            patterns[index] = 16'bx;
        $readmemh(file, patterns);
        count = 0;
        while (count < MOST && ^patterns[count] !== 1'bx)
            count = count + 1;
        if (count == 0) begin
            $display("FAIL no pattern read from %0s", file);
            $display("0 passed, 1 failed");
            $finish;
        end

        for (index = 0; index < count; index = index + 1) begin
            // shift the word in, bit 15 first, with the bus released
            @(negedge clk);
            shift = 1'b1;
            roe = 1'b0;
            for (cycle = 15; cycle >= 0; cycle = cycle - 1) begin
                sin = patterns[index][cycle];
                strobe;
                if (index > 0 || cycle < 14)
                    released("rdata with roe low", index);
                @(negedge clk);
            end
            shift = 1'b0;
            sin = 1'b0;

            // hold: q must not move
            for (cycle = 0; cycle < HOLD_CYCLES; cycle = cycle + 1) begin
                strobe;
                check("q while holding", index, q, patterns[index], 16'hffff);
                @(negedge clk);
            end

            // readback: rsel and roe are registered at the next edge, so each nibble is
            // checked one cycle after it is selected
            for (nibble = 0; nibble < 4; nibble = nibble + 1) begin
                rsel = nibble;
                roe = 1'b1;
                @(negedge clk);
                strobe;
                check("rdata", index, {12'd0, rdata}, {12'd0, patterns[index] >> (4 * nibble)}, 16'h000f);
                check("q while reading", index, q, patterns[index], 16'hffff);
                @(negedge clk);
            end
            roe = 1'b0;
            @(negedge clk);
            strobe;
            released("rdata after roe falls", index);
        end
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule

`default_nettype wire
