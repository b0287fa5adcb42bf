`timescale 1ns / 1ps

module lock_tb;

    logic clk = 1'b0;
    logic reset = 1'b1;
    logic tracking = 1'b0;
    logic locked_state = 1'b0;
    logic [4:0] count = 5'd3;
    logic lead = 1'b0;
    logic [9:0] integral = 10'd512;
    logic [4:0] band_now = 5'd16;
    logic [7:0] step_down = 8'd172;
    logic [7:0] step_up = 8'd168;
    logic hold;
    logic lock_ok;
    logic lose;
    logic move_up;
    logic move_down;
    logic [9:0] move_preset;
    logic refresh;
    logic [7:0] refresh_step;
    int passed = 0;
    int failed = 0;
    int events;
    int moves_up;
    int moves_down;
    int refreshes;

    lock dut (
        .clk(clk),
        .reset(reset),
        .tracking(tracking),
        .locked_state(locked_state),
        .count(count),
        .lead(lead),
        .integral(integral),
        .band_now(band_now),
        .step_down(step_down),
        .step_up(step_up),
        .hold(hold),
        .lock_ok(lock_ok),
        .lose(lose),
        .move_up(move_up),
        .move_down(move_down),
        .move_preset(move_preset),
        .refresh(refresh),
        .refresh_step(refresh_step)
    );

    always #2 clk = ~clk;

    always @(posedge clk) begin
        #0.25;
        if (lose) events++;
        if (move_up) moves_up++;
        if (move_down) moves_down++;
        if (refresh) refreshes++;
    end

    task automatic check(input string name, input bit ok);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0t", name, $time);
        end
    endtask

    // n cycles with this tdc count, the lead flag alternating as in a loop that dithers across zero
    task automatic cycles(input int n, input int code);
        repeat (n) begin
            @(negedge clk) count = 5'(code);
            lead = !lead;
            @(posedge clk) #0.5;
        end
    endtask

    // n cycles with this count and one lead sign
    task automatic one_sided(input int n, input int code, input bit sign);
        repeat (n) begin
            @(negedge clk) count = 5'(code);
            lead = sign;
            @(posedge clk) #0.5;
        end
    endtask

    task automatic clear;
        events = 0;
        moves_up = 0;
        moves_down = 0;
        refreshes = 0;
    endtask

    initial begin
        repeat (2) @(negedge clk);
        reset = 1'b0;

        // lock after 32 cycles with |t| <= 2
        tracking = 1'b1;
        cycles(15, 2);
        check("no hold after 15", !hold);
        cycles(1, 0);
        check("hold after 16", hold && !lock_ok);
        cycles(15, 1);
        check("no lock after 31", !lock_ok);
        cycles(1, 2);
        check("lock after 32", lock_ok);
        cycles(1, 3);
        check("|t| = 3 restarts the count", !lock_ok && !hold);
        cycles(32, 0);
        check("lock again after 32 more", lock_ok);
        tracking = 1'b0;
        cycles(1, 0);
        check("count cleared when not tracking", !hold);

        // a cleared tdc reads 0 with a fixed lead, which is neither hold nor lock
        tracking = 1'b1;
        one_sided(40, 0, 1'b0);
        check("40 cycles of 0 with lead low: no hold", !hold && !lock_ok);
        one_sided(1, 0, 1'b1);
        check("hold at the first sign change", hold && lock_ok);
        one_sided(1, 3, 1'b1);
        one_sided(32, 1, 1'b1);
        check("32 cycles of 1 with lead high: no lock", !hold && !lock_ok);
        one_sided(1, 2, 1'b0);
        check("lock once both signs are seen", hold && lock_ok);

        // |t| = 3 clears the signs seen before it
        one_sided(5, 0, 1'b1);
        one_sided(1, 3, 1'b0);
        one_sided(20, 0, 1'b0);
        check("signs before |t| = 3 do not count", !hold);
        one_sided(1, 1, 1'b1);
        check("hold after a sign change in the new run", hold && !lock_ok);
        tracking = 1'b0;
        cycles(1, 0);
        tracking = 1'b1;
        one_sided(15, 0, 1'b1);
        one_sided(1, 0, 1'b0);
        check("hold on the 16th cycle once both signs are seen", hold);
        tracking = 1'b0;
        cycles(1, 0);

        // loss after 8 saturated cycles
        tracking = 1'b1;
        locked_state = 1'b1;
        clear();
        cycles(7, 16);
        cycles(1, 15);
        cycles(7, 16);
        check("7 saturated cycles are no loss", events == 0);
        cycles(1, 16);
        check("8 saturated cycles lose lock", events == 1);
        locked_state = 1'b0;
        cycles(1, 0);
        locked_state = 1'b1;

        // 16 cycles above code 57 step up by the measured step
        clear();
        integral = 10'd930;
        cycles(16, 1);
        check("no step after 16 cycles", moves_up == 0);
        cycles(1, 1);
        check("step up after 17", moves_up == 1 && move_preset == 10'd930 - 10'd672 && events == 0);
        integral = 10'd260;
        cycles(64, 1);
        check("no refresh within 64 cycles", refreshes == 0);
        cycles(2, 1);
        check("refresh with the step taken", refreshes == 1 && refresh_step == 8'((930 - 260) >> 2));
        check("one step only", moves_up == 1);

        // 16 cycles under code 6 step down
        clear();
        integral = 10'd80;
        cycles(17, 1);
        check("step down", moves_down == 1 && move_preset == 10'd80 + 10'd688);
        integral = 10'd760;
        cycles(70, 1);
        check("refresh after a step down", refreshes == 1 && refresh_step == 8'((760 - 80) >> 2));

        // a step off the measured range leaves the steps alone
        clear();
        integral = 10'd930;
        cycles(17, 1);
        integral = 10'd900;
        cycles(70, 1);
        check("implausible step is not stored", moves_up == 1 && refreshes == 0);

        // no band left: wait near the rail, lose at the rail
        clear();
        band_now = 5'd31;
        integral = 10'd960;
        cycles(40, 1);
        check("band 31 near the top waits", moves_up == 0 && events == 0);
        integral = 10'd1008;
        cycles(3, 1);
        check("band 31 at the top rail loses lock", events >= 1);
        locked_state = 1'b0;
        cycles(1, 0);
        locked_state = 1'b1;
        clear();
        band_now = 5'd0;
        integral = 10'd0;
        cycles(20, 1);
        check("band 0 at the bottom rail loses lock", events >= 1 && moves_down == 0);
        locked_state = 1'b0;
        cycles(1, 0);
        locked_state = 1'b1;

        // no measured step, as in manual mode, means no band step
        clear();
        band_now = 5'd16;
        step_up = 8'd0;
        integral = 10'd1008;
        cycles(20, 1);
        check("no step without a measured step", moves_up == 0 && events >= 1);

        $display("lock_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "lock_tb failed");
        $finish;
    end

endmodule
