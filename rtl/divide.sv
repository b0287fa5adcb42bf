module divide (
    input  logic        clk,
    input  logic        reset,
    input  logic        start,
    input  logic [22:0] dividend,
    input  logic [13:0] divisor,
    output logic        done,
    output logic [11:0] quotient,
    output logic        overflow
);

    logic [13:0] remainder;
    logic [12:0] bits;
    logic [14:0] trial;
    logic [15:0] difference;
    logic take;
    logic [3:0] remaining;
    logic running;

    // The first of the 13 quotient bits is the overflow flag, set when the quotient would not fit
    // in 12 bits or the divisor is zero. The divisor is read at every step and must hold until done.
    // Without an overflow the remainder stays below the divisor, so a difference of 2^14 or more
    // cannot occur.
    assign trial = {remainder, bits[12]};
    assign difference = {1'b0, trial} - {2'b00, divisor};
    assign take = difference[15:14] == 2'b00;
    assign overflow = bits[12];
    assign quotient = bits[11:0];

    // restoring division, one quotient bit a cycle, the dividend's low bits shifting out as they enter
    always_ff @(posedge clk) begin
        if (reset) begin
            remainder <= '0;
            bits <= '0;
            remaining <= '0;
            running <= 1'b0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder <= {4'd0, dividend[22:13]};
                bits <= dividend[12:0];
                remaining <= 4'd12;
                running <= 1'b1;
            end else if (running) begin
                remainder <= take ? difference[13:0] : trial[13:0];
                bits <= {bits[11:0], take};
                if (remaining == 0) begin
                    running <= 1'b0;
                    done <= 1'b1;
                end else begin
                    remaining <= remaining - 4'd1;
                end
            end
        end
    end

endmodule
