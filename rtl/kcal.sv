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
    localparam logic signed [14:0] COUNT_STEP_MIN = 15'sd15;
    localparam logic signed [14:0] COUNT_STEP_MAX = 15'sd320;

    // coarse band steps of 27 to 57 fine codes, 6.4. A shift of 57 codes from beyond either rail
    // threshold still leaves the integral inside codes 0 to 63, and 27 lies as far below 42.
    localparam logic signed [14:0] COARSE_STEP_MIN = 15'sd432;
    localparam logic signed [14:0] COARSE_STEP_MAX = 15'sd912;

    // word limits, codes 6 to 57 without a band step and 0 to 63 after it
    localparam logic signed [14:0] WORD_MIN = 15'sd96;
    localparam logic signed [14:0] WORD_MAX = 15'sd912;
    localparam logic signed [14:0] WORD_LAST = 15'sd1008;

    // first scale from the count step, 256 * 62.26 / 12, where 62.26 counts is 1.90 MHz a code
    localparam logic signed [14:0] SCALE_PER_RATIO = 15'sd1328;

    // nominal loop gain 0.3351 tdc lsb per fine code held one cycle, times 2^15
    localparam logic [13:0] GAIN_NOMINAL = 14'd10981;

    // scale window, 0.25 to 5.45 times the nominal loop gain
    localparam logic [11:0] SCALE_MIN = 12'd47;
    localparam logic [11:0] SCALE_MAX = 12'd1024;

    localparam int KICKS = 32;

    // kick reach in Q0.8, full reach being the 8-code kick with offsets of 0 to 7 codes
    localparam logic signed [14:0] REACH_FULL = 15'sd256;

    // Bits of the gain product, least significant first, with a free step after bit 4 in which
    // the rounding term is added at weight 32.
    localparam logic [14:0] GAIN_STEPS = {GAIN_NOMINAL[13:5], 1'b0, GAIN_NOMINAL[4:0]};
    localparam logic [3:0] ROUNDING_STEP = 4'd5;

    typedef enum logic [4:0] {
        IDLE, COUNT_LOW, WAIT_LOW, COUNT_HIGH, WAIT_HIGH, OFFSET, MAGNITUDE, CHECK, DIVIDE_WORD,
        DECIDE_LOW, DECIDE_HIGH, DECIDE, DECIDE_WIDE, SCALE_START, SCALE_MULTIPLY, DIVIDE_SCALE,
        SCALE_FLOOR, SCALE_SET, COARSE_COUNT, COARSE_WAIT, COARSE_SLOPE, COARSE_RISE, COARSE_SUM,
        DIVIDE_COARSE, COARSE_TAKE, KICKS_RUN, GAIN_LAST, GAIN_CHECK, GAIN_NEGATE, GAIN_MULTIPLY,
        DIVIDE_GAIN, GAIN_SET
    } state_t;

    typedef enum logic [2:0] {
        A_ZERO, A_ACCUMULATOR, A_SECOND, A_CODE_16, A_SCALE
    } a_source_t;

    typedef enum logic [3:0] {
        B_ZERO, B_COUNT, B_TARGET, B_ACCUMULATOR, B_SAVED, B_LOW, B_QUOTIENT, B_BAND_STEP,
        B_SCALE_PER_RATIO, B_ERROR, B_FINE_HELD, B_HALF_SCALE
    } b_source_t;

    state_t state;
    logic [4:0] home;
    logic stepped;
    logic below;
    logic under;
    logic over;
    logic [3:0] index;
    logic [1:0] leg;
    logic upper_band;
    logic upper_code;
    logic ratio_bit;
    logic gain_bit;
    logic [10:0] half_scale;
    logic [4:0] nearest;
    logic signed [13:0] slope;

    // Each register serves several steps in turn. The accumulator holds the low count, the word,
    // the boundary rise, the error sum and the high part of each product, second the count step,
    // the boundary slope sum and the fine sum, and saved the word and then the error magnitude.
    logic signed [14:0] accumulator;
    logic signed [14:0] second;
    logic [12:0] saved;
    logic [8:0] low;
    logic [5:0] fine_held;

    // one adder and one comparator
    a_source_t a_source;
    b_source_t b_source;
    logic subtract;
    logic signed [14:0] a_operand;
    logic signed [14:0] b_operand;
    logic signed [14:0] sum;
    logic signed [14:0] bound;
    logic less;

    logic divide_start;
    logic [13:0] divisor;
    logic divide_done;
    logic [11:0] quotient;
    logic overflow;
    logic [11:0] quotient_saturated;

    logic [4:0] slot;
    logic [1:0] phase;
    logic first;
    logic saturated;
    logic negative;
    logic [4:0] next_slot;
    logic [2:0] offset;
    logic [8:0] reach;
    logic [4:0] kick_size;
    logic [3:0] offset_size;

    assign count_step = 16'(slope);

    // coarse boundary nearest the home band, 7|8, 15|16 or 23|24, named by its upper band
    assign nearest = home >= 5'd20 ? 5'd24 : home >= 5'd12 ? 5'd16 : 5'd8;

    assign upper_band = leg[1];
    assign upper_code = leg[0];
    assign ratio_bit = index < 4'd4 && ratio[index[1:0]];
    assign gain_bit = GAIN_STEPS[index];
    assign half_scale = scale[11:1];

    // an overflow reads as the largest quotient, which every window refuses
    assign quotient_saturated = quotient | {12{overflow}};

    always_comb begin
        case (a_source)
            A_ACCUMULATOR: a_operand = accumulator;
            A_SECOND: a_operand = second;
            A_CODE_16: a_operand = 15'sd256;
            A_SCALE: a_operand = 15'(scale);
            default: a_operand = '0;
        endcase
        case (b_source)
            B_COUNT: b_operand = 15'(count);
            B_TARGET: b_operand = 15'({ratio, 8'd0});
            B_ACCUMULATOR: b_operand = accumulator;
            B_SAVED: b_operand = 15'(saved);
            B_LOW: b_operand = 15'(low);
            B_QUOTIENT: b_operand = 15'(quotient_saturated);
            B_BAND_STEP: b_operand = 15'(BAND_STEP);
            B_SCALE_PER_RATIO: b_operand = SCALE_PER_RATIO;
            B_ERROR: b_operand = 15'(error);
            B_FINE_HELD: b_operand = 15'(fine_held);
            B_HALF_SCALE: b_operand = 15'(half_scale);
            default: b_operand = '0;
        endcase
    end

    assign sum = a_operand + (b_operand ^ {15{subtract}}) + 15'(subtract);
    assign less = sum < bound;

    // operands of each step
    always_comb begin
        a_source = A_ZERO;
        b_source = B_ZERO;
        subtract = 1'b0;
        bound = '0;
        case (state)
            // kick reach, 1.5 times the scale up to the full reach, taken with gain_start
            IDLE: begin
                a_source = A_SCALE;
                b_source = B_HALF_SCALE;
                bound = REACH_FULL + 15'sd1;
            end

            // the low count is kept negated, so the count step and the target offset are sums
            WAIT_LOW: begin
                b_source = B_COUNT;
                subtract = 1'b1;
            end

            WAIT_HIGH: begin
                a_source = A_ACCUMULATOR;
                b_source = B_COUNT;
                bound = COUNT_STEP_MIN;
            end

            OFFSET: begin
                a_source = A_ACCUMULATOR;
                b_source = B_TARGET;
            end

            MAGNITUDE: begin
                b_source = B_ACCUMULATOR;
                subtract = 1'b1;
            end

            CHECK: begin
                a_source = A_SECOND;
                bound = COUNT_STEP_MAX + 15'sd1;
            end

            DIVIDE_WORD: begin
                a_source = A_CODE_16;
                b_source = B_QUOTIENT;
                subtract = below;
            end

            DECIDE_LOW: begin
                a_source = A_ACCUMULATOR;
                bound = WORD_MIN;
            end

            DECIDE_HIGH: begin
                a_source = A_ACCUMULATOR;
                bound = WORD_MAX + 15'sd1;
            end

            DECIDE: begin
                a_source = A_ACCUMULATOR;
                b_source = B_BAND_STEP;
                subtract = over;
            end

            DECIDE_WIDE: begin
                a_source = A_ACCUMULATOR;
                bound = WORD_LAST + 15'sd1;
            end

            SCALE_START: b_source = B_LOW;

            SCALE_MULTIPLY: begin
                a_source = A_ACCUMULATOR;
                if (ratio_bit) b_source = B_SCALE_PER_RATIO;
            end

            DIVIDE_SCALE, GAIN_SET: begin
                b_source = B_QUOTIENT;
                bound = 15'(SCALE_MAX) + 15'sd1;
            end

            SCALE_FLOOR, DIVIDE_GAIN: begin
                b_source = B_QUOTIENT;
                bound = 15'(SCALE_MIN);
            end

            COARSE_WAIT: begin
                a_source = A_ACCUMULATOR;
                b_source = B_COUNT;
                subtract = !upper_band;
            end

            COARSE_SLOPE: begin
                a_source = A_SECOND;
                b_source = B_COUNT;
                subtract = !upper_code;
            end

            COARSE_RISE: begin
                a_source = A_ACCUMULATOR;
                bound = 15'sd1;
            end

            COARSE_SUM, GAIN_CHECK: begin
                a_source = A_SECOND;
                bound = 15'sd1;
            end

            DIVIDE_COARSE: begin
                b_source = B_QUOTIENT;
                bound = COARSE_STEP_MIN;
            end

            COARSE_TAKE: begin
                b_source = B_QUOTIENT;
                bound = COARSE_STEP_MAX + 15'sd1;
            end

            // The error sum takes the responses at phases 0 and 2. The fine codes sent at phases 2
            // and 3 are each held for a cycle and added at phases 3 and 1, the second of them in the
            // next slot, whose sign is the other one.
            KICKS_RUN: begin
                case (phase)
                    2'd0: begin
                        a_source = A_ACCUMULATOR;
                        b_source = B_ERROR;
                        subtract = negative;
                    end
                    2'd1: begin
                        a_source = A_SECOND;
                        b_source = B_FINE_HELD;
                        subtract = !negative;
                    end
                    2'd2: begin
                        a_source = A_ACCUMULATOR;
                        b_source = B_ERROR;
                        subtract = !negative;
                    end
                    default: begin
                        a_source = A_SECOND;
                        b_source = B_FINE_HELD;
                        subtract = negative;
                    end
                endcase
            end

            GAIN_LAST: begin
                a_source = A_SECOND;
                b_source = B_FINE_HELD;
                subtract = !negative;
            end

            GAIN_NEGATE: begin
                b_source = B_ACCUMULATOR;
                subtract = 1'b1;
            end

            GAIN_MULTIPLY: begin
                b_source = B_ACCUMULATOR;
                if (index == ROUNDING_STEP) begin
                    a_source = A_ACCUMULATOR;
                    b_source = B_SAVED;
                end else if (gain_bit) begin
                    a_source = A_SECOND;
                end
            end

            default: ;
        endcase
    end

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
    assign kick_size = 5'((reach + 9'd16) >> 5);
    assign offset_size = 4'((12'(offset) * 12'(reach) + 12'd128) >> 8);

    // dividends are {accumulator, low}, the word's and the scale's over the count step, the
    // boundary's over the slope sum and the gain's over twice the error sum
    assign divisor = state == DIVIDE_GAIN ? {1'b0, saved[11:0], 1'b0} : second[13:0];

    divide divider (
        .clk(clk),
        .reset(reset),
        .start(divide_start),
        .dividend({accumulator[13:0], low}),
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
            slope <= '0;
            coarse_band <= 5'd16;
            coarse_step <= 10'(BAND_STEP);
            coarse_default <= 1'b1;
            done <= 1'b0;
            gain_done <= 1'b0;
            fail <= 1'b0;
            no_band <= 1'b0;
            home <= 5'd16;
            stepped <= 1'b0;
            below <= 1'b0;
            under <= 1'b0;
            over <= 1'b0;
            index <= '0;
            leg <= '0;
            accumulator <= '0;
            second <= '0;
            saved <= '0;
            low <= '0;
            fine_held <= '0;
            divide_start <= 1'b0;
            slot <= '0;
            phase <= '0;
            first <= 1'b0;
            saturated <= 1'b0;
            reach <= 9'd256;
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
                        reach <= less ? sum[8:0] : 9'd256;
                        slot <= '0;
                        phase <= '0;
                        first <= 1'b1;
                        saturated <= 1'b0;
                        accumulator <= '0;
                        second <= '0;
                        fine_held <= '0;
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
                        accumulator <= sum;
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
                        slope <= sum[13:0];
                        second <= sum;
                        under <= less;
                        state <= OFFSET;
                    end
                end

                // fine word that the counts predict, 256 + 512 (target - count16) / slope
                OFFSET: begin
                    accumulator <= sum;
                    below <= sum < 0;
                    state <= MAGNITUDE;
                end

                MAGNITUDE: begin
                    if (below) accumulator <= sum;
                    state <= CHECK;
                end

                CHECK: begin
                    if (under || !less) begin
                        fail <= 1'b1;
                        state <= IDLE;
                    end else begin
                        low <= second[9:1];
                        divide_start <= 1'b1;
                        state <= DIVIDE_WORD;
                    end
                end

                DIVIDE_WORD: begin
                    if (divide_done) begin
                        accumulator <= sum;
                        state <= DECIDE_LOW;
                    end
                end

                // one band step when the word lies outside codes 6 to 57, shifted by the network's
                // ratio and not counted again
                DECIDE_LOW: begin
                    under <= less;
                    state <= DECIDE_HIGH;
                end

                DECIDE_HIGH: begin
                    over <= !less;
                    state <= DECIDE;
                end

                DECIDE: begin
                    if (!under && !over) begin
                        preset <= accumulator[9:0];
                        saved <= accumulator[12:0];
                        state <= SCALE_START;
                    end else if (over && home != 5'd31 && !stepped) begin
                        band <= home + 5'd1;
                        home <= home + 5'd1;
                        accumulator <= sum;
                        stepped <= 1'b1;
                        state <= DECIDE_LOW;
                    end else if (under && home != 5'd0 && !stepped) begin
                        band <= home - 5'd1;
                        home <= home - 5'd1;
                        accumulator <= sum;
                        stepped <= 1'b1;
                        state <= DECIDE_LOW;
                    end else begin
                        state <= DECIDE_WIDE;
                    end
                end

                DECIDE_WIDE: begin
                    if (accumulator >= 0 && less) begin
                        preset <= accumulator[9:0];
                        saved <= accumulator[12:0];
                        state <= SCALE_START;
                    end else begin
                        no_band <= 1'b1;
                        state <= IDLE;
                    end
                end

                // first scale, (1328 ratio + slope / 2) / slope, the product formed a bit a cycle
                // from the half slope still in low
                SCALE_START: begin
                    accumulator <= sum;
                    index <= '0;
                    state <= SCALE_MULTIPLY;
                end

                SCALE_MULTIPLY: begin
                    accumulator <= sum >>> 1;
                    low <= {sum[0], low[8:1]};
                    index <= index + 4'd1;
                    if (index == 4'd8) begin
                        divide_start <= 1'b1;
                        state <= DIVIDE_SCALE;
                    end
                end

                DIVIDE_SCALE: begin
                    if (divide_done) begin
                        over <= !less;
                        state <= SCALE_FLOOR;
                    end
                end

                SCALE_FLOOR: begin
                    under <= less;
                    state <= SCALE_SET;
                end

                SCALE_SET: begin
                    if (over) scale <= SCALE_MAX;
                    else if (under) scale <= SCALE_MIN;
                    else scale <= quotient;
                    coarse_band <= nearest;
                    leg <= '0;
                    accumulator <= '0;
                    second <= '0;
                    state <= COARSE_COUNT;
                end

                // Band step at the nearest coarse boundary, where one coarse element replaces seven
                // medium ones and mismatch moves the step by up to 4 codes. Each band is counted at
                // fine codes 16 and 48 over 128 cycles, lower band first.
                COARSE_COUNT: begin
                    band <= upper_band ? coarse_band : coarse_band - 5'd1;
                    preset <= upper_code ? 10'd768 : 10'd256;
                    window <= 2'd1;
                    count_start <= 1'b1;
                    state <= COARSE_WAIT;
                end

                COARSE_WAIT: begin
                    if (count_done) begin
                        accumulator <= sum;
                        state <= COARSE_SLOPE;
                    end
                end

                // step in 6.4, 512 rise / slope, the difference of the band centres over the mean
                // slope of the two bands
                COARSE_SLOPE: begin
                    second <= sum;
                    leg <= leg + 2'd1;
                    if (leg == 2'd3) state <= COARSE_RISE;
                    else state <= COARSE_COUNT;
                end

                COARSE_RISE: begin
                    low <= '0;
                    if (less) begin
                        band <= home;
                        preset <= saved[9:0];
                        done <= 1'b1;
                        state <= IDLE;
                    end else begin
                        state <= COARSE_SUM;
                    end
                end

                COARSE_SUM: begin
                    if (less) begin
                        band <= home;
                        preset <= saved[9:0];
                        done <= 1'b1;
                        state <= IDLE;
                    end else begin
                        divide_start <= 1'b1;
                        state <= DIVIDE_COARSE;
                    end
                end

                // a step outside its window keeps the network's ratio
                DIVIDE_COARSE: begin
                    if (divide_done) begin
                        under <= less;
                        state <= COARSE_TAKE;
                    end
                end

                COARSE_TAKE: begin
                    if (!under && less) begin
                        coarse_step <= quotient[9:0];
                        coarse_default <= 1'b0;
                    end
                    band <= home;
                    preset <= saved[9:0];
                    done <= 1'b1;
                    state <= IDLE;
                end

                // loop-gain kicks, four cycles a slot: kick, release, then the response
                // two cycles after the kick and the offset of the next slot
                KICKS_RUN: begin
                    phase <= phase + 2'd1;
                    case (phase)
                        2'd0: begin
                            first <= 1'b0;
                            if (!first) begin
                                accumulator <= sum;
                                saturated <= saturated || error == 7'sd33 || error == -7'sd33;
                                slot <= next_slot;
                            end
                            if (!first && slot == 5'(KICKS - 1)) begin
                                kick <= '0;
                                state <= GAIN_LAST;
                            end else if (first || negative) begin
                                kick <= kick_size;
                            end else begin
                                kick <= -kick_size;
                            end
                        end

                        2'd1: begin
                            kick <= '0;
                            second <= sum;
                        end

                        2'd2: begin
                            accumulator <= sum;
                            fine_held <= fine_sent;
                            saturated <= saturated || error == 7'sd33 || error == -7'sd33;
                        end

                        default: begin
                            second <= sum;
                            fine_held <= fine_sent;
                            if (slot == 5'(KICKS - 1)) kick <= '0;
                            else kick <= negative ? -$signed({1'b0, offset_size}) : $signed({1'b0, offset_size});
                        end
                    endcase
                end

                GAIN_LAST: begin
                    second <= sum;
                    state <= GAIN_CHECK;
                end

                // gain scale, (10981 fine sum + 32 e) / 64 e with e the error sum's magnitude. The
                // dividend is taken over 32 and the divisor is 2 e, which gives the same quotient.
                GAIN_CHECK: begin
                    if (saturated || accumulator >= 0 || less) begin
                        fail <= 1'b1;
                        state <= IDLE;
                    end else begin
                        state <= GAIN_NEGATE;
                    end
                end

                GAIN_NEGATE: begin
                    saved <= sum[12:0];
                    accumulator <= '0;
                    index <= '0;
                    state <= GAIN_MULTIPLY;
                end

                GAIN_MULTIPLY: begin
                    index <= index + 4'd1;
                    if (index == ROUNDING_STEP) begin
                        accumulator <= sum;
                    end else begin
                        accumulator <= sum >>> 1;
                        low <= {sum[0], low[8:1]};
                    end
                    if (index == 4'd14) begin
                        divide_start <= 1'b1;
                        state <= DIVIDE_GAIN;
                    end
                end

                DIVIDE_GAIN: begin
                    if (divide_done) begin
                        under <= less;
                        state <= GAIN_SET;
                    end
                end

                GAIN_SET: begin
                    if (under || !less) begin
                        fail <= 1'b1;
                    end else begin
                        scale <= quotient;
                        gain_done <= 1'b1;
                    end
                    state <= IDLE;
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
