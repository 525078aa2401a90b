// Fitted behavioural divider of the fractional-N mode
`timescale 1ps / 1ps

module hq_divider_frac (
    input clk,
    input s0,
    input s1,
    input s2,
    output reg fb
);
    // modulus of the running fb period, the one taken at fb's fall, and clock edges since fb rose
    reg [3:0] modulus = 4'd0;
    reg [3:0] taken = 4'd0;
    reg [3:0] count = 4'd0;

    function [3:0] program_modulus(input a, input b, input c);
        reg [2:0] s;
        begin
            s = {c, b, a};
            program_modulus = 4'd8 + (s > 3'd4 ? 4'd4 : {1'b0, s});
        end
    endfunction

    // fb stays high 4, 5 or 6 clock periods, as hq_counter's for S = 0, 1 and 2 or more
    function [3:0] high_count(input [3:0] m);
        high_count = m > 4'd10 ? 4'd6 : m - 4'd4;
    endfunction

    initial fb = 1'b0;

    // The input bridge gives x while the clock is between its thresholds, and 0 to x would count as an edge,
    // so the counter runs on a copy that changes only on a known level.
    reg clean = 1'b0;
    always @(clk) begin
        if (clk === 1'b1)
            clean = 1'b1;
        else if (clk === 1'b0)
            clean = 1'b0;
    end

    always @(posedge clean) begin : step
        reg [3:0] running;
        running = modulus == 4'd0 ? program_modulus(s0, s1, s2) : modulus;

        // end of the count: fb rises and the period taken at the last fall begins
        if (count + 4'd1 >= running) begin
            count <= 4'd0;
            fb <= 1'b1;
            modulus <= taken == 4'd0 ? running : taken;
        end else begin
            count <= count + 4'd1;
            modulus <= running;

            // fb falls, and S is taken for the next period
            if (count + 4'd1 == high_count(running)) begin
                fb <= 1'b0;
                taken <= program_modulus(s0, s1, s2);
            end
        end
    end
endmodule
