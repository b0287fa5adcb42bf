// stand-in for paltick_logic with qen and locked left without a reset, for the reset test's own test
module paltick_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [15:0] t,
    input  logic        lead,
    input  logic        q0,
    input  logic        q1,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic [2:0]  c,
    output logic [6:0]  m,
    output logic [62:0] f,
    output logic [2:0]  p,
    output logic        ben,
    output logic        en,
    output logic        oe,
    output logic        qen,
    output logic        locked
);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
            c <= '0;
            m <= '0;
            f <= '0;
            p <= '0;
            ben <= 1'b0;
            en <= 1'b0;
            oe <= 1'b0;
        end else begin
            reg_rdata <= {reg_wdata[11:0], reg_addr};
            if (reg_we && reg_addr == 4'h0) en <= reg_wdata[0];
        end
    end

    always_ff @(posedge ref_clk) begin
        qen <= qen;
        locked <= locked;
    end

endmodule
