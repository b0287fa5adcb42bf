`timescale 1ns / 1ps

module regs_tb;

    logic clk = 1'b0;
    logic reset = 1'b1;
    logic we = 1'b0;
    logic [3:0] addr = '0;
    logic [11:0] wdata = '0;
    logic [15:0] rdata;
    logic set_lost = 1'b0;
    logic set_cal_fail = 1'b0;
    logic set_no_band = 1'b0;
    logic enable;
    logic enable_next;
    logic relock;
    logic band_override;
    logic manual;
    logic [3:0] ratio;
    logic [4:0] band;
    logic [9:0] word;
    logic [11:0] gain;
    int passed = 0;
    int failed = 0;
    int value;
    logic [3:0] unmapped[4] = '{4'h5, 4'h6, 4'h7, 4'hF};

    regs dut (
        .clk(clk),
        .reset(reset),
        .we(we),
        .addr(addr),
        .wdata(wdata),
        .rdata(rdata),
        .locked(1'b1),
        .busy(1'b0),
        .state(4'd8),
        .set_lost(set_lost),
        .set_cal_fail(set_cal_fail),
        .set_no_band(set_no_band),
        .band_now(5'd22),
        .word_now(10'd777),
        .count_step(16'd68),
        .gain_now(12'd300),
        .band_step(16'hABAC),
        .coarse_step(16'hC2E0),
        .enable(enable),
        .enable_next(enable_next),
        .relock(relock),
        .band_override(band_override),
        .manual(manual),
        .ratio(ratio),
        .band(band),
        .word(word),
        .gain(gain)
    );

    always #2 clk = ~clk;

    task automatic check(input string name, input bit ok);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s (rdata %h)", name, rdata);
        end
    endtask

    task automatic write(input logic [3:0] address, input logic [11:0] data);
        @(negedge clk);
        we = 1'b1;
        addr = address;
        wdata = data;
        @(negedge clk);
        we = 1'b0;
    endtask

    task automatic read(input logic [3:0] address, output int data);
        @(negedge clk);
        addr = address;
        @(negedge clk);
        data = int'(rdata);
    endtask

    initial begin
        repeat (2) @(negedge clk);
        reset = 1'b0;

        // reset values
        read(4'h0, value);
        check("CTRL resets to relock", value == 16'h0002);
        read(4'h1, value);
        check("RATIO resets to 12", value == 12);
        read(4'h2, value);
        check("BAND resets to 16", value == 16);
        read(4'h3, value);
        check("WORD resets to 512", value == 512);
        read(4'h4, value);
        check("GAIN resets to 256", value == 256);
        read(4'h8, value);
        check("STATUS shows locked and state 8, no sticky bit", value == 16'h0801);

        // read-only registers
        read(4'h9, value);
        check("BAND_NOW", value == 22);
        read(4'hA, value);
        check("WORD_NOW", value == 777);
        read(4'hB, value);
        check("COUNT_STEP", value == 68);
        read(4'hC, value);
        check("GAIN_NOW", value == 300);
        read(4'hD, value);
        check("BAND_STEP", value == 16'hABAC);
        read(4'hE, value);
        check("COARSE_STEP", value == 16'hC2E0);
        write(4'hE, 12'd5);
        read(4'hE, value);
        check("COARSE_STEP ignores a write", value == 16'hC2E0);
        write(4'h9, 12'd5);
        read(4'h9, value);
        check("BAND_NOW ignores a write", value == 22);
        foreach (unmapped[i]) begin
            read(unmapped[i], value);
            check($sformatf("address %0d reads zero", unmapped[i]), value == 0);
        end

        // writes and field widths
        write(4'h0, 12'hFFF);
        read(4'h0, value);
        check("CTRL holds four bits", value == 16'h000F && enable && relock && band_override && manual);
        write(4'h0, 12'h000);
        check("CTRL clears", !enable && !relock && !band_override && !manual);
        write(4'h2, 12'hFF5);
        read(4'h2, value);
        check("BAND holds five bits", value == 16'h0015 && band == 5'd21);
        write(4'h3, 12'hABC);
        read(4'h3, value);
        check("WORD holds ten bits", value == 16'h02BC && word == 10'h2BC);
        write(4'h4, 12'hFED);
        read(4'h4, value);
        check("GAIN holds twelve bits", value == 16'h0FED && gain == 12'hFED);

        // enable_next shows a CTRL write at its own edge
        @(negedge clk);
        we = 1'b1;
        addr = 4'h0;
        wdata = 12'h001;
        #0.1 check("enable_next follows the write", enable_next && !enable);
        @(negedge clk);
        we = 1'b0;
        check("enable set after the edge", enable && enable_next);

        // ratios 8 to 12 are taken, the rest refused
        for (int n = 0; n < 16; n++) begin
            write(4'h1, 12'd10);
            write(4'h8, 12'h010);
            write(4'h1, 12'(n));
            read(4'h1, value);
            if (n >= 8 && n <= 12) begin
                check($sformatf("ratio %0d taken", n), value == n && ratio == 4'(n));
                read(4'h8, value);
                check($sformatf("ratio %0d not refused", n), (value & 16'h0010) == 0);
            end else begin
                check($sformatf("ratio %0d refused, RATIO kept", n), value == 10 && ratio == 4'd10);
                read(4'h8, value);
                check($sformatf("ratio %0d sets ratio_refused", n), (value & 16'h0010) != 0);
            end
        end

        // sticky bits, set by their events and cleared by writing one
        write(4'h8, 12'h01E);
        @(negedge clk) {set_lost, set_cal_fail, set_no_band} = 3'b100;
        @(negedge clk) {set_lost, set_cal_fail, set_no_band} = 3'b010;
        @(negedge clk) {set_lost, set_cal_fail, set_no_band} = 3'b001;
        @(negedge clk) {set_lost, set_cal_fail, set_no_band} = 3'b000;
        read(4'h8, value);
        check("lost, cal_fail and no_band stick", (value & 16'h000E) == 16'h000E);
        write(4'h8, 12'h002);
        read(4'h8, value);
        check("writing 1 clears lost alone", (value & 16'h000E) == 16'h000C);
        write(4'h8, 12'h000);
        read(4'h8, value);
        check("writing 0 clears nothing", (value & 16'h000E) == 16'h000C);
        write(4'h8, 12'h00C);
        read(4'h8, value);
        check("cal_fail and no_band clear", (value & 16'h000E) == 0);
        @(negedge clk);
        we = 1'b1;
        addr = 4'h8;
        wdata = 12'h002;
        set_lost = 1'b1;
        @(negedge clk);
        we = 1'b0;
        set_lost = 1'b0;
        read(4'h8, value);
        check("a set wins over a clear at the same edge", (value & 16'h0002) != 0);

        $display("regs_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "regs_tb failed");
        $finish;
    end

endmodule
