`timescale 1ns / 1fs

module models_tb;

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL models_tb: %s at %0.3f ns", what, $realtime);
        end
    endtask

    // detector with unequal sides, so that a swapped side or sign shows
    logic ref_clk = 1'b0;
    logic fb = 1'b1;
    logic [15:0] t;
    logic lead;

    detector_model detector (
        .ref_clk(ref_clk),
        .fb(fb),
        .t(t),
        .lead(lead)
    );

    // fb edge at dt ns from the ref edge at start, read at the falling ref edge 2 ns after it
    int sampled_code;
    logic sampled_lead;

    task automatic pair(input real start, input real dt, output int code, output logic sign);
        fork
            begin
                #(start - $realtime);
                ref_clk = 1'b1;
                #2.0;
                ref_clk = 1'b0;
                sampled_code = $countones(t);
                sampled_lead = lead;
            end
            begin
                #(start + dt - 0.5 - $realtime);
                fb = 1'b0;
                #0.5;
                fb = 1'b1;
            end
        join
        code = sampled_code;
        sign = sampled_lead;
    endtask

    // oscillator, divider and gate
    logic run = 1'b0;
    logic [2:0] c = 3'b000;
    logic [6:0] m = 7'b0000000;
    logic [62:0] f = '0;
    logic ck;
    logic en = 1'b0;
    logic [2:0] p = 3'd4;
    logic qen = 1'b0;
    logic divided, q0, q1;

    dco_model dco (
        .run(run),
        .c(c),
        .m(m),
        .f(f),
        .ck(ck)
    );

    divider_model divider (
        .ck(ck),
        .en(en),
        .p(p),
        .qen(qen),
        .fb(divided),
        .q0(q0),
        .q1(q1)
    );

    logic ben = 1'b0;
    logic bias_en = 1'b0;
    logic settled;

    bias_model bias (
        .ben(ben),
        .en(bias_en),
        .settled(settled)
    );

    int ck_edges = 0;
    int fb_edges = 0;
    real last_fb = 0.0;
    real fb_period = 0.0;
    always @(posedge ck) ck_edges++;
    always @(posedge divided) begin
        fb_edges++;
        fb_period = $realtime - last_fb;
        last_fb = $realtime;
    end

    initial begin
        int code;
        logic sign;
        int start_edges;
        logic [1:0] count_start;

        for (int k = 1; k <= 16; k++) begin
            detector.late_ps[k] = 10.0 * k;
            detector.early_ps[k] = 6.0 * k;
        end
        detector.valid_late_ns = 0.1;
        detector.valid_early_ns = 0.1;

        // fb late reads the late side with lead high, fb early the early side with lead low
        pair(10.0, 0.035, code, sign);
        check(code == 3 && sign === 1'b1, $sformatf("fb 35 ps late reads %0d lead %b, expected 3 lead 1", code, sign));
        pair(20.0, -0.035, code, sign);
        check(code == 5 && sign === 1'b0, $sformatf("fb 35 ps early reads %0d lead %b, expected 5 lead 0", code, sign));
        pair(30.0, 0.004, code, sign);
        check(code == 0 && sign === 1'b1, $sformatf("fb 4 ps late reads %0d lead %b, expected 0 lead 1", code, sign));
        pair(40.0, 1.0, code, sign);
        check(code == 16 && sign === 1'b1, $sformatf("fb 1 ns late reads %0d lead %b, expected 16 lead 1", code, sign));

        // a later edge after the sample leaves the running line, saturated, in the samplers
        pair(50.0, 2.5, code, sign);
        check(code == 16 && sign === 1'b1, $sformatf("fb 2.5 ns late reads %0d lead %b, expected 16 lead 1", code,
                                                       sign));

        divider.delay_points = 1;
        divider.delay_ghz[0] = 3.0;
        divider.delay_ns[0] = 0.013;

        // band 8 * coarse + medium from the lines that are high, in any order
        for (int b = 0; b < 32; b++)
            for (int k = 0; k < 64; k++) dco.frequency[b][k] = 2.0e9 + b * 1.0e8 + k * 1.0e6;
        c = 3'b100;
        m = 7'b0101001;
        f = 63'h7;
        #0.01;
        check(dco.band == 11 && dco.fine == 3, $sformatf("band %0d fine %0d, expected 11 and 3", dco.band, dco.fine));

        // frequency after settling, 3.103 GHz against ck edges over 100 ns
        run = 1'b1;
        #20.0;
        start_edges = ck_edges;
        #100.0;
        check(ck_edges - start_edges >= 310 && ck_edges - start_edges <= 311,
              $sformatf("%0d ck edges in 100 ns, expected 310 or 311", ck_edges - start_edges));

        // first fb edge on the 5th ck edge after en, then N = 12, then N = 8 from the next reload
        @(negedge ck);
        start_edges = ck_edges;
        en = 1'b1;
        @(posedge divided);
        check(ck_edges - start_edges == 5, $sformatf("first fb edge after %0d ck edges, expected 5",
                                                     ck_edges - start_edges));
        #60.0;
        check(fb_period > 12 / 3.103 - 0.01 && fb_period < 12 / 3.103 + 0.01,
              $sformatf("fb period %0.4f ns at N 12, expected %0.4f", fb_period, 12 / 3.103));
        p = 3'd0;
        #20.0;
        check(fb_period > 8 / 3.103 - 0.01 && fb_period < 8 / 3.103 + 0.01,
              $sformatf("fb period %0.4f ns at N 8, expected %0.4f", fb_period, 8 / 3.103));

        // counter holds while qen is low and counts ck modulo 4 while it is high
        count_start = {q1, q0};
        start_edges = ck_edges;
        #10.0;
        check({q1, q0} === count_start, "q0 and q1 moved while qen was low");
        @(negedge ck);
        qen = 1'b1;
        start_edges = ck_edges;
        repeat (13) @(posedge ck);
        @(negedge ck);
        qen = 1'b0;
        #1.0;
        check({q1, q0} === 2'(int'(count_start) + 13),
              $sformatf("counter %0d after 13 ck edges from %0d, expected %0d", {q1, q0}, count_start,
                        2'(int'(count_start) + 13)));

        // en low holds the divider with fb high and stops the ring
        en = 1'b0;
        run = 1'b0;
        #5.0;
        start_edges = fb_edges;
        #20.0;
        check(divided === 1'b1 && fb_edges == start_edges && ck === 1'b0, "divider or ring ran with en low");

        // bias: en 40 ns after ben is early, 60 ns is not
        ben = 1'b1;
        #40.0;
        bias_en = 1'b1;
        #1.0;
        check(bias.early_enables == 1, $sformatf("%0d early enables counted, expected 1", bias.early_enables));
        bias_en = 1'b0;
        ben = 1'b0;
        #5.0;
        check(bias.early_disables == 0, "ben falling after en counted as early");
        ben = 1'b1;
        #60.0;
        bias_en = 1'b1;
        #1.0;
        check(bias.early_enables == 1 && settled === 1'b1, "en 60 ns after ben counted as early");
        ben = 1'b0;
        #1.0;
        check(bias.early_disables == 1 && settled === 1'b0, "ben falling under en not counted");

        $display("models_tb: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
