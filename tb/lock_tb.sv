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
    logic [4:0] coarse_band = 5'd8;
    logic [9:0] coarse_step = 10'd608;
    logic hold;
    logic lock_ok;
    logic lose;
    logic move_up;
    logic move_down;
    logic [9:0] move_preset;
    logic [9:0] move_step;
    int passed = 0;
    int failed = 0;
    int events;
    int moves_up;
    int moves_down;

    lock dut (
        .clk(clk),
        .reset(reset),
        .tracking(tracking),
        .locked_state(locked_state),
        .count(count),
        .lead(lead),
        .integral(integral),
        .band_now(band_now),
        .coarse_band(coarse_band),
        .coarse_step(coarse_step),
        .hold(hold),
        .lock_ok(lock_ok),
        .lose(lose),
        .move_up(move_up),
        .move_down(move_down),
        .move_preset(move_preset),
        .move_step(move_step)
    );

    always #2 clk = ~clk;

    always @(posedge clk) begin
        #0.25;
        if (lose) events++;
        if (move_up) moves_up++;
        if (move_down) moves_down++;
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

    // one cycle out of the locked state clears the rail and saturation runs
    task automatic leave_lock;
        locked_state = 1'b0;
        cycles(1, 0);
        locked_state = 1'b1;
    endtask

    task automatic clear;
        events = 0;
        moves_up = 0;
        moves_down = 0;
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

        // 16 cycles above code 57 step up, the integral lowered by 42 codes
        clear();
        integral = 10'd930;
        cycles(16, 1);
        check("no step after 16 cycles", moves_up == 0);
        cycles(1, 1);
        check("step up after 17", moves_up == 1 && move_preset == 10'd930 - 10'd672 && events == 0);
        integral = 10'd258;
        cycles(40, 1);
        check("one step only", moves_up == 1 && moves_down == 0);

        // 16 cycles under code 6 step down, the integral raised by 42 codes
        clear();
        integral = 10'd80;
        cycles(17, 1);
        check("step down", moves_down == 1 && move_preset == 10'd80 + 10'd672 && move_step == 10'd672);

        // the rail run restarts after a step, so a loop still near the rail waits 16 more cycles
        cycles(16, 1);
        check("no second step within 16 cycles", moves_down == 1);
        cycles(2, 1);
        check("second step 18 cycles after the first", moves_down == 2 && move_preset == 10'd80 + 10'd672 && move_step == 10'd672);

        // the step is the same at the rails of the integral
        integral = 10'd1008;
        leave_lock();
        clear();
        cycles(17, 1);
        check("step up from the top rail", moves_up == 1 && move_preset == 10'd336 && events == 0);
        integral = 10'd0;
        leave_lock();
        clear();
        cycles(17, 1);
        check("step down from the bottom rail", moves_down == 1 && move_preset == 10'd672 && events == 0);

        // a lock that ends clears the rail run
        integral = 10'd930;
        leave_lock();
        clear();
        cycles(10, 1);
        leave_lock();
        cycles(16, 1);
        check("rail run restarts after a loss", moves_up == 0);
        cycles(1, 1);
        check("then steps", moves_up == 1);

        // the measured step at the coarse boundary 15|16 both ways, 42 codes at its neighbours
        coarse_band = 5'd16;
        coarse_step = 10'd736;
        band_now = 5'd15;
        integral = 10'd930;
        leave_lock();
        clear();
        cycles(17, 1);
        check("15 to 16 takes the measured step", moves_up == 1 && move_preset == 10'd930 - 10'd736 && move_step == 10'd736);
        band_now = 5'd16;
        integral = 10'd80;
        leave_lock();
        clear();
        cycles(17, 1);
        check("16 to 15 takes the measured step", moves_down == 1 && move_preset == 10'd80 + 10'd736 && move_step == 10'd736);
        integral = 10'd930;
        leave_lock();
        clear();
        cycles(17, 1);
        check("16 to 17 takes 42 codes", moves_up == 1 && move_preset == 10'd930 - 10'd672 && move_step == 10'd672);
        band_now = 5'd15;
        integral = 10'd80;
        leave_lock();
        clear();
        cycles(17, 1);
        check("15 to 14 takes 42 codes", moves_down == 1 && move_preset == 10'd80 + 10'd672 && move_step == 10'd672);
        band_now = 5'd14;
        integral = 10'd930;
        leave_lock();
        clear();
        cycles(17, 1);
        check("14 to 15 takes 42 codes", moves_up == 1 && move_preset == 10'd930 - 10'd672 && move_step == 10'd672);
        band_now = 5'd17;
        integral = 10'd80;
        leave_lock();
        clear();
        cycles(17, 1);
        check("17 to 16 takes 42 codes", moves_down == 1 && move_preset == 10'd80 + 10'd672 && move_step == 10'd672);

        // a short measured step, and the coarse boundary 7|8 from both sides
        coarse_band = 5'd8;
        coarse_step = 10'd608;
        band_now = 5'd7;
        integral = 10'd1008;
        leave_lock();
        clear();
        cycles(17, 1);
        check("7 to 8 from the top rail takes the measured step", moves_up == 1 && move_preset == 10'd400);
        band_now = 5'd8;
        integral = 10'd0;
        leave_lock();
        clear();
        cycles(17, 1);
        check("8 to 7 from the bottom rail takes the measured step", moves_down == 1 && move_preset == 10'd608);

        // the longest step taken, 57 codes, keeps the integral in range from just past either threshold
        coarse_step = 10'd912;
        band_now = 5'd7;
        integral = 10'd913;
        leave_lock();
        clear();
        cycles(17, 1);
        check("57 codes up from just above code 57", moves_up == 1 && move_preset == 10'd1);
        band_now = 5'd8;
        integral = 10'd95;
        leave_lock();
        clear();
        cycles(17, 1);
        check("57 codes down from just below code 6", moves_down == 1 && move_preset == 10'd1007);
        band_now = 5'd16;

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

        $display("lock_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "lock_tb failed");
        $finish;
    end

endmodule
