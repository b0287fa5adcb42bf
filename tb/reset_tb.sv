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
    bit [9:0] stopped;
    bit [9:0] stopped_late;
    bit [9:0] not_cleared;
    bit clock_on = 1'b0;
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

    // the clock is held low while clock_on is clear
    always #2 ref_clk = clock_on ? ~ref_clk : 1'b0;

    function automatic bit [9:0] unknown_ports();
        return {$isunknown(reg_rdata), $isunknown(c), $isunknown(m), $isunknown(f), $isunknown(p),
                $isunknown(ben), $isunknown(en), $isunknown(oe), $isunknown(qen), $isunknown(locked)};
    endfunction

    // the analog side needs ben, en, oe and the network lines without a clock, the rest act one edge later
    localparam bit [9:0] CLEARED = 10'b0111011100;

    // ports that are unknown or away from their reset value
    function automatic bit [9:0] uncleared_ports();
        return {1'b0, c !== 3'd0, m !== 7'd0, f !== 63'd0, 1'b0,
                ben !== 1'b0, en !== 1'b0, oe !== 1'b0, 2'b00};
    endfunction

    function automatic string names(input bit [9:0] ports);
        string list = "";
        string name[10] = '{"reg_rdata", "c", "m", "f", "p", "ben", "en", "oe", "qen", "locked"};
        for (int i = 0; i < 10; i++) if (ports[9 - i]) list = {list, " ", name[i]};
        if (list.len() == 0) list = " none";
        return list;
    endfunction

    task automatic write(input logic [3:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_we = 1'b1;
        reg_addr = address;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    // every flop starts unknown, rst_n goes from unknown to low with the clock stopped
    initial begin
        int waited;
        #1 rst_n = 1'b0;
        #20 stopped = unknown_ports() & CLEARED;

        // then the clock starts with rst_n still low
        clock_on = 1'b1;
        @(posedge ref_clk) #0.1;
        first_edge = unknown_ports();
        repeat (RESET_EDGES - 1) @(posedge ref_clk);
        #0.1 unknown = first_edge | unknown_ports();

        // released with the logic disabled, then each register read once
        @(negedge ref_clk) rst_n = 1'b1;
        for (int k = 0; k < RUN_EDGES; k++) begin
            @(negedge ref_clk) reg_addr = 4'(k);
            @(posedge ref_clk) #0.1;
            unknown |= unknown_ports();
        end

        // enabled until en rises, then the clock stops and rst_n falls
        write(4'h0, 16'h0001);
        waited = 0;
        while (en !== 1'b1 && waited < 64) begin
            @(posedge ref_clk) #0.1;
            unknown |= unknown_ports();
            waited++;
        end
        @(negedge ref_clk) clock_on = 1'b0;
        #10 rst_n = 1'b0;
        #20 stopped_late = unknown_ports() & CLEARED;
        not_cleared = uncleared_ports();
        if (waited == 64) not_cleared[3] = 1'b1;

        total = 0;
        for (int i = 0; i < 10; i++) total += int'(unknown[i] || stopped[i] || stopped_late[i] || not_cleared[i]);
        $display("unknown with ref_clk stopped and rst_n low:%s", names(stopped));
        $display("unknown after the first reset edge:%s", names(first_edge));
        $display("unknown after %0d reset edges and %0d running edges:%s", RESET_EDGES, RUN_EDGES, names(unknown));
        if (waited == 64) $display("en never rose after enable");
        else $display("en high after %0d edges of enable", waited);
        $display("unknown after rst_n falls with ref_clk stopped:%s", names(stopped_late));
        $display("not at the reset value after rst_n falls with ref_clk stopped:%s", names(not_cleared));
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
