`timescale 1ns / 1ps

module dlf_dsm_tb;

    localparam real KP = 1586.0 / 4096.0;
    localparam real KI = 537.0 / 65536.0;
    localparam int WORD_MAX = 1023;
    localparam logic [23:0] INTEGRAL_TOP = 24'd63 << 18;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic track = 1'b1;
    logic lead = 1'b1;
    logic [4:0] count = '0;
    logic [9:0] preset = 10'd512;
    logic signed [10:0] shift = '0;
    logic [11:0] scale = 12'd256;
    logic [9:0] word;
    logic [9:0] integral_word;
    logic [9:0] dsm_word = '0;
    logic [5:0] fine;
    int passed = 0;
    int failed = 0;

    dlf filter (
        .clk(clk),
        .rst_n(rst_n),
        .track(track),
        .count(count),
        .lead(lead),
        .preset(preset),
        .shift(shift),
        .scale(scale),
        .word(word),
        .integral_word(integral_word)
    );

    dsm modulator (
        .clk(clk),
        .rst_n(rst_n),
        .word(dsm_word),
        .fine(fine)
    );

    always #2 clk = ~clk;

    task automatic check(input string name, input bit ok);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s (word %0d, fine %0d, integral %0d)", name, word, fine, filter.integral);
        end
    endtask

    // inputs change after the falling edge, outputs are read just before the rising edge
    task automatic cycle(input bit reset, input bit run, input bit ahead, input int lines);
        @(negedge clk);
        rst_n = !reset;
        track = run;
        lead = ahead;
        count = 5'(lines);
        #1;
    endtask

    task automatic restart(input int value);
        preset = 10'(value);
        repeat (2) cycle(1, 1, 1, 0);
    endtask

    int total;
    int low;
    logic [9:0] shifted_word;
    logic [23:0] shifted_integral;
    real expected;

    initial begin
        // modulator mean over 16 cycles
        for (int integer_part = 0; integer_part < 64; integer_part += 21) begin
            for (int fraction = 0; fraction < 16; fraction++) begin
                @(negedge clk);
                rst_n = 1'b0;
                dsm_word = 10'(integer_part * 16 + fraction);
                @(negedge clk);
                rst_n = 1'b1;
                total = 0;
                repeat (16) begin
                    #1 total += fine;
                    @(negedge clk);
                end
                expected = integer_part == 63 ? 16 * 63 : 16 * integer_part + fraction;
                check($sformatf("dsm mean of word %0d", dsm_word), total == int'(expected));
            end
        end

        // the mean holds from any accumulator state
        dsm_word = 10'd331;
        repeat (16) begin
            total = 0;
            repeat (16) begin
                #1 total += fine;
                @(negedge clk);
            end
            check("dsm mean without reset", total == 16 * 20 + 11);
            dsm_word = dsm_word + 10'd1;
            repeat (3) @(negedge clk);
            dsm_word = dsm_word - 10'd1;
        end

        // modulator saturation and its carry during reset
        dsm_word = 10'd1023;
        low = 63;
        repeat (16) begin
            #1 if (fine != 6'd63) low = fine;
            @(negedge clk);
        end
        check("dsm saturates at 63", low == 63);
        dsm_word = 10'd15;
        rst_n = 1'b0;
        #1 check("dsm carry held in reset", fine == 6'd0);
        rst_n = 1'b1;

        // reset loads the preset
        preset = 10'd517;
        cycle(1, 1, 1, 16);
        check("word is preset in reset", word == 10'd517);
        @(posedge clk) #0.5;
        check("integral loads preset", filter.integral == 24'd517 << 14);
        cycle(1, 1, 0, 16);
        check("tdc ignored in reset", word == 10'd517);

        // sign of the correction, the integral reaching the word one edge later
        restart(512);
        cycle(0, 1, 1, 4);
        expected = 512.0 + 16.0 * KP * 4.5;
        check("lead raises the word", word > 10'd512);
        check("proportional step size", $abs(real'(word) - expected) <= 1.0);
        cycle(0, 1, 0, 0);
        expected = 512.0 + 16.0 * (KI * 4.5 - KP * 0.5);
        check("integral joins the word at the next edge", $abs(real'(word) - expected) <= 1.0);
        restart(512);
        cycle(0, 1, 0, 4);
        expected = 512.0 - 16.0 * KP * 4.5;
        check("lag lowers the word", word < 10'd512);
        check("proportional step size, lag", $abs(real'(word) - expected) <= 1.0);

        // no dead zone at count 0
        restart(512);
        repeat (40) cycle(0, 1, 1, 0);
        check("half lsb lead integrates up", filter.integral > 24'd512 << 14);
        restart(512);
        repeat (40) cycle(0, 1, 0, 0);
        check("half lsb lag integrates down", filter.integral < 24'd512 << 14);

        // alternating half lsb leaves the integral in place, read before the last lag is taken
        restart(512);
        repeat (20) begin
            cycle(0, 1, 1, 0);
            cycle(0, 1, 0, 0);
        end
        check("alternating half lsb holds", filter.integral == (24'd512 << 14) + 24'd1074);

        // integral clamps at the top and the word saturates
        restart(1000);
        repeat (400) cycle(0, 1, 1, 16);
        check("integral clamps at 63", filter.integral == INTEGRAL_TOP);
        check("integral word reads 63.0", integral_word == 10'd1008);
        check("word saturates at 63 15/16", word == 10'(WORD_MAX));
        cycle(0, 1, 0, 0);
        check("proportional leaves the top rail at once", word < 10'(WORD_MAX));
        cycle(0, 1, 0, 0);
        @(posedge clk) #0.5;
        check("integral leaves the top rail next", filter.integral < INTEGRAL_TOP);

        // no wind-up above 63, one lag of 4 brings the word below code 63 at once
        restart(1000);
        repeat (400) cycle(0, 1, 1, 16);
        cycle(0, 1, 0, 4);
        check("no wind-up at the top rail", word < 10'd1008);

        // and at the bottom
        restart(20);
        repeat (400) cycle(0, 1, 0, 16);
        check("integral clamps at 0", filter.integral == 24'd0);
        check("word saturates at 0", word == 10'd0);
        cycle(0, 1, 1, 0);
        check("leaves the bottom rail at once", word > 10'd0);

        // track low holds the preset
        restart(300);
        repeat (10) cycle(0, 1, 1, 10);
        cycle(0, 0, 1, 16);
        check("track low gives the preset", word == 10'd300);
        repeat (5) cycle(0, 0, 0, 16);
        check("track low ignores the tdc", word == 10'd300 && filter.integral == 24'd300 << 14);
        cycle(0, 1, 1, 0);
        check("track high runs from the preset", word >= 10'd300 && word <= 10'd304);

        // a band step's shift moves the word at once and the integral at the same edge, and tracking goes on
        restart(880);
        repeat (8) cycle(0, 1, 1, 3);
        shifted_word = word;
        @(posedge clk) #0.5;
        shifted_integral = filter.integral;
        restart(880);
        repeat (7) cycle(0, 1, 1, 3);
        @(posedge clk) #0.5 shift = -11'sd672;
        cycle(0, 1, 1, 3);
        check("shift moves the word by 42 codes", int'(word) == int'(shifted_word) - 672);
        @(posedge clk) #0.5;
        check("shift moves the integral by 42 codes", filter.integral == shifted_integral - (24'd672 << 14));
        shift = 11'sd672;
        cycle(0, 1, 1, 3);
        check("shift up restores the word", word > shifted_word && int'(word) - int'(shifted_word) <= 4);
        @(posedge clk) #0.5 shift = '0;

        // slope of the integral path
        restart(512);
        repeat (64) cycle(0, 1, 1, 2);
        @(posedge clk) #0.5;
        expected = (32.0 + 64.0 * KI * 2.5) * 262144.0;
        check("integral slope", $abs(real'(filter.integral) - expected) < 1.0);

        // gain scale, Q4.8, acts on both paths from the second edge after it changes
        for (int k = 0; k < 3; k++) begin
            scale = k == 0 ? 12'd256 : k == 1 ? 12'd512 : 12'd64;
            restart(512);
            cycle(0, 1, 1, 4);
            expected = 512.0 + 16.0 * KP * 4.5 * real'(scale) / 256.0;
            check($sformatf("proportional step at scale %0d", scale), $abs(real'(word) - expected) <= 1.0);
        end
        scale = 12'd256;
        restart(512);
        scale = 12'd1024;
        cycle(0, 1, 1, 4);
        expected = 512.0 + 16.0 * KP * 4.5 * 4.0;
        check("a new scale acts after the next edge", $abs(real'(word) - expected) <= 1.0);
        scale = 12'd256;
        restart(512);
        @(posedge clk) #0.5;
        check("integral word is the integral's top ten bits", integral_word == 10'd512);

        $display("dlf_dsm_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "dlf_dsm_tb failed");
        $finish;
    end

endmodule
