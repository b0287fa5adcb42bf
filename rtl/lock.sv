module lock #(
    parameter int BAND_STEP = 672  // medium band step in the integral's 6.4 format
) (
    input  logic       clk,
    input  logic       reset,
    input  logic       tracking,
    input  logic       locked_state,
    input  logic [4:0] count,
    input  logic       lead,
    input  logic [9:0] integral,
    input  logic [4:0] band_now,
    input  logic [4:0] coarse_band,
    input  logic [9:0] coarse_step,
    output logic       hold,
    output logic       lock_ok,
    output logic       lose,
    output logic       move_up,
    output logic       move_down,
    output logic [9:0] move_preset,
    output logic [9:0] move_step
);

    // integral within 6 codes of a rail, 6.4
    localparam logic [9:0] RAIL_LOW = 10'd96;
    localparam logic [9:0] RAIL_HIGH = 10'd912;
    localparam logic [9:0] INTEGRAL_TOP = 10'd1008;

    logic [5:0] good_run;
    logic seen_lead;
    logic seen_lag;
    logic both_signs;
    logic [3:0] saturated_run;
    logic [4:0] rail_run;
    logic near_low;
    logic near_high;
    logic [4:0] upper_band;
    logic [9:0] band_step;

    assign near_low = integral < RAIL_LOW;
    assign near_high = integral > RAIL_HIGH;

    // The step between adjacent bands is the network's ratio, a medium element being 42 fine
    // elements, and mismatch moves it by under half a code. Where a coarse element replaces
    // seven medium ones it moves by up to 4.2 codes, so that boundary takes the measured step.
    assign upper_band = near_high ? band_now + 5'd1 : band_now;
    assign band_step = upper_band == coarse_band ? coarse_step : 10'(BAND_STEP);

    assign both_signs = seen_lead && seen_lag;
    assign hold = good_run >= 6'd16 && both_signs;
    assign lock_ok = good_run == 6'd32 && both_signs;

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
            lose <= 1'b0;
            move_up <= 1'b0;
            move_down <= 1'b0;
            move_preset <= '0;
            move_step <= '0;
        end else begin
            lose <= 1'b0;
            move_up <= 1'b0;
            move_down <= 1'b0;

            // loss after 8 saturated cycles
            if (count == 5'd16) saturated_run <= saturated_run + 4'd1;
            else saturated_run <= '0;
            if (saturated_run == 4'd7 && count == 5'd16) lose <= 1'b1;

            // drift, one band step after 16 cycles near a rail
            if (move_up || move_down || !(near_low || near_high)) rail_run <= '0;
            else if (rail_run != 5'd16) rail_run <= rail_run + 5'd1;

            if (rail_run == 5'd16 && !move_up && !move_down) begin
                if (near_high && band_now != 5'd31) begin
                    move_up <= 1'b1;
                    move_preset <= integral - band_step;
                    move_step <= band_step;
                end else if (near_low && band_now != 5'd0) begin
                    move_down <= 1'b1;
                    move_preset <= integral + band_step;
                    move_step <= band_step;
                end else if ((near_high && integral >= INTEGRAL_TOP) || (near_low && integral == 0)) begin
                    lose <= 1'b1;
                end
            end
        end
    end

endmodule
