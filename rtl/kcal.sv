module kcal #(
    parameter int BAND_STEP = 672  // band step in the word's 6.4 format
) (
    input  logic               clk,
    input  logic               reset,
    input  logic               abort,
    input  logic               start,
    input  logic [4:0]         band_start,
    input  logic               gain_start,
    input  logic [3:0]         ratio,

    input  logic               count_done,
    input  logic [12:0]        count,
    output logic               count_start,
    output logic [1:0]         window,

    input  logic signed [6:0]  error,
    input  logic [5:0]         fine_sent,

    output logic [4:0]         band,
    output logic [9:0]         preset,
    output logic signed [4:0]  kick,
    output logic [11:0]        scale,
    output logic [15:0]        count_step,
    output logic [4:0]         coarse_band,
    output logic [9:0]         coarse_step,
    output logic               coarse_default,
    output logic               done,
    output logic               gain_done,
    output logic               fail,
    output logic               no_band
);

    // plausible counts between fine codes 16 and 48 over 256 cycles (0.45 to 9.8 MHz a code)
    localparam logic signed [13:0] COUNT_STEP_MIN = 14'sd15;
    localparam logic signed [13:0] COUNT_STEP_MAX = 14'sd320;

    // coarse band steps of 27 to 57 fine codes, 6.4. A shift of 57 codes from beyond either rail
    // threshold still leaves the integral inside codes 0 to 63, and 27 lies as far below 42.
    localparam logic [11:0] COARSE_STEP_MIN = 12'd432;
    localparam logic [11:0] COARSE_STEP_MAX = 12'd912;

    // first scale from the count step, 256 * 62.26 / 12, where 62.26 counts is 1.90 MHz a code
    localparam logic [13:0] SCALE_PER_RATIO = 14'd1328;

    // nominal loop gain 0.3351 tdc lsb per fine code held one cycle, times 2^15
    localparam logic [13:0] GAIN_NOMINAL = 14'd10981;

    // scale window, 0.25 to 5.45 times the nominal loop gain
    localparam logic [11:0] SCALE_MIN = 12'd47;
    localparam logic [11:0] SCALE_MAX = 12'd1024;

    localparam int KICKS = 32;

    // kick reach in Q0.8, full reach being the 8-code kick with offsets of 0 to 7 codes
    localparam logic [12:0] REACH_FULL = 13'd256;

    typedef enum logic [3:0] {
        IDLE, COUNT_LOW, WAIT_LOW, COUNT_HIGH, WAIT_HIGH, CHECK, DIVIDE_WORD,
        DECIDE, DIVIDE_SCALE, COARSE_COUNT, COARSE_WAIT, COARSE_SLOPE, DIVIDE_COARSE,
        KICKS_RUN, GAIN_CHECK, DIVIDE_GAIN
    } state_t;

    state_t state;
    logic [4:0] home;
    logic [12:0] count_low;
    logic signed [13:0] slope;
    logic signed [14:0] word;
    logic stepped;
    logic [11:0] target;

    logic [1:0] leg;
    logic signed [14:0] coarse_rise;
    logic signed [14:0] coarse_slope;
    logic signed [14:0] coarse_operand;
    logic coarse_subtract;
    logic signed [14:0] coarse_sum;
    logic [4:0] nearest;

    logic divide_start;
    logic [25:0] dividend;
    logic [17:0] divisor;
    logic divide_done;
    logic [11:0] quotient;
    logic overflow;

    logic [4:0] slot;
    logic [1:0] phase;
    logic first;
    logic saturated;
    logic signed [12:0] error_sum;
    logic signed [13:0] fine_sum;
    logic negative;
    logic [4:0] next_slot;
    logic [2:0] offset;
    logic [12:0] reach_wanted;
    logic [8:0] reach;
    logic [4:0] kick_size;
    logic [3:0] offset_size;

    logic signed [13:0] target_offset;
    logic [13:0] magnitude;

    assign target = {ratio, 8'd0};
    assign target_offset = $signed({2'd0, target}) - $signed({1'b0, count_low});
    assign magnitude = target_offset < 0 ? 14'(-target_offset) : 14'(target_offset);

    // coarse boundary nearest the home band, 7|8, 15|16 or 23|24, named by its upper band
    assign nearest = home >= 5'd20 ? 5'd24 : home >= 5'd12 ? 5'd16 : 5'd8;

    // One adder serves both sums: the rise (upper band minus lower band) on the count's arrival
    // and the slope (code 48 minus code 16) on the cycle after it.
    assign coarse_operand = state == COARSE_SLOPE ? coarse_slope : coarse_rise;
    assign coarse_subtract = state == COARSE_SLOPE ? !leg[0] : !leg[1];
    assign coarse_sum = coarse_subtract ? coarse_operand - $signed({2'd0, count})
                                        : coarse_operand + $signed({2'd0, count});

    // kicks alternate in sign, and a smaller kick of the other sign one cycle ahead moves the
    // phase by 0 to 7 codes, so the tdc quantiser is read at spread points. Without it the
    // slow corner reads a kick of about one lsb as exactly one lsb and the gain comes out low.
    // The offsets run 0, 4, 2, 6, 1, 5, 3, 7, one for each pair of kicks.
    assign negative = slot[0];
    assign next_slot = slot + 5'd1;
    assign offset = {next_slot[1], next_slot[2], next_slot[3]};

    // The kick and its offsets shrink with the first scale where it predicts a loop gain above
    // 1.5 times nominal, so that the kicks stay clear of tdc saturation. They are not shrunk to
    // the nominal phase kick of 2.7 lsb because that reads up to 13 % off at N = 8.
    assign reach_wanted = 13'(scale) + 13'(scale[11:1]);
    assign reach = reach_wanted > REACH_FULL ? 9'd256 : reach_wanted[8:0];
    assign kick_size = 5'((reach + 9'd16) >> 5);
    assign offset_size = 4'((12'(offset) * 12'(reach) + 12'd128) >> 8);

    divide divider (
        .clk(clk),
        .reset(reset),
        .start(divide_start),
        .dividend(dividend),
        .divisor(divisor),
        .done(divide_done),
        .quotient(quotient),
        .overflow(overflow)
    );

    always_ff @(posedge clk) begin
        if (reset) begin
            state <= IDLE;
            count_start <= 1'b0;
            window <= 2'd2;
            band <= 5'd16;
            preset <= 10'd512;
            kick <= '0;
            scale <= 12'd256;
            count_step <= '0;
            coarse_band <= 5'd16;
            coarse_step <= 10'(BAND_STEP);
            coarse_default <= 1'b1;
            done <= 1'b0;
            gain_done <= 1'b0;
            fail <= 1'b0;
            no_band <= 1'b0;
            home <= 5'd16;
            count_low <= '0;
            slope <= '0;
            word <= '0;
            stepped <= 1'b0;
            leg <= '0;
            coarse_rise <= '0;
            coarse_slope <= '0;
            divide_start <= 1'b0;
            dividend <= '0;
            divisor <= '0;
            slot <= '0;
            phase <= '0;
            first <= 1'b0;
            saturated <= 1'b0;
            error_sum <= '0;
            fine_sum <= '0;
        end else begin
            count_start <= 1'b0;
            divide_start <= 1'b0;
            done <= 1'b0;
            gain_done <= 1'b0;
            fail <= 1'b0;
            no_band <= 1'b0;

            case (state)
                IDLE: begin
                    if (start) begin
                        band <= band_start;
                        home <= band_start;
                        preset <= 10'd512;
                        stepped <= 1'b0;
                        coarse_step <= 10'(BAND_STEP);
                        coarse_default <= 1'b1;
                        state <= COUNT_LOW;
                    end else if (gain_start) begin
                        slot <= '0;
                        phase <= '0;
                        first <= 1'b1;
                        saturated <= 1'b0;
                        error_sum <= '0;
                        fine_sum <= '0;
                        kick <= '0;
                        state <= KICKS_RUN;
                    end
                end

                // count step between fine codes 16 and 48
                COUNT_LOW: begin
                    preset <= 10'd256;
                    window <= 2'd2;
                    count_start <= 1'b1;
                    state <= WAIT_LOW;
                end

                WAIT_LOW: begin
                    if (count_done) begin
                        count_low <= count;
                        state <= COUNT_HIGH;
                    end
                end

                COUNT_HIGH: begin
                    preset <= 10'd768;
                    count_start <= 1'b1;
                    state <= WAIT_HIGH;
                end

                WAIT_HIGH: begin
                    if (count_done) begin
                        slope <= $signed({1'b0, count}) - $signed({1'b0, count_low});
                        state <= CHECK;
                    end
                end

                // fine word that the counts predict, 256 + 512 (target - count16) / slope
                CHECK: begin
                    count_step <= 16'(slope);
                    if (slope < COUNT_STEP_MIN || slope > COUNT_STEP_MAX) begin
                        fail <= 1'b1;
                        state <= IDLE;
                    end else begin
                        dividend <= {3'd0, magnitude, 9'd0} + 26'(slope >>> 1);
                        divisor <= 18'(slope);
                        divide_start <= 1'b1;
                        state <= DIVIDE_WORD;
                    end
                end

                DIVIDE_WORD: begin
                    if (divide_done) begin
                        if (overflow) word <= target_offset < 0 ? -15'sd4096 : 15'sd4096;
                        else if (target_offset < 0) word <= 15'sd256 - $signed({3'd0, quotient});
                        else word <= 15'sd256 + $signed({3'd0, quotient});
                        state <= DECIDE;
                    end
                end

                // one band step when the word lies outside codes 6 to 57, shifted by the network's
                // ratio and not counted again
                DECIDE: begin
                    if (word >= 15'sd96 && word <= 15'sd912) begin
                        preset <= 10'(word);
                        dividend <= 26'(SCALE_PER_RATIO * 14'(ratio)) + 26'(slope >>> 1);
                        divisor <= 18'(slope);
                        divide_start <= 1'b1;
                        state <= DIVIDE_SCALE;
                    end else if (word > 15'sd912 && home != 5'd31 && !stepped) begin
                        band <= home + 5'd1;
                        home <= home + 5'd1;
                        word <= word - 15'(BAND_STEP);
                        stepped <= 1'b1;
                    end else if (word < 15'sd96 && home != 5'd0 && !stepped) begin
                        band <= home - 5'd1;
                        home <= home - 5'd1;
                        word <= word + 15'(BAND_STEP);
                        stepped <= 1'b1;
                    end else if (word >= 15'sd0 && word <= 15'sd1008) begin
                        preset <= 10'(word);
                        dividend <= 26'(SCALE_PER_RATIO * 14'(ratio)) + 26'(slope >>> 1);
                        divisor <= 18'(slope);
                        divide_start <= 1'b1;
                        state <= DIVIDE_SCALE;
                    end else begin
                        no_band <= 1'b1;
                        state <= IDLE;
                    end
                end

                DIVIDE_SCALE: begin
                    if (divide_done) begin
                        if (overflow || quotient > SCALE_MAX) scale <= SCALE_MAX;
                        else if (quotient < SCALE_MIN) scale <= SCALE_MIN;
                        else scale <= quotient;
                        coarse_band <= nearest;
                        leg <= '0;
                        coarse_rise <= '0;
                        coarse_slope <= '0;
                        state <= COARSE_COUNT;
                    end
                end

                // Band step at the nearest coarse boundary, where one coarse element replaces seven
                // medium ones and mismatch moves the step by up to 4 codes. Each band is counted at
                // fine codes 16 and 48 over 128 cycles, lower band first.
                COARSE_COUNT: begin
                    band <= leg[1] ? coarse_band : coarse_band - 5'd1;
                    preset <= leg[0] ? 10'd768 : 10'd256;
                    window <= 2'd1;
                    count_start <= 1'b1;
                    state <= COARSE_WAIT;
                end

                COARSE_WAIT: begin
                    if (count_done) begin
                        coarse_rise <= coarse_sum;
                        state <= COARSE_SLOPE;
                    end
                end

                // step in 6.4, 512 rise / slope, the difference of the band centres over the mean
                // slope of the two bands
                COARSE_SLOPE: begin
                    coarse_slope <= coarse_sum;
                    leg <= leg + 2'd1;
                    if (leg != 2'd3) begin
                        state <= COARSE_COUNT;
                    end else if (coarse_rise > 0 && coarse_sum > 0) begin
                        dividend <= {3'd0, coarse_rise[13:0], 9'd0};
                        divisor <= {4'd0, coarse_sum[13:0]};
                        divide_start <= 1'b1;
                        state <= DIVIDE_COARSE;
                    end else begin
                        band <= home;
                        preset <= 10'(word);
                        done <= 1'b1;
                        state <= IDLE;
                    end
                end

                // a step outside its window keeps the network's ratio
                DIVIDE_COARSE: begin
                    if (divide_done) begin
                        if (!overflow && quotient >= COARSE_STEP_MIN && quotient <= COARSE_STEP_MAX) begin
                            coarse_step <= quotient[9:0];
                            coarse_default <= 1'b0;
                        end
                        band <= home;
                        preset <= 10'(word);
                        done <= 1'b1;
                        state <= IDLE;
                    end
                end

                // loop-gain kicks, four cycles a slot: kick, release, then the response
                // two cycles after the kick and the offset of the next slot
                KICKS_RUN: begin
                    phase <= phase + 2'd1;
                    case (phase)
                        2'd0: begin
                            first <= 1'b0;
                            if (!first) begin
                                error_sum <= negative ? error_sum - 13'(error) : error_sum + 13'(error);
                                saturated <= saturated || error == 7'sd33 || error == -7'sd33;
                                slot <= next_slot;
                            end
                            if (!first && slot == 5'(KICKS - 1)) begin
                                kick <= '0;
                                state <= GAIN_CHECK;
                            end else if (first || negative) begin
                                kick <= kick_size;
                            end else begin
                                kick <= -kick_size;
                            end
                        end

                        2'd1: kick <= '0;

                        2'd2: begin
                            error_sum <= negative ? error_sum + 13'(error) : error_sum - 13'(error);
                            fine_sum <= negative ? fine_sum - 14'(fine_sent) : fine_sum + 14'(fine_sent);
                            saturated <= saturated || error == 7'sd33 || error == -7'sd33;
                        end

                        default: begin
                            fine_sum <= negative ? fine_sum - 14'(fine_sent) : fine_sum + 14'(fine_sent);
                            if (slot == 5'(KICKS - 1)) kick <= '0;
                            else kick <= negative ? -$signed({1'b0, offset_size}) : $signed({1'b0, offset_size});
                        end
                    endcase
                end

                GAIN_CHECK: begin
                    if (saturated || error_sum >= 0 || fine_sum <= 0) begin
                        fail <= 1'b1;
                        state <= IDLE;
                    end else begin
                        dividend <= 26'(GAIN_NOMINAL * 26'(fine_sum)) + 26'({-error_sum, 5'd0});
                        divisor <= 18'({-error_sum, 6'd0});
                        divide_start <= 1'b1;
                        state <= DIVIDE_GAIN;
                    end
                end

                DIVIDE_GAIN: begin
                    if (divide_done) begin
                        if (overflow || quotient < SCALE_MIN || quotient > SCALE_MAX) begin
                            fail <= 1'b1;
                        end else begin
                            scale <= quotient;
                            gain_done <= 1'b1;
                        end
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase

            if (abort) begin
                count_start <= 1'b0;
                divide_start <= 1'b0;
                kick <= '0;
                done <= 1'b0;
                gain_done <= 1'b0;
                fail <= 1'b0;
                no_band <= 1'b0;
                state <= IDLE;
            end
        end
    end

endmodule
