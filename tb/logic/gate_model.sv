`timescale 1ns / 1fs

module gate_model (
    input  logic en,
    input  logic ck,
    input  logic oe,
    output logic clk_out,
    output logic open
);

    logic first = 1'b0;
    logic second = 1'b0;

    always @(posedge ck or negedge en) begin
        if (en !== 1'b1) begin
            first <= 1'b0;
            second <= 1'b0;
        end else begin
            first <= oe;
            second <= first;
        end
    end

    // transparent while ck is low
    always @(ck or second or en) begin
        if (en !== 1'b1) open = 1'b0;
        else if (ck === 1'b0) open = second;
    end

    assign clk_out = ck & open;

endmodule
