module lock (
    input  logic       clk,
    input  logic       reset,
    input  logic       tracking,
    input  logic       locked_state,
    input  logic [4:0] count,
    input  logic       lead,
    input  logic [9:0] integral,
    input  logic [4:0] band_now,
    input  logic [7:0] step_down,
    input  logic [7:0] step_up,
    output logic       hold,
    output logic       lock_ok,
    output logic       lose,
    output logic       move_up,
    output logic       move_down,
    output logic [9:0] move_preset,
    output logic       refresh,
    output logic [7:0] refresh_step
);

    // integral within 6 codes of a rail, 6.4
    localparam logic [9:0] RAIL_LOW = 10'd96;
    localparam logic [9:0] RAIL_HIGH = 10'd912;
    localparam logic [9:0] INTEGRAL_TOP = 10'd1008;

    // band steps of at least 20 fine codes, Q6.2, and the same in 6.4
    localparam logic [7:0] BAND_STEP_MIN = 8'd80;
    localparam logic [10:0] MEASURED_MIN = 11'd320;
    localparam logic [10:0] MEASURED_MAX = 11'd1020;
    localparam logic [6:0] REFINE_CYCLES = 7'd64;

    logic [5:0] good_run;
    logic seen_lead;
    logic seen_lag;
    logic both_signs;
    logic [3:0] saturated_run;
    logic [4:0] rail_run;
    logic [6:0] refine_timer;
    logic refining;
    logic moved_up_last;
    logic [9:0] integral_before;
    logic near_low;
    logic near_high;
    logic [10:0] measured;
    logic [10:0] lowered;
    logic [10:0] raised;

    assign near_low = integral < RAIL_LOW;
    assign near_high = integral > RAIL_HIGH;
    assign both_signs = seen_lead && seen_lag;
    assign hold = good_run >= 6'd16 && both_signs;
    assign lock_ok = good_run == 6'd32 && both_signs;
    assign lowered = {1'b0, integral} - {1'b0, step_up, 2'b00};
    assign raised = {1'b0, integral} + {1'b0, step_down, 2'b00};
    assign measured = moved_up_last ? {1'b0, integral_before} - {1'b0, integral}
                                    : {1'b0, integral} - {1'b0, integral_before};

    // lock counter, |t| <= 2 with both lead signs in the run. A divider edge just ahead of the
    // falling-edge sample clears the tdc, which then reads 0 with an unchanging lead while the
    // phase is half a period off. A loop in lock dithers across zero, so it shows both signs.
    always_ff @(posedge clk) begin
        if (reset || !tracking || count > 5'd2) begin
            good_run <= '0;
            seen_lead <= 1'b0;
            seen_lag <= 1'b0;
        end else begin
            if (good_run != 6'd32) good_run <= good_run + 6'd1;
            if (lead) seen_lead <= 1'b1;
            else seen_lag <= 1'b1;
        end
    end

    always_ff @(posedge clk) begin
        if (reset || !locked_state) begin
            saturated_run <= '0;
            rail_run <= '0;
            refine_timer <= '0;
            refining <= 1'b0;
            moved_up_last <= 1'b0;
            integral_before <= '0;
            lose <= 1'b0;
            move_up <= 1'b0;
            move_down <= 1'b0;
            move_preset <= '0;
            refresh <= 1'b0;
            refresh_step <= '0;
        end else begin
            lose <= 1'b0;
            move_up <= 1'b0;
            move_down <= 1'b0;
            refresh <= 1'b0;

            // loss after 8 saturated cycles
            if (count == 5'd16) saturated_run <= saturated_run + 4'd1;
            else saturated_run <= '0;
            if (saturated_run == 4'd7 && count == 5'd16) lose <= 1'b1;

            // drift, one band step after 16 cycles near a rail
            if (move_up || move_down || !(near_low || near_high)) rail_run <= '0;
            else if (rail_run != 5'd16) rail_run <= rail_run + 5'd1;

            if (rail_run == 5'd16 && !refining && !move_up && !move_down) begin
                if (near_high && band_now != 5'd31 && step_up >= BAND_STEP_MIN) begin
                    move_up <= 1'b1;
                    move_preset <= lowered[10] ? 10'd0 : lowered[9:0];
                    moved_up_last <= 1'b1;
                    integral_before <= integral;
                end else if (near_low && band_now != 5'd0 && step_down >= BAND_STEP_MIN) begin
                    move_down <= 1'b1;
                    move_preset <= raised > {1'b0, INTEGRAL_TOP} ? INTEGRAL_TOP : raised[9:0];
                    moved_up_last <= 1'b0;
                    integral_before <= integral;
                end else if ((near_high && integral >= INTEGRAL_TOP) || (near_low && integral == 0)) begin
                    lose <= 1'b1;
                end
            end

            // the step just taken, measured by the settled integral, refreshes both band steps
            if (move_up || move_down) begin
                refining <= 1'b1;
                refine_timer <= REFINE_CYCLES;
            end else if (refining) begin
                refine_timer <= refine_timer - 7'd1;
                if (refine_timer == 0) begin
                    refining <= 1'b0;
                    if (measured >= MEASURED_MIN && measured <= MEASURED_MAX) begin
                        refresh <= 1'b1;
                        refresh_step <= measured[9:2];
                    end
                end
            end
        end
    end

endmodule
