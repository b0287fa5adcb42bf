`timescale 1ns / 1fs

module fmeter_tb;

    logic clk = 1'b0;
    logic reset = 1'b1;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic [1:0] window = 2'd0;
    logic ck = 1'b0;
    logic gate = 1'b0;
    logic q0 = 1'b0;
    logic q1 = 1'b0;
    logic [10:0] edges;
    logic qen;
    logic done;
    logic [12:0] count;
    real ck_period = 0.4;
    int gated;
    int open_cycles;
    int passed = 0;
    int failed = 0;

    qcount counter (
        .q1(q1),
        .reset_n(rst_n),
        .value(edges)
    );

    fmeter dut (
        .clk(clk),
        .reset(reset),
        .abort(1'b0),
        .start(start),
        .window(window),
        .q0(q0),
        .q1(q1),
        .edges(edges),
        .qen(qen),
        .done(done),
        .count(count)
    );

    always #2 clk = ~clk;

    // dco and the divider's gated two-bit counter, qen passes while ck is low
    initial forever #(ck_period / 2.0) ck = ~ck;

    always @(negedge ck) gate = qen;

    always @(posedge ck) begin
        if (gate) begin
            {q1, q0} <= {q1, q0} + 2'd1;
            gated++;
        end
    end

    always @(posedge clk) if (qen) open_cycles++;

    task automatic check(input string name, input bit ok);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s (count %0d, gated %0d)", name, count, gated);
        end
    endtask

    task automatic measure(input logic [1:0] choice);
        window = choice;
        gated = 0;
        open_cycles = 0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        window = 2'd3 - choice;
        while (!done) @(posedge clk);
        #0.1;
    endtask

    int length;

    initial begin
        #1 rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        reset = 1'b0;

        // the count equals the gated ck edges exactly, from any counter state and at any rate
        for (int run = 0; run < 60; run++) begin
            ck_period = 0.204 + 0.0037 * ((run * 37) % 131);
            length = run % 3 == 0 ? 64 : run % 3 == 1 ? 128 : 256;
            measure(2'(run % 3));
            check($sformatf("run %0d count at %0.4f ns", run, ck_period), int'(count) == gated);
            check($sformatf("run %0d window of %0d cycles", run, length), open_cycles == length);
            check($sformatf("run %0d near the ideal", run),
                  $abs(real'(count) - 4.0 * length / ck_period) <= 1.0);
        end

        // the q1 counter wraps, 256 cycles at 4.9 GHz is 1254 q1 edges
        ck_period = 0.2041;
        repeat (3) begin
            measure(2'd2);
            check("count across the q1 counter wrap", int'(count) == gated);
        end

        $display("fmeter_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "fmeter_tb failed");
        $finish;
    end

endmodule
