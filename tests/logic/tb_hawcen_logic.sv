// Drives the logic with a pseudo-random thermometer code (bubbles included) and prints
// what it selects after each falling edge, for the Python model to check. CAL is high for
// the first 20 periods after reset, as in the comparators' offset search, and again for
// five periods in the middle.
`timescale 1ns / 1ps
module tb_hawcen_logic;
    logic       clk;
    logic       rst_n;
    logic       cal;
    logic [6:0] d;
    logic [6:0] sel, therm;
    logic [2:0] sum;
    logic       bypass;
    logic [15:0] lfsr;
    int          cycle;

    hawcen_logic dut (.clk, .rst_n, .cal, .d, .sel, .therm, .sum, .bypass);

    always #7.8125 clk = ~clk;

    initial begin
        clk = 1'b0;
        rst_n = 1'b0;
        cal = 1'b1;
        d = 7'd0;
        lfsr = 16'hace1;
        cycle = 0;
        repeat (3) @(negedge clk);
        #1;
        $display("reset bypass=%b", bypass);
        rst_n = 1'b1;
        repeat (420) begin
            @(posedge clk);
            #1;
            cal = cycle < 20 || (cycle >= 200 && cycle < 205);
            cycle = cycle + 1;
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            // mostly clean thermometer codes, every eighth one with a bubble
            if (lfsr[2:0] == 3'd0)
                d = lfsr[9:3];
            else
                d = 7'h7f >> (4'd7 - {1'b0, lfsr[6:4]});
            #5;
            $display("pre d=%b sel=%b cal=%b", d, sel, cal);
            @(negedge clk);
            #1;
            $display("post therm=%b sum=%0d bypass=%b", therm, sum, bypass);
        end
        $finish;
    end
endmodule
