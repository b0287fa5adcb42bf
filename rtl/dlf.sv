module dlf #(
    parameter int KP = 1569,  // Q2.12, fine codes per tdc lsb
    parameter int KI = 537    // Q0.16, fine codes per tdc lsb and cycle
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        track,
    input  logic [4:0]  count,
    input  logic        lead,
    input  logic [9:0]  preset,
    input  logic signed [10:0] shift,
    input  logic [11:0] scale,
    output logic [9:0]  word,
    output logic [9:0]  integral_word
);

    localparam int KP_FRACTION = 12;
    localparam int ACC_FRACTION = 18;
    localparam int WORD_FRACTION = 4;
    localparam int SCALE_FRACTION = 8;

    // the integral stops at code 63.0 because the modulator sends 63.0 to 63.94 to
    // code 63 and anything above would wind up. The word keeps the full 6.4 range.
    localparam logic signed [31:0] INTEGRAL_MAX = 32'sd63 <<< ACC_FRACTION;
    localparam logic signed [31:0] SUM_MAX = (32'sd64 <<< ACC_FRACTION) - 32'sd1;

    logic hold;
    logic signed [6:0] error;
    logic signed [6:0] previous;
    logic [23:0] integral;
    logic [23:0] integral_next;
    logic [17:0] kp_gain;
    logic [19:0] ki_gain;
    logic signed [31:0] proportional;

    function automatic logic [23:0] clamp(input logic signed [31:0] value, input logic signed [31:0] limit);
        if (value < 0) return '0;
        if (value > limit) return limit[23:0];
        return value[23:0];
    endfunction

    function automatic logic [9:0] saturate(input logic signed [31:0] value);
        return 10'(clamp(value, SUM_MAX) >> (ACC_FRACTION - WORD_FRACTION));
    endfunction

    assign hold = !rst_n || !track;

    // scaled gains, registered because the scale moves rarely
    always_ff @(posedge clk) begin
        kp_gain <= 18'((KP * 32'(scale) + (1 << (SCALE_FRACTION - 1))) >> SCALE_FRACTION);
        ki_gain <= 20'((KI * 32'(scale) + (1 << (SCALE_FRACTION - 1))) >> SCALE_FRACTION);
    end

    // doubled error, 2t + 1 with the sign of lead
    assign error = lead ? $signed({1'b0, count, 1'b1}) : -$signed({1'b0, count, 1'b1});

    // trapezoidal integral, plus a band step's shift in the word's format while tracking
    assign integral_next = clamp($signed({8'd0, integral}) + $signed({12'd0, ki_gain}) * (32'(error) + 32'(previous))
                                 + (32'(shift) <<< (ACC_FRACTION - WORD_FRACTION)), INTEGRAL_MAX);

    assign proportional = ($signed({14'd0, kp_gain}) * 32'(error)) <<< (ACC_FRACTION - KP_FRACTION - 1);

    // the word is left unregistered so that the fine lines load it at the same
    // rising edge as the integral, one cycle after the falling-edge sample
    assign word = hold ? preset : saturate($signed({8'd0, integral_next}) + proportional);
    assign integral_word = integral[23 -: 10];

    always_ff @(posedge clk) begin
        if (hold) begin
            integral <= 24'(preset) << (ACC_FRACTION - WORD_FRACTION);
            previous <= '0;
        end else begin
            integral <= integral_next;
            previous <= error;
        end
    end

endmodule
