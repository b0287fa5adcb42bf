module paltick_logic #(
    parameter int KP = 1586,
    parameter int KI = 537
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [15:0] t,
    input  logic        lead,
    input  logic        q0,
    input  logic        q1,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic [2:0]  c,
    output logic [6:0]  m,
    output logic [62:0] f,
    output logic [2:0]  p,
    output logic        ben,
    output logic        en,
    output logic        oe,
    output logic        qen,
    output logic        locked
);

    // a medium element is 42 fine elements, 672 in the integral's 6.4 format and 168 in Q6.2
    localparam int BAND_STEP = 672;
    localparam logic [7:0] BAND_STEP_Q62 = 8'd168;

    logic [3:0] wdata_unused;
    logic [1:0] reset_sync;
    logic reset_n;
    logic reset;

    logic [15:0] t_sample;
    logic lead_sample;
    logic [4:0] count;
    logic signed [6:0] error;

    logic enable;
    logic enable_next;
    logic relock;
    logic band_override;
    logic manual;
    logic [3:0] ratio;
    logic [3:0] ratio_run;
    logic [4:0] band_register;
    logic [9:0] word_register;
    logic [11:0] gain_register;

    logic abort;
    logic search_start;
    logic search_done;
    logic [4:0] search_band;
    logic [4:0] search_trial;
    logic search_count_start;

    logic cal_start;
    logic [4:0] cal_band;
    logic gain_start;
    logic cal_done;
    logic gain_done;
    logic cal_fail;
    logic cal_no_band;
    logic [4:0] cal_trial;
    logic [9:0] cal_preset;
    logic [11:0] cal_scale;
    logic cal_count_start;
    logic [1:0] cal_window;
    logic signed [4:0] kick;
    logic [15:0] count_step;
    logic [4:0] coarse_band;
    logic [9:0] coarse_step;
    logic coarse_default;

    logic hold;
    logic lock_ok;
    logic lose;
    logic move_up;
    logic move_down;
    logic [9:0] move_preset;
    logic [9:0] move_step;
    logic shift_up;
    logic shift_down;
    logic signed [10:0] shift;

    logic [4:0] band_select;
    logic [9:0] preset_select;
    logic [11:0] scale_select;
    logic keep_lines;
    logic track;
    logic counting;
    logic locked_state;
    logic [3:0] state_code;
    logic busy;
    logic set_lost;
    logic set_cal_fail;
    logic set_no_band;

    logic count_done;
    logic [12:0] frequency_count;
    logic [10:0] q1_edges;

    logic [9:0] word;
    logic [9:0] integral_word;
    logic [5:0] fine;
    logic signed [7:0] fine_kicked;
    logic [5:0] fine_next;
    logic [5:0] fine_sent;

    // reset asserts at once and releases on the second rising edge
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign wdata_unused = reg_wdata[15:12];
    assign reset_n = reset_sync[1];
    assign reset = !reset_n;

    // tdc sample on the falling edge, half a cycle after the pfd starts
    always_ff @(negedge ref_clk) begin
        t_sample <= t;
        lead_sample <= lead;
    end

    // ones count tolerates bubbles in the thermometer
    always_comb begin
        count = '0;
        for (int i = 0; i < 16; i++) count = count + {4'd0, t_sample[i]};
    end

    assign error = lead_sample ? $signed({1'b0, count, 1'b1}) : -$signed({1'b0, count, 1'b1});

    regs registers (
        .clk(ref_clk),
        .reset(reset),
        .we(reg_we),
        .addr(reg_addr),
        .wdata(reg_wdata[11:0]),
        .rdata(reg_rdata),
        .locked(locked),
        .busy(busy),
        .state(state_code),
        .set_lost(set_lost),
        .set_cal_fail(set_cal_fail),
        .set_no_band(set_no_band),
        .band_now(band_select),
        .word_now(integral_word),
        .count_step(count_step),
        .gain_now(scale_select),
        .band_step({BAND_STEP_Q62, BAND_STEP_Q62}),
        .coarse_step({coarse_default, coarse_band, coarse_step}),
        .enable(enable),
        .enable_next(enable_next),
        .relock(relock),
        .band_override(band_override),
        .manual(manual),
        .ratio(ratio),
        .band(band_register),
        .word(word_register),
        .gain(gain_register)
    );

    seq sequencer (
        .clk(ref_clk),
        .rst_n(rst_n),
        .reset(reset),
        .enable(enable),
        .enable_next(enable_next),
        .relock(relock),
        .band_override(band_override),
        .manual(manual),
        .ratio(ratio),
        .band_register(band_register),
        .word_register(word_register),
        .gain_register(gain_register),
        .abort(abort),
        .search_start(search_start),
        .search_done(search_done),
        .search_band(search_band),
        .search_trial(search_trial),
        .cal_start(cal_start),
        .cal_band(cal_band),
        .gain_start(gain_start),
        .cal_done(cal_done),
        .gain_done(gain_done),
        .cal_fail(cal_fail),
        .cal_no_band(cal_no_band),
        .cal_trial(cal_trial),
        .cal_preset(cal_preset),
        .cal_scale(cal_scale),
        .hold(hold),
        .lock_ok(lock_ok),
        .lose(lose),
        .move_up(move_up),
        .move_down(move_down),
        .move_preset(move_preset),
        .band_select(band_select),
        .preset_select(preset_select),
        .scale_select(scale_select),
        .track(track),
        .shift_up(shift_up),
        .shift_down(shift_down),
        .counting(counting),
        .locked_state(locked_state),
        .p(p),
        .ratio_run(ratio_run),
        .ben(ben),
        .en(en),
        .oe(oe),
        .keep_lines(keep_lines),
        .locked(locked),
        .state_code(state_code),
        .busy(busy),
        .set_lost(set_lost),
        .set_cal_fail(set_cal_fail),
        .set_no_band(set_no_band)
    );

    band search (
        .clk(ref_clk),
        .reset(reset),
        .abort(abort),
        .start(search_start),
        .ratio(ratio_run),
        .count_done(count_done),
        .count(frequency_count),
        .count_start(search_count_start),
        .trial(search_trial),
        .done(search_done),
        .chosen(search_band)
    );

    kcal #(.BAND_STEP(BAND_STEP)) calibration (
        .clk(ref_clk),
        .reset(reset),
        .abort(abort),
        .start(cal_start),
        .band_start(cal_band),
        .gain_start(gain_start),
        .ratio(ratio_run),
        .count_done(count_done),
        .count(frequency_count),
        .count_start(cal_count_start),
        .window(cal_window),
        .error(error),
        .fine_sent(fine_sent),
        .band(cal_trial),
        .preset(cal_preset),
        .kick(kick),
        .scale(cal_scale),
        .count_step(count_step),
        .coarse_band(coarse_band),
        .coarse_step(coarse_step),
        .coarse_default(coarse_default),
        .done(cal_done),
        .gain_done(gain_done),
        .fail(cal_fail),
        .no_band(cal_no_band)
    );

    lock #(.BAND_STEP(BAND_STEP)) detector (
        .clk(ref_clk),
        .reset(reset),
        .tracking(counting),
        .locked_state(locked_state),
        .count(count),
        .lead(lead_sample),
        .integral(integral_word),
        .band_now(band_select),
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

    // frequency counter, the only logic in the q1 domain
    qcount q1_counter (
        .q1(q1),
        .reset_n(rst_n),
        .value(q1_edges)
    );

    fmeter meter (
        .clk(ref_clk),
        .reset(reset),
        .abort(abort),
        .start(search_count_start || cal_count_start),
        .window(search_count_start ? 2'd0 : cal_window),
        .q0(q0),
        .q1(q1),
        .edges(q1_edges),
        .qen(qen),
        .done(count_done),
        .count(frequency_count)
    );

    assign shift = shift_up ? $signed({1'b0, move_step}) : shift_down ? -$signed({1'b0, move_step}) : 11'sd0;

    dlf #(.KP(KP), .KI(KI)) filter (
        .clk(ref_clk),
        .rst_n(reset_n),
        .track(track),
        .count(count),
        .lead(lead_sample),
        .preset(preset_select),
        .shift(shift),
        .scale(scale_select),
        .word(word),
        .integral_word(integral_word)
    );

    dsm modulator (
        .clk(ref_clk),
        .rst_n(reset_n),
        .word(word),
        .fine(fine)
    );

    // fine lines with the calibration kick, saturating at the ends
    assign fine_kicked = $signed({2'b00, fine}) + 8'(kick);
    assign fine_next = fine_kicked < 0 ? 6'd0 : fine_kicked > 8'sd63 ? 6'd63 : 6'(fine_kicked);

    // network lines, held while the gate closes. A reset parks them at band 0, code 0, the slowest
    // code, because the analog side keeps the ring running for a few ns after en falls so that the
    // gate can close, and a faster code would shorten the pulses that the gate still passes.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            fine_sent <= 6'd0;
            f <= '0;
            c <= '0;
            m <= '0;
        end else if (!keep_lines) begin
            if (reset) begin
                fine_sent <= 6'd0;
                f <= '0;
                c <= '0;
                m <= '0;
            end else begin
                fine_sent <= fine_next;
                for (int i = 0; i < 63; i++) f[i] <= fine_next > 6'(i);
                for (int i = 0; i < 3; i++) c[i] <= band_select[4:3] > 2'(i);
                for (int i = 0; i < 7; i++) m[i] <= band_select[2:0] > 3'(i);
            end
        end
    end

endmodule
