`timescale 1ns / 1fs

// cold start against the behavioural oscillator with the fine step, band step, tdc lsb and
// ratio of a corner given as plusargs, prints what calibration found
module corner_tb;

    logic ref_clk = 1'b0;
    logic rst_n = 1'b1;
    logic reg_we = 1'b0;
    logic [3:0] reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic [15:0] t;
    logic lead;
    logic q0;
    logic q1;
    logic [2:0] c;
    logic [6:0] m;
    logic [62:0] f;
    logic [2:0] p;
    logic ben;
    logic en;
    logic oe;
    logic qen;
    logic locked;
    int ratio;
    int cycles;
    int value;
    real fine_hz;
    real band_hz;
    real lsb_s;
    real phase_ns;
    real gain;
    real offset_hz;

    paltick_logic dut (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .t(t),
        .lead(lead),
        .q0(q0),
        .q1(q1),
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

    plant oscillator (
        .ref_clk(ref_clk),
        .c(c),
        .m(m),
        .f(f),
        .p(p),
        .en(en),
        .qen(qen),
        .t(t),
        .lead(lead),
        .q0(q0),
        .q1(q1)
    );

    always #2 ref_clk = ~ref_clk;

    task automatic write(input logic [3:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_we = 1'b1;
        reg_addr = address;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    task automatic read(input logic [3:0] address, output int data);
        @(negedge ref_clk);
        reg_addr = address;
        @(negedge ref_clk);
        data = int'(reg_rdata);
    endtask

    initial begin
        if (!$value$plusargs("ratio=%d", ratio)) ratio = 12;
        if (!$value$plusargs("fine=%f", fine_hz)) fine_hz = 1.90e6;
        if (!$value$plusargs("lsb=%f", lsb_s)) lsb_s = 7.56e-12;
        if (!$value$plusargs("offset=%f", offset_hz)) offset_hz = 0.0;

        // bands 43 fine codes apart, the target offset_hz above band 16 at code 32
        band_hz = 43.0 * fine_hz;
        oscillator.fine_hz = fine_hz;
        oscillator.band_hz = band_hz;
        oscillator.lsb_s = lsb_s;
        oscillator.base_hz = ratio * 250.0e6 - 16.0 * band_hz - offset_hz;

        rst_n = 1'b0;
        repeat (3) @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (3) @(negedge ref_clk);
        write(4'h1, 16'(ratio));
        write(4'h0, 16'h0003);
        cycles = 0;
        while (!locked && cycles < 4000) begin
            @(posedge ref_clk);
            cycles++;
        end

        gain = fine_hz / (ratio * 250.0e6 * 250.0e6 * lsb_s);
        $display("lock_cycles = %0d", locked ? cycles : -1);
        read(4'h9, value);
        $display("band = %0d", value);
        read(4'hA, value);
        $display("word = %0.4f", value / 16.0);
        read(4'hB, value);
        $display("count_step = %0d", value);
        read(4'hC, value);
        $display("gain_scale = %0d", value);
        $display("gain_expected = %0.1f", 256.0 * 0.3351 / gain);
        read(4'h8, value);
        $display("status = %04h", 16'(value));
        $finish;
    end

endmodule
