`timescale 1ns / 1ps

module band_tb;

    logic clk = 1'b0;
    logic reset = 1'b1;
    logic start = 1'b0;
    logic [3:0] ratio = 4'd12;
    logic count_done = 1'b0;
    logic [12:0] count = '0;
    logic count_start;
    logic [4:0] trial;
    logic done;
    logic [4:0] chosen;
    int table_counts[32];
    int counts_made;
    int first_trial;
    int passed = 0;
    int failed = 0;

    band dut (
        .clk(clk),
        .reset(reset),
        .abort(1'b0),
        .start(start),
        .ratio(ratio),
        .count_done(count_done),
        .count(count),
        .count_start(count_start),
        .trial(trial),
        .done(done),
        .chosen(chosen)
    );

    always #2 clk = ~clk;

    // counter stand-in, answers 70 cycles after each start with the table's count of the band on the lines
    always @(posedge clk) begin
        if (count_start) begin
            counts_made++;
            if (counts_made == 1) first_trial = -1;
            fork
                begin
                    @(posedge clk);
                    if (first_trial == -1) first_trial = int'(trial);
                    repeat (68) @(posedge clk);
                    count <= 13'(table_counts[trial]);
                    count_done <= 1'b1;
                    @(posedge clk);
                    count_done <= 1'b0;
                end
            join_none
        end
    end

    task automatic check(input string name, input bit ok);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s (chosen %0d)", name, chosen);
        end
    endtask

    // the nearer of the two bands that bracket the target, the lower one on a tie
    function automatic int nearest(input int target);
        int low = -1;
        for (int b = 0; b < 32; b++) if (table_counts[b] <= target) low = b;
        if (low < 0) return 0;
        if (low == 31) return 31;
        if (table_counts[low + 1] - target < target - table_counts[low]) return low + 1;
        return low;
    endfunction

    task automatic search(input int n, output int result, output int made);
        ratio = 4'(n);
        counts_made = 0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        while (!done) @(posedge clk);
        #0.5;
        result = int'(chosen);
        made = counts_made;
    endtask

    int result;
    int made;
    int target;
    int base;
    int step;
    int seed = 7;

    initial begin
        repeat (2) @(negedge clk);
        reset = 1'b0;

        // random monotonic tables, 64-cycle counts from 1.4 to 4.9 GHz
        for (int run = 0; run < 300; run++) begin
            base = 340 + $urandom(seed) % 60;
            seed = seed + 1;
            table_counts[0] = base;
            for (int b = 1; b < 32; b++) begin
                step = 10 + $urandom % 40;
                table_counts[b] = table_counts[b - 1] + step;
            end
            search(8 + run % 5, result, made);
            target = 64 * (8 + run % 5);
            check($sformatf("run %0d nearest band", run), result == nearest(target));
            check($sformatf("run %0d count number", run), made == (table_counts[1] > target ? 6 : 5));
            check($sformatf("run %0d first trial at band 16", run), first_trial == 16);
        end

        // hand-made cases: exact hits, ties, below band 0 and above band 31
        for (int b = 0; b < 32; b++) table_counts[b] = 508 + 10 * b;
        search(12, result, made);
        check("target on band 26 exactly", result == 26 && made == 5);
        for (int b = 0; b < 32; b++) table_counts[b] = 507 + 10 * b;
        search(8, result, made);
        check("tie between bands 0 and 1 keeps 0", result == 0 && made == 6);
        for (int b = 0; b < 32; b++) table_counts[b] = 600 + 10 * b;
        search(8, result, made);
        check("target below band 0", result == 0 && made == 6);
        for (int b = 0; b < 32; b++) table_counts[b] = 100 + 10 * b;
        search(12, result, made);
        check("target above band 31", result == 31 && made == 5);
        for (int b = 0; b < 32; b++) table_counts[b] = 509 + 12 * b;
        search(8, result, made);
        check("band 0 counted sixth and nearer", result == 0 && made == 6);
        for (int b = 0; b < 32; b++) table_counts[b] = 500 + 12 * b;
        table_counts[21] = 765;
        table_counts[22] = 770;
        search(12, result, made);
        check("nearer band above", result == 22);

        $display("band_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "band_tb failed");
        $finish;
    end

endmodule
