module qcount (
    input  logic        q1,
    input  logic        reset_n,
    output logic [10:0] value
);

    // rst_n is released only while qen is low, so q1 is static then
    always_ff @(posedge q1 or negedge reset_n) begin
        if (!reset_n) value <= '0;
        else value <= value + 11'd1;
    end

endmodule
