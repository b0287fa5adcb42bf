`timescale 1ns / 1fs

module line_hold_tb;

    localparam logic [3:0] CTRL = 4'h0;
    localparam logic [3:0] RATIO = 4'h1;
    localparam logic [3:0] BAND = 4'h2;
    localparam logic [3:0] WORD = 4'h3;
    localparam logic [3:0] GAIN = 4'h4;
    localparam logic [3:0] STATUS = 4'h8;
    localparam logic [3:0] WORD_NOW = 4'hA;

    localparam logic [15:0] ENABLE = 16'h0001;
    localparam logic [15:0] RELOCK = 16'h0002;
    localparam logic [15:0] OVERRIDE = 16'h0004;
    localparam logic [15:0] MANUAL = 16'h0008;

    localparam logic [3:0] FAIL_STATE = 4'd10;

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
    int passed = 0;
    int failed = 0;
    int cycles;
    int value;

    // edges watched after each fall of oe while the ring runs
    int falls;
    int kept;
    int moved;
    logic [72:0] held;
    realtime fall_time;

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

    function automatic int band_code();
        return 8 * $countones(c) + $countones(m);
    endfunction

    // lines at every rising edge within two reference cycles of the fall, until en falls
    always @(negedge oe) begin
        if (en === 1'b1) begin
            falls++;
            fall_time = $realtime;
            #0.1 held = {c, m, f};
            forever begin
                @(posedge ref_clk);
                if ($realtime - fall_time > 7.9) break;
                #0.1;
                if (en !== 1'b1) break;
                if ({c, m, f} === held) kept++;
                else begin
                    moved++;
                    $display("lines moved %0.1f ns after oe fell: band %0d fine %0d", $realtime - fall_time,
                             band_code(), $countones(f));
                end
            end
        end
    end

    task automatic watch;
        falls = 0;
        kept = 0;
        moved = 0;
    endtask

    task automatic check(input string name, input bit ok);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0.1f ns", name, $realtime);
        end
    endtask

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

    task automatic restart;
        oscillator.drift_hz = 0.0;
        oscillator.fine_hz = 2.1e6;
        @(negedge ref_clk);
        rst_n = 1'b0;
        repeat (3) @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (3) @(negedge ref_clk);
    endtask

    task automatic wait_lock(input int limit, output int taken);
        taken = 0;
        while (!locked && taken < limit) begin
            @(posedge ref_clk);
            taken++;
        end
    endtask

    // band 14 at word 51.0 is 3.0 GHz at N = 12
    task automatic manual_lock(input string name, input logic [15:0] control);
        restart();
        write(BAND, 16'd14);
        write(WORD, 16'(51 * 16));
        write(GAIN, 16'd232);
        write(CTRL, control | MANUAL);
        wait_lock(1000, cycles);
        $display("%s: manual lock in %0d cycles", name, cycles);
        check({name, ": manual lock"}, locked && oe && band_code() == 14);
        repeat (20) @(posedge ref_clk);
    endtask

    task automatic lines_kept(input string name);
        $display("%s: %0d falls of oe, %0d edges kept, %0d moved", name, falls, kept, moved);
        check({name, ": lines keep their code until en falls"}, falls == 1 && kept >= 1 && moved == 0);
    endtask

    initial begin
        // enable cleared, the lines return to band 16 and code 32 with en
        manual_lock("enable cleared", ENABLE | RELOCK);
        watch();
        write(CTRL, RELOCK);
        @(negedge en) #0.1;
        lines_kept("enable cleared");
        check("enable cleared: band 16 and code 32 once en falls", band_code() == 16 && $countones(f) == 32);

        // reset between edges, oe, en, ben and the lines clear at once and stay cleared
        manual_lock("reset", ENABLE | RELOCK);
        @(posedge ref_clk);
        #1 rst_n = 1'b0;
        #0.01 check("reset: oe, en and ben fall at once", !oe && !en && !ben);
        check("reset: band 0 and code 0 at once", band_code() == 0 && $countones(f) == 0);
        repeat (2) @(posedge ref_clk);
        #0.1 check("reset: outputs and lines stay cleared over two edges",
                   !oe && !en && !ben && band_code() == 0 && $countones(f) == 0);
        repeat (2) @(negedge ref_clk);
        rst_n = 1'b1;

        // ratio change with the integral walked 5 codes off WORD, which the old line source reloaded
        manual_lock("ratio change", ENABLE | RELOCK);
        repeat (20) begin
            oscillator.drift_hz = oscillator.drift_hz + 0.5e6;
            repeat (8) @(posedge ref_clk);
        end
        repeat (100) @(posedge ref_clk);
        read(WORD_NOW, value);
        $display("ratio change: integral %0.2f codes", value / 16.0);
        check("ratio change: integral away from WORD", value < 48 * 16 && locked);
        watch();
        write(RATIO, 16'd11);
        @(posedge ref_clk);
        #0.1 check("ratio change: oe low one edge after the write", !oe);
        @(posedge ref_clk);
        #0.1 check("ratio change: p still 4 while the gate closes", p == 3'd4);
        @(posedge ref_clk);
        #0.1 check("ratio change: p moves two edges after oe", p == 3'd3);
        lines_kept("ratio change");

        // loss with relock, manual mode reloads BAND and WORD
        manual_lock("loss with relock", ENABLE | RELOCK);
        watch();
        oscillator.drift_hz = -150.0e6;
        wait (!oe);
        repeat (4) @(posedge ref_clk);
        read(STATUS, value);
        check("loss with relock: lost", (value & 16'h0002) != 0);
        lines_kept("loss with relock");

        // loss without relock, the filter keeps tracking behind the held lines with its integral in range
        manual_lock("loss without relock", ENABLE);
        watch();
        oscillator.drift_hz = -20.0e6;
        wait (!oe);
        repeat (4) @(posedge ref_clk);
        read(STATUS, value);
        check("loss without relock: holding", (value >> 8) == 9 && (value & 16'h0002) != 0 && en);
        lines_kept("loss without relock");

        // a failure turns en off with oe already low, the lines wait for en as well
        restart();
        oscillator.fine_hz = 0.1e6;
        write(BAND, 16'd14);
        write(CTRL, ENABLE | RELOCK | OVERRIDE);
        cycles = 0;
        do begin
            @(posedge ref_clk) #0.1;
            cycles++;
        end while (dut.sequencer.state_code != FAIL_STATE && cycles < 3000);
        held = {c, m, f};
        kept = 0;
        moved = 0;
        while (en) begin
            @(posedge ref_clk) #0.1;
            if (!en) break;
            if ({c, m, f} === held) kept++;
            else moved++;
        end
        read(STATUS, value);
        $display("failure: status %h, %0d edges kept, %0d moved", value, kept, moved);
        check("failure: cal_fail", (value & 16'h0004) != 0 && !oe && !en);
        check("failure: lines keep their code until en falls", kept >= 1 && moved == 0);

        $display("line_hold_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "line_hold_tb failed");
        $finish;
    end

endmodule
