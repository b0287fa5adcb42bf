module band (
    input  logic        clk,
    input  logic        reset,
    input  logic        abort,
    input  logic        start,
    input  logic [3:0]  ratio,
    input  logic        count_done,
    input  logic [12:0] count,
    output logic        count_start,
    output logic [4:0]  trial,
    output logic        done,
    output logic [4:0]  chosen
);

    typedef enum logic [2:0] {IDLE, COUNT, WAIT, DECIDE, WAIT_ZERO, CHOOSE} state_t;

    state_t state;
    logic [2:0] bit_index;
    logic [4:0] result;
    logic [12:0] count_low;
    logic [12:0] count_high;
    logic have_low;
    logic have_high;
    logic [12:0] target;

    // 64 reference cycles at N times the reference
    assign target = {3'd0, ratio, 6'd0};

    always_ff @(posedge clk) begin
        if (reset) begin
            state <= IDLE;
            bit_index <= '0;
            result <= '0;
            trial <= 5'd16;
            count_low <= '0;
            count_high <= '0;
            have_low <= 1'b0;
            have_high <= 1'b0;
            count_start <= 1'b0;
            done <= 1'b0;
            chosen <= 5'd16;
        end else begin
            count_start <= 1'b0;
            done <= 1'b0;
            case (state)
                IDLE: begin
                    if (start) begin
                        trial <= 5'd16;
                        bit_index <= 3'd4;
                        result <= '0;
                        have_low <= 1'b0;
                        have_high <= 1'b0;
                        state <= COUNT;
                    end
                end

                // successive approximation, highest band whose count is within the target
                COUNT: begin
                    trial <= result | (5'd1 << bit_index);
                    count_start <= 1'b1;
                    state <= WAIT;
                end

                WAIT: begin
                    if (count_done) begin
                        if (count <= target) begin
                            result <= trial;
                            count_low <= count;
                            have_low <= 1'b1;
                        end else begin
                            count_high <= count;
                            have_high <= 1'b1;
                        end
                        if (bit_index == 0) begin
                            state <= DECIDE;
                        end else begin
                            bit_index <= bit_index - 3'd1;
                            state <= COUNT;
                        end
                    end
                end

                // band 0 is the one band the search never counts
                DECIDE: begin
                    if (!have_low) begin
                        trial <= 5'd0;
                        count_start <= 1'b1;
                        state <= WAIT_ZERO;
                    end else begin
                        state <= CHOOSE;
                    end
                end

                WAIT_ZERO: begin
                    if (count_done) begin
                        count_low <= count;
                        have_low <= count <= target;
                        state <= CHOOSE;
                    end
                end

                // the nearer of the two bands that bracket the target
                CHOOSE: begin
                    if (!have_low) chosen <= 5'd0;
                    else if (!have_high) chosen <= result;
                    else if (count_high - target < target - count_low) chosen <= result + 5'd1;
                    else chosen <= result;
                    done <= 1'b1;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase

            if (abort) begin
                count_start <= 1'b0;
                done <= 1'b0;
                state <= IDLE;
            end
        end
    end

endmodule
