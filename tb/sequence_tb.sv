`timescale 1ns / 1fs

module sequence_tb;

    localparam logic [3:0] CTRL = 4'h0;
    localparam logic [3:0] RATIO = 4'h1;
    localparam logic [3:0] BAND = 4'h2;
    localparam logic [3:0] WORD = 4'h3;
    localparam logic [3:0] GAIN = 4'h4;
    localparam logic [3:0] STATUS = 4'h8;
    localparam logic [3:0] BAND_NOW = 4'h9;
    localparam logic [3:0] WORD_NOW = 4'hA;
    localparam logic [3:0] COUNT_STEP = 4'hB;
    localparam logic [3:0] GAIN_NOW = 4'hC;
    localparam logic [3:0] COARSE_STEP = 4'hE;
    localparam logic [3:0] BAND_STEP = 4'hD;

    localparam logic [15:0] ENABLE = 16'h0001;
    localparam logic [15:0] RELOCK = 16'h0002;
    localparam logic [15:0] OVERRIDE = 16'h0004;
    localparam logic [15:0] MANUAL = 16'h0008;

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
    int counts;
    real gain_expected;
    real error_at_lock;
    bit recording = 1'b0;
    string bands_seen;
    int band_last;
    int band_on_lines;
    int oe_falls = 0;
    int reset_falls = 0;
    int lines_moved = 0;
    logic [72:0] lines_held;
    realtime oe_fall_time;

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

    // qen pulses, one for each count
    always @(posedge qen) counts++;

    // every band that the lines show, in order
    always @(posedge ref_clk) begin
        #0.1;
        band_on_lines = 8 * ($countones(c)) + $countones(m);
        if (recording && band_on_lines != band_last) bands_seen = {bands_seen, $sformatf(" %0d", band_on_lines)};
        band_last = band_on_lines;
    end

    // lines at every rising edge within two reference cycles of a fall of oe, until en falls. A fall
    // on rst_n takes en and the lines with it and is only counted.
    always @(negedge oe) begin
        #0.01;
        if (rst_n === 1'b0) reset_falls++;
        else if (en === 1'b1) begin
            oe_falls++;
            oe_fall_time = $realtime;
            #0.1 lines_held = {c, m, f};
            forever begin
                @(posedge ref_clk);
                if ($realtime - oe_fall_time > 7.9) break;
                #0.1;
                if (en !== 1'b1) break;
                if ({c, m, f} !== lines_held) lines_moved++;
            end
        end
    end

    task automatic record_bands;
        bands_seen = "";
        band_last = -1;
        recording = 1'b1;
    endtask

    // delay the ring so that the divider edges enter the tdc blind spot at the side away from
    // their drift, where they stay longest
    task automatic place_in_blind_spot;
        real first;
        real since;
        real drift;
        @(posedge ref_clk);
        #2.5;
        first = oscillator.feedback_edge - oscillator.reference_edge;
        repeat (4) @(posedge ref_clk);
        #2.5;
        since = oscillator.feedback_edge - oscillator.reference_edge;
        drift = since - first;
        if (drift > 2.0) drift = drift - 4.0;
        if (drift < -2.0) drift = drift + 4.0;
        oscillator.stretch_ns = 1.9 - (drift > 0.0 ? 0.8 : 0.2) * oscillator.blind_ns - since;
        while (oscillator.stretch_ns < 0.0) oscillator.stretch_ns = oscillator.stretch_ns + 4.0;
        while (oscillator.stretch_ns >= 4.0) oscillator.stretch_ns = oscillator.stretch_ns - 4.0;
    endtask

    task automatic check(input string name, input bit ok);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0t ns", name, $realtime);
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

    function automatic real loop_gain(input int ratio);
        return oscillator.fine_hz / (ratio * 250.0e6 * 250.0e6 * oscillator.lsb_s);
    endfunction

    initial begin
        // cold start at N = 12, the target 3.0 GHz lies at band 14, fine word 51.0, and the
        // coarse boundary 15|16 is counted after the home band
        restart();
        counts = 0;
        record_bands();
        write(CTRL, ENABLE | RELOCK);
        wait_lock(5000, cycles);
        recording = 1'b0;
        $display("cold start N = 12: %0d cycles, %0d counts, bands%s", cycles, counts, bands_seen);
        check("bands on the lines: search, band 14, the boundary 15|16, band 14",
              bands_seen == " 16 8 12 14 15 14 15 16 14");
        check("locks at N = 12", locked && oe);
        check("cold start within 10 us", cycles < 2500);
        read(BAND_NOW, value);
        check("band 14 at N = 12", value == 14);
        read(WORD_NOW, value);
        $display("word %0d/16", value);
        check("word near 51.0", value > 51 * 16 - 24 && value < 51 * 16 + 24);
        read(COUNT_STEP, value);
        $display("count step %0d", value);
        check("count step near 68.8", value >= 67 && value <= 71);
        read(BAND_STEP, value);
        check("band steps read 42 codes each way", value == 16'hA8A8);
        read(COARSE_STEP, value);
        $display("coarse step at band %0d %0d/16, default %0d", (value >> 10) & 31, value & 1023, value >> 15);
        check("coarse step 42.9 codes measured at 15|16", (value >> 10) == 16
              && $abs(real'(value & 1023) / 16.0 - 90.0 / 2.1) <= 1.5);
        read(GAIN_NOW, value);
        gain_expected = 256.0 * 0.3351 / loop_gain(12);
        $display("gain scale %0d, expected %0.1f", value, gain_expected);
        check("gain scale within 10 %", value > 0.9 * gain_expected && value < 1.1 * gain_expected);
        read(STATUS, value);
        check("status locked, no sticky bit", value == 16'h0801);
        check("p is 4 at N = 12", p == 3'd4);

        // refused ratio leaves everything running
        write(RATIO, 16'd13);
        read(STATUS, value);
        check("ratio 13 refused", (value & 16'h0010) != 0 && locked && oe);
        read(RATIO, value);
        check("RATIO keeps 12", value == 12);
        write(RATIO, 16'd7);
        check("ratio 7 refused", locked && oe && p == 3'd4);
        write(STATUS, 16'h0010);
        read(STATUS, value);
        check("ratio_refused clears", (value & 16'h0010) == 0);

        // ratio change to N = 8, oe drops before p moves
        record_bands();
        write(RATIO, 16'd8);
        @(posedge ref_clk);
        #0.1 check("oe low one edge after a ratio write", !oe && !locked);
        @(posedge ref_clk);
        #0.1 check("p still 4 while the gate closes", p == 3'd4);
        @(posedge ref_clk);
        #0.1 check("p moves to 0 two edges after oe", p == 3'd0);
        counts = 0;
        wait_lock(5000, cycles);
        recording = 1'b0;
        $display("relock N = 8: %0d cycles, %0d counts, bands%s", cycles, counts, bands_seen);
        check("bands on the lines after a ratio change", bands_seen == " 14 16 8 4 2 3 7 8 3");
        check("locks at N = 8", locked && oe);
        read(BAND_NOW, value);
        check("band 3 at N = 8", value == 3);
        read(GAIN_NOW, value);
        gain_expected = 256.0 * 0.3351 / loop_gain(8);
        $display("gain scale %0d, expected %0.1f", value, gain_expected);
        check("gain scale within 10 % at N = 8", value > 0.9 * gain_expected && value < 1.1 * gain_expected);

        // a reset clears oe, en and ben at once
        @(posedge ref_clk);
        #1 rst_n = 1'b0;
        #0.01 check("oe, en and ben fall at once on reset", !oe && !en && !ben);
        repeat (2) @(posedge ref_clk);
        #0.01 check("en and ben stay low over two edges", !en && !ben);
        repeat (2) @(negedge ref_clk);
        rst_n = 1'b1;

        // manual mode tracks at once from BAND, WORD and GAIN
        restart();
        write(BAND, 16'd14);
        write(WORD, 16'(51 * 16));
        write(GAIN, 16'd232);
        counts = 0;
        write(CTRL, ENABLE | RELOCK | MANUAL);
        wait_lock(1000, cycles);
        $display("manual: %0d cycles", cycles);
        check("manual mode locks", locked && oe && counts == 0);
        check("manual lock in under 400 cycles", cycles < 400);
        read(GAIN_NOW, value);
        check("manual gain in use", value == 232);
        read(BAND_STEP, value);
        check("band steps in manual mode as well", value == 16'hA8A8);

        // clearing enable drops oe at once and en two edges later
        write(CTRL, RELOCK);
        #0.01 check("oe low at the write edge", !oe && en);
        @(posedge ref_clk);
        #0.01 check("en high one edge after", en);
        @(posedge ref_clk);
        #0.01 check("en low two edges after", !en && !ben);

        // band override skips the search
        restart();
        write(BAND, 16'd14);
        counts = 0;
        write(CTRL, ENABLE | RELOCK | OVERRIDE);
        wait_lock(5000, cycles);
        $display("override: %0d cycles, %0d counts", cycles, counts);
        check("override locks at band 14", locked && c == 3'b001 && m == 7'b0111111);
        check("override makes two counts and four at the boundary", counts == 6);

        // drift walks the integral to the top rail, one band step holds lock
        oscillator.drift_hz = 0.0;
        repeat (200) begin
            oscillator.drift_hz = oscillator.drift_hz - 0.15e6;
            repeat (8) @(posedge ref_clk);
        end
        read(BAND_NOW, value);
        check("drift steps to band 15", value == 15 && locked && oe);
        read(STATUS, value);
        check("no loss while drifting", (value & 16'h0002) == 0);
        repeat (100) @(posedge ref_clk);
        read(WORD_NOW, value);
        $display("word after the move %0d/16", value);
        check("word back inside codes 6 to 57 after the move", value >= 96 && value <= 912 && locked && oe);
        oscillator.drift_hz = 0.0;

        // a frequency jump of 150 MHz loses lock, and relock searches again for band 16
        write(CTRL, ENABLE | RELOCK);
        oscillator.drift_hz = -150.0e6;
        repeat (40) @(posedge ref_clk);
        read(STATUS, value);
        check("jump loses lock", (value & 16'h0002) != 0 && !oe);
        wait_lock(5000, cycles);
        read(BAND_NOW, value);
        $display("relock after the jump: %0d cycles, band %0d", cycles, value);
        check("relocks at band 16", locked && oe && value == 16);
        write(STATUS, 16'h0002);

        // without relock the loop holds with the output off
        write(CTRL, ENABLE);
        oscillator.drift_hz = 0.0;
        repeat (60) @(posedge ref_clk);
        read(STATUS, value);
        check("no relock holds with oe low", (value >> 8) == 9 && (value & 16'h0002) != 0 && !oe && en);
        write(CTRL, 16'h0000);
        repeat (4) @(posedge ref_clk);

        // a ratio change during calibration and a stop during the search start cleanly
        restart();
        write(CTRL, ENABLE | RELOCK);
        do read(STATUS, value); while ((value >> 8) != 4);
        repeat (300) @(posedge ref_clk);
        write(RATIO, 16'd8);
        counts = 0;
        wait_lock(5000, cycles);
        read(BAND_NOW, value);
        $display("ratio change during calibration: %0d cycles, %0d counts", cycles, counts);
        check("relocks at N = 8 after a change during calibration", locked && value == 3 && counts == 11);
        restart();
        write(CTRL, ENABLE | RELOCK);
        do read(STATUS, value); while ((value >> 8) != 3);
        repeat (30) @(posedge ref_clk);
        check("counting during the search", qen);
        write(CTRL, RELOCK);
        @(posedge ref_clk) #0.1;
        check("a stop ends the count", !qen);
        repeat (4) @(posedge ref_clk);
        read(STATUS, value);
        check("stopped and idle", value == 16'h0000 && !en && !ben && !qen);

        // a divider edge in the tdc blind spot at the start of acquisition is no hold
        oscillator.blind_ns = 0.173;
        restart();
        write(CTRL, ENABLE | RELOCK);
        while (dut.sequencer.state != 4'd5) @(posedge ref_clk);
        place_in_blind_spot();
        wait_lock(5000, cycles);
        error_at_lock = oscillator.error_ns;
        read(STATUS, value);
        $display("blind spot in acquisition: lock after %0d more cycles, error %0.4f ns, status %h", cycles,
                 error_at_lock, value);
        check("blind spot in acquisition: calibrates and locks", locked && value == 16'h0801);
        check("blind spot in acquisition: locked on the reference edge", $abs(error_at_lock) < 0.025);

        // and no lock in manual mode, where lock detection comes at once
        restart();
        write(BAND, 16'd14);
        write(WORD, 16'(51 * 16));
        write(GAIN, 16'd232);
        write(CTRL, ENABLE | RELOCK | MANUAL);
        @(posedge en);
        repeat (3) @(posedge ref_clk);
        place_in_blind_spot();
        wait_lock(3000, cycles);
        error_at_lock = oscillator.error_ns;
        $display("blind spot in manual mode: lock after %0d cycles, error %0.4f ns", cycles, error_at_lock);
        check("blind spot in manual mode: locked on the reference edge", locked && $abs(error_at_lock) < 0.025);
        oscillator.blind_ns = 0.0;
        write(CTRL, RELOCK);
        repeat (4) @(posedge ref_clk);

        // no band: the whole range stays below 3.0 GHz
        oscillator.base_hz = 0.1e9;
        restart();
        write(CTRL, ENABLE | RELOCK);
        repeat (3000) @(posedge ref_clk);
        read(STATUS, value);
        $display("no band status %h", value);
        check("no_band reported", (value & 16'h0008) != 0 && (value >> 8) == 10);
        check("output off without a band", !oe && !locked && !en);
        oscillator.base_hz = 1.7e9;

        // a dead fine network is a calibration failure
        oscillator.fine_hz = 0.1e6;
        restart();
        write(CTRL, ENABLE | RELOCK);
        repeat (3000) @(posedge ref_clk);
        read(STATUS, value);
        check("cal_fail reported", (value & 16'h0004) != 0 && !oe);
        oscillator.fine_hz = 2.1e6;

        $display("oe fell %0d times with the ring running, the lines moved at %0d edges, %0d falls on a reset",
                 oe_falls, lines_moved, reset_falls);
        check("lines keep their code while the gate closes", oe_falls >= 5 && lines_moved == 0);

        $display("sequence_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "sequence_tb failed");
        $finish;
    end

endmodule
