module divide (
    input  logic        clk,
    input  logic        reset,
    input  logic        start,
    input  logic [25:0] dividend,
    input  logic [17:0] divisor,
    output logic        done,
    output logic [11:0] quotient,
    output logic        overflow
);

    logic [25:0] remainder;
    logic [29:0] shifted;
    logic [3:0] bit_index;
    logic running;

    assign shifted = {12'd0, divisor} << bit_index;

    // restoring division, one quotient bit a cycle from the top
    always_ff @(posedge clk) begin
        if (reset) begin
            remainder <= '0;
            quotient <= '0;
            overflow <= 1'b0;
            bit_index <= '0;
            running <= 1'b0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder <= dividend;
                quotient <= '0;
                overflow <= divisor == '0 || {4'd0, dividend} >= ({12'd0, divisor} << 12);
                bit_index <= 4'd11;
                running <= 1'b1;
            end else if (running) begin
                if ({4'd0, remainder} >= shifted) begin
                    remainder <= remainder - shifted[25:0];
                    quotient[bit_index] <= 1'b1;
                end
                if (bit_index == 0) begin
                    running <= 1'b0;
                    done <= 1'b1;
                end else begin
                    bit_index <= bit_index - 4'd1;
                end
            end
        end
    end

endmodule
