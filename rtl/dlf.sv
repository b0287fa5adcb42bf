module dlf #(
    parameter int KP = 1586,  // Q2.12, fine codes per tdc lsb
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
    localparam int KI_FRACTION = 16;
    localparam int ACC_FRACTION = 18;
    localparam int WORD_FRACTION = 4;
    localparam int SCALE_FRACTION = 8;

    // the integral stops at code 63.0 because the modulator sends 63.0 to 63.94 to
    // code 63 and anything above would wind up. The word keeps the full 6.4 range.
    localparam logic signed [31:0] INTEGRAL_MAX = 32'sd63 <<< ACC_FRACTION;
    localparam logic signed [31:0] SUM_MAX = (32'sd64 <<< ACC_FRACTION) - 32'sd1;

    logic hold;
    logic [5:0] magnitude;
    logic [17:0] kp_gain;
    logic [19:0] ki_gain;
    logic [23:0] kp_product;
    logic [25:0] ki_product;
    logic signed [31:0] proportional;
    logic signed [31:0] increment;
    logic [23:0] stored;
    logic [5:0] last_magnitude;
    logic last_lead;
    logic [23:0] integral;
    logic [23:0] base;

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

    // doubled error magnitude 2t + 1, the sign of lead is applied after the multipliers
    assign magnitude = {count, 1'b1};
    assign kp_product = 24'(kp_gain) * 24'(magnitude);
    assign proportional = $signed({8'd0, kp_product}) <<< (ACC_FRACTION - KP_FRACTION - 1);

    // Forward-Euler integral. The last sample's step is taken in the cycle after it, from
    // registers, so neither the integral's multiply nor its clamp follows the falling-edge
    // sample. Its real part on the unit circle is -KI/2 at every frequency, so KP carries
    // the half sample of the bilinear form.
    assign ki_product = 26'(ki_gain) * 26'(last_magnitude);
    assign increment = $signed({6'd0, ki_product}) <<< (ACC_FRACTION - KI_FRACTION - 1);
    assign integral = clamp(last_lead ? $signed({8'd0, stored}) + increment : $signed({8'd0, stored}) - increment,
                            INTEGRAL_MAX);

    // a band step's shift comes from a register and reaches the word at once, as the band lines do
    assign base = clamp($signed({8'd0, integral}) + (32'(shift) <<< (ACC_FRACTION - WORD_FRACTION)), INTEGRAL_MAX);

    // only the proportional term and the saturation follow the falling-edge sample
    assign word = hold ? preset : saturate(lead ? $signed({8'd0, base}) + proportional
                                                : $signed({8'd0, base}) - proportional);
    assign integral_word = integral[23 -: 10];

    // a zero magnitude after a hold leaves the preset in place
    always_ff @(posedge clk) begin
        if (hold) begin
            stored <= 24'(preset) << (ACC_FRACTION - WORD_FRACTION);
            last_magnitude <= '0;
            last_lead <= 1'b0;
        end else begin
            stored <= base;
            last_magnitude <= magnitude;
            last_lead <= lead;
        end
    end

endmodule
