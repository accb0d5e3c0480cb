// Data-weighted averaging for the seven-element DAC, and the output registers.
// The comparators' thermometer code D is counted, and the DAC elements from the
// pointer onwards (modulo seven) are selected for that count. The pointer and the
// output registers move on the falling edge of CLK, half a period after the
// comparators decide, and RST_N low holds the pointer at element zero.
//
// CAL high (the comparators' offset search) holds the pointer and four fixed elements, so
// that the excess-loop-delay DAC stands still at the shorted quantizer input; the code
// registers go on, because the search reads the comparators through them.
//
// BYPASS shorts the DAC's gate filters. It is high while RST_N is low or CAL is high and for
// BYPASS_PERIODS falling edges after both have let go, so that the filters take the
// reference levels of the converting DAC and not those of the DAC under reset.

module hawcen_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic [6:0] d,
    output logic [6:0] sel,
    output logic [6:0] therm,
    output logic [2:0] sum,
    output logic       bypass
);

    localparam int BYPASS_PERIODS = 64;

    logic [2:0] pointer;
    logic [2:0] count;
    logic [3:0] pointer_sum;
    logic [2:0] pointer_next;
    logic [13:0] doubled;
    logic [6:0] dwa_sel;
    logic [6:0] settle_count;

    localparam logic [6:0] SEARCH_SEL = 7'b0001111;

    // binary sum of the code, bubbles included
    always_comb begin
        count = 3'd0;
        for (int i = 0; i < 7; i++)
            count = count + {2'b00, d[i]};
    end

    // element selection from the pointer
    always_comb begin
        doubled = {7'b0, (7'h7f >> (3'd7 - count))} << pointer;
        dwa_sel = doubled[6:0] | doubled[13:7];
        sel = cal ? SEARCH_SEL : dwa_sel;
    end

    always_comb begin
        pointer_sum = {1'b0, pointer} + {1'b0, count};
        pointer_next = (pointer_sum >= 4'd7) ? 3'(pointer_sum - 4'd7) : pointer_sum[2:0];
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pointer <= 3'd0;
            therm   <= 7'd0;
            sum     <= 3'd0;
        end else begin
            if (!cal)
                pointer <= pointer_next;
            therm   <= d;
            sum     <= count;
        end
    end

    // DAC gate filters
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            settle_count <= 7'd0;
        else if (cal)
            settle_count <= 7'd0;
        else if (settle_count != 7'(BYPASS_PERIODS))
            settle_count <= settle_count + 7'd1;
    end

    assign bypass = !rst_n || cal || settle_count != 7'(BYPASS_PERIODS);

endmodule
