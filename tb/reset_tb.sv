`timescale 1ns / 1ps

module reset_tb;

    localparam int RESET_EDGES = 4;
    localparam int RUN_EDGES = 64;

    logic ref_clk = 1'b0;
    logic rst_n;
    logic reg_we = 1'b0;
    logic [3:0] reg_addr = 4'h8;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic [2:0] c;
    logic [6:0] m;
    logic [62:0] f;
    logic [2:0] p;
    logic ben;
    logic en;
    logic oe;
    logic qen;
    logic locked;
    bit [9:0] unknown;
    bit [9:0] first_edge;
    int total;

    // the tdc, lead and counter inputs are left undriven
    paltick_logic dut (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .t(),
        .lead(),
        .q0(),
        .q1(),
        .reg_we(reg_we),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_rdata(reg_rdata),
        .c(c),
        .m(m),
        .f(f),
        .p(p),
        .ben(ben),
        .en(en),
        .oe(oe),
        .qen(qen),
        .locked(locked)
    );

    always #2 ref_clk = ~ref_clk;

    function automatic bit [9:0] unknown_ports();
        return {$isunknown(reg_rdata), $isunknown(c), $isunknown(m), $isunknown(f), $isunknown(p),
                $isunknown(ben), $isunknown(en), $isunknown(oe), $isunknown(qen), $isunknown(locked)};
    endfunction

    function automatic string names(input bit [9:0] ports);
        string list = "";
        string name[10] = '{"reg_rdata", "c", "m", "f", "p", "ben", "en", "oe", "qen", "locked"};
        for (int i = 0; i < 10; i++) if (ports[9 - i]) list = {list, " ", name[i]};
        if (list.len() == 0) list = " none";
        return list;
    endfunction

    // every flop starts unknown, rst_n goes from unknown to low between two edges
    initial begin
        #1 rst_n = 1'b0;
        @(posedge ref_clk) #0.1;
        first_edge = unknown_ports();
        repeat (RESET_EDGES - 1) @(posedge ref_clk);
        #0.1 unknown = unknown_ports();

        // released with the logic disabled, then each register read once
        @(negedge ref_clk) rst_n = 1'b1;
        for (int k = 0; k < RUN_EDGES; k++) begin
            @(negedge ref_clk) reg_addr = 4'(k);
            @(posedge ref_clk) #0.1;
            unknown |= unknown_ports();
        end

        total = 0;
        for (int i = 0; i < 10; i++) total += int'(unknown[i]);
        $display("unknown after the first reset edge:%s", names(first_edge));
        $display("unknown after %0d reset edges and %0d running edges:%s", RESET_EDGES, RUN_EDGES, names(unknown));
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
