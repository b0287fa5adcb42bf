module paltick_core #(
    parameter int KP = 1569,
    parameter int KI = 537
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [15:0] t,
    input  logic        lead,
    input  logic [3:0]  ratio,
    input  logic [4:0]  band,
    input  logic [9:0]  preset,
    input  logic        track,
    input  logic        enable,
    output logic [2:0]  c,
    output logic [6:0]  m,
    output logic [62:0] f,
    output logic [2:0]  p,
    output logic        en,
    output logic        oe,
    output logic        qen
);

    logic [15:0] t_sample;
    logic lead_sample;
    logic [4:0] count;
    logic [9:0] word;
    logic [9:0] integral_unused;
    logic [5:0] fine;
    logic [1:0] band_coarse;
    logic [2:0] band_medium;

    // tdc sample on the falling edge, half a cycle after the pfd starts. The
    // count, filter and modulator then have half a cycle to the rising edge.
    always_ff @(negedge ref_clk) begin
        t_sample <= t;
        lead_sample <= lead;
    end

    // ones count tolerates bubbles in the thermometer
    always_comb begin
        count = '0;
        for (int i = 0; i < 16; i++) count = count + {4'd0, t_sample[i]};
    end

    dlf #(.KP(KP), .KI(KI)) filter (
        .clk(ref_clk),
        .rst_n(rst_n),
        .track(track),
        .count(count),
        .lead(lead_sample),
        .preset(preset),
        .scale(12'd256),
        .word(word),
        .integral_word(integral_unused)
    );

    dsm modulator (
        .clk(ref_clk),
        .rst_n(rst_n),
        .word(word),
        .fine(fine)
    );

    always_ff @(posedge ref_clk) begin
        for (int i = 0; i < 63; i++) f[i] <= fine > 6'(i);
    end

    // band and divider codes
    assign band_coarse = band[4:3];
    assign band_medium = band[2:0];

    always_comb begin
        for (int i = 0; i < 3; i++) c[i] = band_coarse > 2'(i);
        for (int i = 0; i < 7; i++) m[i] = band_medium > 3'(i);
    end

    assign p = ratio < 4'd8 ? 3'd0 : ratio > 4'd12 ? 3'd4 : 3'(ratio - 4'd8);

    assign en = enable;
    assign oe = enable;
    assign qen = 1'b0;

endmodule
