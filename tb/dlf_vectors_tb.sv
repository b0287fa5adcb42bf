`timescale 1ns / 1ps

module dlf_vectors_tb #(
    parameter int KP = 1586,
    parameter int KI = 537
);

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic track = 1'b0;
    logic [4:0] count = '0;
    logic lead = 1'b0;
    logic [9:0] preset = '0;
    logic signed [10:0] shift = '0;
    logic [11:0] scale = 12'd256;
    logic [9:0] word;
    logic [9:0] integral_word;
    logic [5:0] fine;
    int passed = 0;
    int failed = 0;

    dlf #(.KP(KP), .KI(KI)) filter (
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
        .word(word),
        .fine(fine)
    );

    always #2 clk = ~clk;

    string path;
    int file;
    int fields;
    int line;
    int reset;
    int run;
    int code;
    int ahead;
    int value;
    int gain;
    int expected_word;
    int expected_fine;

    initial begin
        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=file");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);

        // one line per rising edge: reset track count lead preset scale, then the expected word and fine code
        line = 0;
        @(posedge clk);
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %d %d %d %d %d %d %d\n", reset, run, code, ahead, value, gain,
                             expected_word, expected_fine);
            if (fields <= 0) break;
            line++;
            if (fields != 8) $fatal(1, "%s:%0d: expected 8 fields, found %0d", path, line, fields);

            #1;
            rst_n = !reset[0];
            track = run[0];
            count = 5'(code);
            lead = ahead[0];
            preset = 10'(value);
            scale = 12'(gain);

            @(negedge clk) #1;
            if (word == 10'(expected_word) && fine == 6'(expected_fine)) begin
                passed++;
            end else begin
                failed++;
                if (failed <= 10)
                    $display("FAIL line %0d: word %0d fine %0d, expected %0d %0d", line, word, fine,
                             expected_word, expected_fine);
            end
            @(posedge clk);
        end
        $fclose(file);
        if (line == 0) $fatal(1, "%s holds no vectors", path);

        $display("dlf_vectors_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "dlf_vectors_tb failed");
        $finish;
    end

endmodule
