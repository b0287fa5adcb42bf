`timescale 1ns / 1ps

module kcal_tb;

    logic clk = 1'b0;
    logic reset = 1'b1;
    logic start = 1'b0;
    logic [4:0] band_start = 5'd16;
    logic gain_start = 1'b0;
    logic [3:0] ratio = 4'd12;
    logic count_done = 1'b0;
    logic [12:0] count = '0;
    logic count_start;
    logic [1:0] window;
    logic signed [6:0] error = 7'sd1;
    logic [5:0] fine_sent = 6'd32;
    logic [4:0] band;
    logic [9:0] preset;
    logic signed [4:0] kick;
    logic [11:0] scale;
    logic [15:0] count_step;
    logic [4:0] coarse_band;
    logic [9:0] coarse_step;
    logic coarse_default;
    logic done;
    logic gain_done;
    logic fail;
    logic no_band;
    int passed = 0;
    int failed = 0;

    kcal dut (
        .clk(clk),
        .reset(reset),
        .abort(1'b0),
        .start(start),
        .band_start(band_start),
        .gain_start(gain_start),
        .ratio(ratio),
        .count_done(count_done),
        .count(count),
        .count_start(count_start),
        .window(window),
        .error(error),
        .fine_sent(fine_sent),
        .band(band),
        .preset(preset),
        .kick(kick),
        .scale(scale),
        .count_step(count_step),
        .coarse_band(coarse_band),
        .coarse_step(coarse_step),
        .coarse_default(coarse_default),
        .done(done),
        .gain_done(gain_done),
        .fail(fail),
        .no_band(no_band)
    );

    always #2 clk = ~clk;

    // oscillator: f = 3 GHz at (centre band, centre code), band_hz a band and fine_hz a code,
    // and coarse_extra_hz more at each coarse boundary (7|8, 15|16, 23|24)
    real fine_hz = 1.9e6;
    real band_hz = 81.7e6;
    real coarse_extra_hz = 0.0;
    real centre_hz = 3.0e9;
    int centre_band = 16;
    real centre_code = 40.0;
    int counts_made;
    int counted[$];
    int windows[$];

    function automatic int crossings(input int b);
        int n = 0;
        for (int k = 8; k <= 24; k += 8) begin
            if (b >= k && centre_band < k) n++;
            if (b < k && centre_band >= k) n--;
        end
        return n;
    endfunction

    function automatic real oscillator(input int b, input int code);
        return centre_hz + (b - centre_band) * band_hz + crossings(b) * coarse_extra_hz
               + (code - centre_code) * fine_hz;
    endfunction

    // counter stand-in, the count of the lines at the start over the window
    task automatic answer(input int b, input int code, input int length);
        repeat (length + 4) @(posedge clk);
        count <= 13'(int'($floor(length * 4.0e-9 * oscillator(b, code))));
        count_done <= 1'b1;
        @(posedge clk);
        count_done <= 1'b0;
    endtask

    always @(posedge clk) begin
        if (count_start) begin
            counts_made++;
            counted.push_back(int'(band));
            windows.push_back(window == 2'd1 ? 128 : window == 2'd0 ? 64 : 256);
            fork
                answer(int'(band), int'(preset) >> 4, windows[$]);
            join_none
        end
    end

    task automatic check(input string name, input bit ok);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s (band %0d, preset %0d, count step %0d, scale %0d)", name, band, preset, count_step,
                     scale);
        end
    endtask

    typedef enum {DONE, FAILED, NO_BAND} outcome_t;

    task automatic calibrate(input int first_band, output outcome_t outcome);
        counts_made = 0;
        counted.delete();
        windows.delete();
        band_start = 5'(first_band);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        while (!(done || fail || no_band)) @(posedge clk);
        if (done) outcome = DONE;
        else if (fail) outcome = FAILED;
        else outcome = NO_BAND;
        @(negedge clk);
    endtask

    function automatic int count_of(input int b, input int code, input int length);
        return int'($floor(length * 4.0e-9 * oscillator(b, code)));
    endfunction

    // the word that the integer counts give
    real slope;
    real word_expected;
    int low;
    int high;
    outcome_t outcome;

    task automatic expect_counts(input int b, input int n);
        low = count_of(b, 16, 256);
        high = count_of(b, 48, 256);
        slope = high - low;
        word_expected = 256.0 + 512.0 * (256 * n - low) / slope;
    endtask

    // the integer results that the counts give, each quotient rounded as the logic rounds it
    function automatic int exact_word(input int n);
        int offset = 256 * n - low;
        int quotient = (512 * (offset < 0 ? -offset : offset) + (high - low) / 2) / (high - low);
        return offset < 0 ? 256 - quotient : 256 + quotient;
    endfunction

    function automatic int exact_scale(input int n);
        return (1328 * n + (high - low) / 2) / (high - low);
    endfunction

    function automatic int exact_coarse_step(input int upper);
        int lower_low = count_of(upper - 1, 16, 128);
        int lower_high = count_of(upper - 1, 48, 128);
        int upper_low = count_of(upper, 16, 128);
        int upper_high = count_of(upper, 48, 128);
        return 512 * (upper_low + upper_high - lower_low - lower_high)
               / (lower_high - lower_low + upper_high - upper_low);
    endfunction

    // oscillator whose count step at ratio n gives the first scale 256 * 0.3351 / estimate,
    // with the target at band 16, code 40
    task automatic first_scale_for(input real estimate, input int n);
        fine_hz = 472431.0 * n * estimate;
        band_hz = 43.0 * fine_hz;
        centre_hz = n * 250.0e6;
        centre_band = 16;
        centre_code = 40.0;
        ratio = 4'(n);
        calibrate(16, outcome);
    endtask

    // open-loop phase for the kicks, moved by fine_sent and read by the quantiser on the falling edge.
    // It drifts by 0.012 lsb a cycle, as the closed loop wanders, so the quantiser is read at many points.
    real gain;
    real theta;
    real scale_expected;
    int code_now;

    always @(posedge clk) fine_sent <= 6'(32 + int'(kick));

    always @(negedge clk) begin
        code_now = int'($floor(theta < 0 ? -theta : theta));
        if (code_now > 16) code_now = 16;
        error <= theta >= 0 ? 7'(2 * code_now + 1) : -7'(2 * code_now + 1);
        theta = theta - gain * (int'(fine_sent) - 32) + 0.012;
    end

    task automatic measure(input real loop_gain, input real phase, output outcome_t result);
        gain = loop_gain;
        theta = phase;
        repeat (4) @(posedge clk);
        @(negedge clk) gain_start = 1'b1;
        @(negedge clk) gain_start = 1'b0;
        while (!(gain_done || fail)) @(posedge clk);
        if (gain_done) result = DONE;
        else result = FAILED;
        @(negedge clk);
    endtask

    // Coarse boundary step of the given number of codes, all other steps 42 codes, the target at
    // word 32 in the home band. The step is read from counts at codes 16 and 48 in both bands.
    real coarse_codes;

    task automatic coarse_case(input int home_band, input int upper, input real fine, input real codes);
        string name;
        name = $sformatf("home %0d, %0.2f MHz a code, coarse step %0.0f", home_band, fine / 1.0e6, codes);
        fine_hz = fine;
        band_hz = 42.0 * fine;
        coarse_extra_hz = (codes - 42.0) * fine;
        centre_hz = 3.0e9;
        centre_band = home_band;
        centre_code = 32.0;
        ratio = 4'd12;
        calibrate(home_band, outcome);
        coarse_codes = real'(coarse_step) / 16.0;
        $display("coarse step, %s: %0.3f codes", name, coarse_codes);
        check({name, ": home band and word kept"}, outcome == DONE && band == 5'(home_band)
              && $abs(real'(preset) / 16.0 - 32.0) < 0.6);
        check({name, ": four counts of 128 cycles across the boundary"}, counts_made == 6
              && counted[2] == upper - 1 && counted[3] == upper - 1 && counted[4] == upper && counted[5] == upper
              && windows[2] == 128 && windows[3] == 128 && windows[4] == 128 && windows[5] == 128);
        check({name, ": boundary"}, coarse_band == 5'(upper));
        if (codes >= 27.0 && codes <= 57.0) begin
            check({name, ": step within 1.5 codes"}, !coarse_default && $abs(coarse_codes - codes) <= 1.5);
            check({name, ": step exact"}, int'(coarse_step) == exact_coarse_step(upper));
        end else begin
            check({name, ": out of window, 42 codes kept"}, coarse_default && coarse_step == 10'd672);
        end
    endtask

    int kick_values[$];
    real gains[5] = '{0.134, 0.335, 0.65, 1.47, 1.75};

    initial begin
        repeat (2) @(negedge clk);
        reset = 1'b0;

        // typical, the target at band 16 word 40
        expect_counts(16, 12);
        calibrate(16, outcome);
        check("typical calibrates", outcome == DONE && band == 16);
        check("typical count step", count_step == 16'(high - low));
        check("typical word", $abs(real'(preset) - word_expected) <= 1.0);
        check("typical word near 40", $abs(real'(preset) / 16.0 - 40.0) < 0.6);
        check("typical two counts in the home band, then four at the boundary 15|16", counts_made == 6
              && counted[0] == 16 && counted[1] == 16 && windows[0] == 256 && windows[1] == 256
              && counted[2] == 15 && counted[3] == 15 && counted[4] == 16 && counted[5] == 16
              && windows[2] == 128 && windows[5] == 128);
        check("typical first scale", $abs(real'(scale) - 1328.0 * 12.0 / slope) <= 1.0);
        check("typical word and first scale exact", int'(preset) == exact_word(12) && int'(scale) == exact_scale(12));

        // word 60 steps one band up and drops by 42 codes, with no further count
        centre_code = 60.0;
        expect_counts(16, 12);
        calibrate(16, outcome);
        check("word 60 steps up", outcome == DONE && band == 17 && counts_made == 6 && counted[1] == 16);
        check("word 60 shifted by 42 codes", $abs(real'(preset) - (word_expected - 672.0)) <= 1.0);
        check("word 60 keeps the home band's first scale", $abs(real'(scale) - 1328.0 * 12.0 / slope) <= 1.0);

        // word 3 steps one band down and rises by 42 codes
        centre_code = 3.0;
        expect_counts(16, 12);
        calibrate(16, outcome);
        check("word 3 steps down", outcome == DONE && band == 15 && counts_made == 6 && counted[1] == 16);
        check("word 3 shifted by 42 codes", $abs(real'(preset) - (word_expected + 672.0)) <= 1.0);

        // one step only: a word two bands away is refused above and kept in range below
        centre_code = 110.0;
        calibrate(16, outcome);
        check("word 110 steps once and finds no band", outcome == NO_BAND && band == 17 && counts_made == 2);
        centre_code = -37.0;
        expect_counts(16, 12);
        calibrate(16, outcome);
        check("word -37 steps once and keeps word 5", outcome == DONE && band == 15
              && $abs(real'(preset) - (word_expected + 672.0)) <= 1.0 && preset < 10'd96);

        // band 31 with the target at word 60 is kept, at word 70 there is no band
        centre_band = 31;
        centre_code = 60.0;
        calibrate(31, outcome);
        check("band 31 keeps word 60", outcome == DONE && band == 31 && $abs(real'(preset) / 16.0 - 60.0) < 0.6);
        centre_band = 30;
        calibrate(30, outcome);
        check("band 30 steps to band 31 and counts the boundary 23|24", outcome == DONE && band == 31
              && counts_made == 6 && counted[2] == 23 && counted[5] == 24 && coarse_band == 24);
        centre_band = 31;
        centre_code = 70.0;
        calibrate(31, outcome);
        check("no band above band 31", outcome == NO_BAND);
        centre_band = 0;
        centre_code = -10.0;
        calibrate(0, outcome);
        check("no band below band 0", outcome == NO_BAND);

        // coarse boundary steps at the three corners' fine steps, on both sides of 42 codes
        coarse_case(16, 16, 1.9e6, 46.0);
        coarse_case(16, 16, 1.9e6, 38.0);
        coarse_case(13, 16, 1.05e6, 46.0);
        coarse_case(13, 16, 1.05e6, 38.0);
        coarse_case(9, 8, 4.3e6, 46.0);
        coarse_case(9, 8, 4.3e6, 38.0);
        coarse_case(19, 16, 1.9e6, 42.0);

        // the nearest boundary, ties going to the lower one, and the ends
        coarse_case(11, 8, 1.9e6, 44.0);
        coarse_case(12, 16, 1.9e6, 44.0);
        coarse_case(20, 24, 1.9e6, 40.0);
        coarse_case(2, 8, 1.9e6, 40.0);
        coarse_case(30, 24, 1.9e6, 40.0);

        // steps near the ends of 27 to 57 codes are taken, one outside keeps the network's ratio
        // and is flagged, and the next calibration measures again
        coarse_case(16, 16, 1.9e6, 29.0);
        coarse_case(16, 16, 1.9e6, 55.0);
        coarse_case(16, 16, 1.9e6, 60.0);
        coarse_case(16, 16, 1.9e6, 24.0);
        coarse_case(16, 16, 1.9e6, 46.0);
        coarse_extra_hz = 0.0;

        // calibration failures
        centre_band = 16;
        centre_code = 40.0;
        fine_hz = 0.2e6;
        band_hz = 43.0 * fine_hz;
        calibrate(16, outcome);
        check("count step too small fails", outcome == FAILED);
        fine_hz = 12.0e6;
        band_hz = 43.0 * fine_hz;
        calibrate(16, outcome);
        check("count step too large fails", outcome == FAILED);

        // N = 8 at the fast corner's step, first scale near 0.3
        band_hz = 43.0 * 4.3e6;
        fine_hz = 4.3e6;
        centre_hz = 2.0e9;
        ratio = 4'd8;
        expect_counts(16, 8);
        calibrate(16, outcome);
        check("N = 8 calibrates", outcome == DONE && band == 16);
        check("N = 8 word", $abs(real'(preset) - word_expected) <= 1.0);
        check("N = 8 first scale", $abs(real'(scale) - 1328.0 * 8.0 / slope) <= 1.0);
        check("N = 8 word and first scale exact", int'(preset) == exact_word(8) && int'(scale) == exact_scale(8));

        // the kick and its offsets follow the first scale above 1.5 times nominal: at 75, 8 x 1.5 x 75 / 256
        fork
            measure(0.335 * 256.0 / 75.0, 0.3, outcome);
            begin
                kick_values.delete();
                @(posedge gain_start);
                repeat (140) begin
                    @(posedge clk) #0.5;
                    kick_values.push_back(int'(kick));
                end
            end
        join
        check("fast first scale kick 1 is +4", kick_values[1] == 4 && kick_values[2] == 0 && kick_values[3] == 0);
        check("fast first scale kick 2 is -4", kick_values[4] == 0 && kick_values[5] == -4);
        check("fast first scale offsets 2 1 3 0 2 1 3", kick_values[8] == -2 && kick_values[16] == -1
              && kick_values[24] == -3 && kick_values[32] == 0 && kick_values[40] == -2 && kick_values[48] == -1
              && kick_values[56] == -3);

        // at a nominal first scale: +8 then -8, each led by an offset of the other sign, 0 4 2 6 1 5 3 7
        first_scale_for(0.3351, 12);
        check("nominal first scale", scale >= 255 && scale <= 257);
        fork
            measure(0.335, 0.3, outcome);
            begin
                kick_values.delete();
                @(posedge gain_start);
                repeat (140) begin
                    @(posedge clk) #0.5;
                    kick_values.push_back(int'(kick));
                end
            end
        join
        check("kick 1 is +8", kick_values[1] == 8 && kick_values[2] == 0 && kick_values[3] == 0);
        check("kick 2 is -8 after no offset", kick_values[4] == 0 && kick_values[5] == -8);
        check("kick 3 is +8 after an offset of -4", kick_values[8] == -4 && kick_values[9] == 8);
        check("kick 4 is -8 after an offset of +4", kick_values[12] == 4 && kick_values[13] == -8);
        check("kick 5 offset -2", kick_values[16] == -2);
        check("kick 7 offset -6", kick_values[24] == -6);
        check("kick 31 offset -7", kick_values[120] == -7);
        check("no kick after the last", kick_values[128] == 0 && kick_values[131] == 0);

        // loop gain from 0.4 to 5.2 times nominal, open loop, at several phases, each after the
        // count step that predicts it, and the fast corner's 1.29 times more than predicted
        foreach (gains[i]) begin
            scale_expected = 256.0 * 0.3351 / gains[i];
            for (int k = 0; k < 4; k++) begin
                first_scale_for(gains[i] / (gains[i] > 1.0 ? 1.29 : 1.0), gains[i] > 0.5 ? 8 : 12);
                measure(gains[i], 0.1 + 0.25 * k, outcome);
                check($sformatf("gain %0.3f phase %0d measured", gains[i], k),
                      outcome == DONE && $abs(real'(scale) / scale_expected - 1.0) < 0.06);
            end
        end
        first_scale_for(0.3351, 12);
        measure(0.05, 0.3, outcome);
        check("gain 0.15 of nominal fails", outcome == FAILED);
        first_scale_for(0.3351, 12);
        measure(2.6, 0.3, outcome);
        check("gain 7.8 times the first scale's saturates and fails", outcome == FAILED);

        $display("kcal_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "kcal_tb failed");
        $finish;
    end

endmodule
