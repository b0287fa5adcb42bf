module fmeter (
    input  logic        clk,
    input  logic        reset,
    input  logic        abort,
    input  logic        start,
    input  logic [1:0]  window,
    input  logic        q0,
    input  logic        q1,
    input  logic [10:0] edges,
    output logic        qen,
    output logic        done,
    output logic [12:0] count
);

    typedef enum logic [2:0] {IDLE, SETTLE, OPEN, DRAIN, READ} state_t;

    state_t state;
    logic [8:0] timer;
    logic [8:0] length;
    logic [8:0] window_length;
    logic [10:0] edges_before;
    logic [1:0] phase_before;
    logic [1:0] phase_after;

    // window 64, 128 or 256 reference cycles
    always_comb begin
        case (window)
            2'd0: length = 9'd64;
            2'd1: length = 9'd128;
            default: length = 9'd256;
        endcase
    end

    // the 2-bit counter value {q1,q0}, shifted by two so that a q1 rising edge is the wrap
    assign phase_after = {q1, q0} + 2'd2;

    always_ff @(posedge clk) begin
        if (reset) begin
            state <= IDLE;
            timer <= '0;
            window_length <= 9'd64;
            qen <= 1'b0;
            done <= 1'b0;
            count <= '0;
            edges_before <= '0;
            phase_before <= '0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: begin
                    timer <= 9'd1;
                    window_length <= length;
                    if (start) state <= SETTLE;
                end

                // lines settle, then the static counter is read and the gate opens
                SETTLE: begin
                    timer <= timer - 9'd1;
                    if (timer == 0) begin
                        edges_before <= edges;
                        phase_before <= phase_after;
                        qen <= 1'b1;
                        timer <= window_length - 9'd1;
                        state <= OPEN;
                    end
                end

                OPEN: begin
                    timer <= timer - 9'd1;
                    if (timer == 0) begin
                        qen <= 1'b0;
                        state <= DRAIN;
                    end
                end

                // the q1 domain is read on the second edge after qen falls
                DRAIN: state <= READ;

                READ: begin
                    count <= {edges - edges_before, 2'b00} + 13'(phase_after) - 13'(phase_before);
                    done <= 1'b1;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase

            if (abort) begin
                qen <= 1'b0;
                done <= 1'b0;
                state <= IDLE;
            end
        end
    end

endmodule
