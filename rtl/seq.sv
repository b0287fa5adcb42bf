module seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reset,

    input  logic        enable,
    input  logic        enable_next,
    input  logic        relock,
    input  logic        band_override,
    input  logic        manual,
    input  logic [3:0]  ratio,
    input  logic [4:0]  band_register,
    input  logic [9:0]  word_register,
    input  logic [11:0] gain_register,

    output logic        abort,
    output logic        search_start,
    input  logic        search_done,
    input  logic [4:0]  search_band,
    input  logic [4:0]  search_trial,

    output logic        cal_start,
    output logic [4:0]  cal_band,
    output logic        gain_start,
    input  logic        cal_done,
    input  logic        gain_done,
    input  logic        cal_fail,
    input  logic        cal_no_band,
    input  logic [4:0]  cal_trial,
    input  logic [9:0]  cal_preset,
    input  logic [11:0] cal_scale,

    input  logic        hold,
    input  logic        lock_ok,
    input  logic        lose,
    input  logic        move_up,
    input  logic        move_down,
    input  logic [9:0]  move_preset,

    output logic [4:0]  band_select,
    output logic [9:0]  preset_select,
    output logic [11:0] scale_select,
    output logic        track,
    output logic        shift_up,
    output logic        shift_down,
    output logic        counting,
    output logic        locked_state,
    output logic [2:0]  p,
    output logic [3:0]  ratio_run,
    output logic        ben,
    output logic        en,
    output logic        oe,
    output logic        keep_lines,
    output logic        locked,
    output logic [3:0]  state_code,
    output logic        busy,
    output logic        set_lost,
    output logic        set_cal_fail,
    output logic        set_no_band
);

    // bias settles in 30 to 52 ns, 16 cycles give 64 ns
    localparam logic [10:0] BIAS_CYCLES = 11'd16;
    localparam logic [10:0] START_CYCLES = 11'd8;
    localparam logic [10:0] GATE_CYCLES = 11'd2;
    localparam logic [10:0] TIMEOUT_CYCLES = 11'd1023;

    typedef enum logic [3:0] {
        OFF = 4'd0, BIAS = 4'd1, START = 4'd2, SEARCH = 4'd3, CAL = 4'd4, ACQUIRE = 4'd5,
        GAIN = 4'd6, SETTLE = 4'd7, LOCKED = 4'd8, HOLD = 4'd9, FAIL = 4'd10, RATIO = 4'd11,
        STOP = 4'd12
    } state_t;

    state_t state;
    state_t next;
    logic [10:0] timer;
    logic [4:0] band_now;
    logic [9:0] preset_now;
    logic load;
    logic running;
    logic powered;
    logic ben_request;
    logic en_request;
    logic [1:0] ben_delay;
    logic [1:0] en_delay;
    logic oe_last;
    logic manual_run;
    logic tracking;

    assign running = state != OFF && state != STOP && state != FAIL;
    assign powered = running && state != BIAS;
    assign tracking = state == ACQUIRE || state == GAIN || state == SETTLE || state == LOCKED || state == HOLD;

    // the lock counter restarts after the kicks, so lock is judged on the new gains
    assign counting = tracking && state != GAIN;
    assign locked_state = state == LOCKED;
    assign track = tracking && !load;
    assign state_code = state;
    assign busy = running && state != LOCKED && state != HOLD;
    assign p = 3'(ratio_run - 4'd8);

    // manual mode tracks at once, band_override skips the search
    function automatic state_t first_step(input logic manual_mode);
        if (manual_mode) return SETTLE;
        if (band_override) return CAL;
        return SEARCH;
    endfunction

    // next state
    always_comb begin
        next = state;
        case (state)
            OFF: if (enable) next = BIAS;
            BIAS: if (timer == 0) next = START;
            START: if (timer == 0) next = first_step(manual);
            SEARCH: if (search_done) next = CAL;
            CAL: begin
                if (cal_fail || cal_no_band) next = FAIL;
                else if (cal_done) next = ACQUIRE;
            end
            ACQUIRE: begin
                if (hold) next = GAIN;
                else if (timer == 0) next = FAIL;
            end
            GAIN: begin
                if (cal_fail) next = FAIL;
                else if (gain_done) next = SETTLE;
            end
            SETTLE: begin
                if (lock_ok) next = LOCKED;
                else if (timer == 0 && !manual_run) next = FAIL;
            end
            LOCKED: begin
                if (lose && relock) next = first_step(manual_run);
                else if (lose) next = HOLD;
            end
            HOLD: ;
            FAIL: if (ratio != ratio_run) next = BIAS;
            RATIO: if (timer == 0) next = first_step(manual_run);
            STOP: if (timer == 0) next = OFF;
            default: next = OFF;
        endcase

        // a ratio change drops the output first
        if (running && state != BIAS && state != RATIO && ratio != ratio_run) next = RATIO;

        if (!enable_next && state != OFF && state != STOP) next = STOP;
    end

    always_ff @(posedge clk) begin
        if (reset) begin
            state <= OFF;
            timer <= '0;
            ratio_run <= 4'd12;
            band_now <= 5'd16;
            preset_now <= 10'd512;
            load <= 1'b0;
            shift_up <= 1'b0;
            shift_down <= 1'b0;
            manual_run <= 1'b0;
            locked <= 1'b0;
            abort <= 1'b0;
            search_start <= 1'b0;
            cal_start <= 1'b0;
            cal_band <= 5'd16;
            gain_start <= 1'b0;
            set_lost <= 1'b0;
            set_cal_fail <= 1'b0;
            set_no_band <= 1'b0;
        end else begin
            state <= next;
            load <= 1'b0;
            shift_up <= 1'b0;
            shift_down <= 1'b0;
            search_start <= 1'b0;
            cal_start <= 1'b0;
            gain_start <= 1'b0;
            set_lost <= 1'b0;
            set_cal_fail <= 1'b0;
            set_no_band <= 1'b0;
            locked <= next == LOCKED;

            // a ratio change or a stop ends a search or calibration half way
            abort <= next != state && (next == RATIO || next == STOP);

            if (timer != 0) timer <= timer - 11'd1;

            if (state == OFF || state == BIAS) ratio_run <= ratio;

            // entry into each state
            if (next != state) begin
                case (next)
                    BIAS: begin
                        timer <= BIAS_CYCLES - 11'd1;
                        ratio_run <= ratio;
                    end
                    START: begin
                        timer <= START_CYCLES - 11'd1;
                        band_now <= manual ? band_register : 5'd16;
                        preset_now <= manual ? word_register : 10'd512;
                        manual_run <= manual;
                    end
                    SEARCH: begin
                        search_start <= 1'b1;
                        band_now <= 5'd16;
                        preset_now <= 10'd512;
                    end
                    CAL: begin
                        cal_start <= 1'b1;
                        cal_band <= state == SEARCH ? search_band : band_register;
                        band_now <= state == SEARCH ? search_band : band_register;
                        preset_now <= 10'd512;
                    end
                    ACQUIRE: begin
                        timer <= TIMEOUT_CYCLES;
                        band_now <= cal_trial;
                        preset_now <= cal_preset;
                    end
                    GAIN: gain_start <= 1'b1;
                    SETTLE: begin
                        timer <= TIMEOUT_CYCLES;
                        if (manual_run) begin
                            band_now <= band_register;
                            preset_now <= word_register;
                            load <= 1'b1;
                        end
                    end
                    LOCKED: ;
                    HOLD: ;
                    FAIL: begin
                        set_cal_fail <= cal_fail || state == ACQUIRE || state == SETTLE;
                        set_no_band <= cal_no_band;
                    end
                    RATIO: timer <= GATE_CYCLES - 11'd1;
                    STOP: timer <= GATE_CYCLES - 11'd1;
                    default: ;
                endcase
            end

            if (state == LOCKED && lose) set_lost <= 1'b1;

            // the synchroniser of the gate has closed, the divider takes the new ratio
            if (state == RATIO && timer == 0) ratio_run <= ratio;
            if (next == RATIO && state != RATIO) manual_run <= manual;

            // Drift steps the band once and shifts the integral by the band step. The filter keeps
            // tracking through the step, because a reload would drop the proportional term for a cycle.
            if (state == LOCKED && next == LOCKED && (move_up || move_down)) begin
                band_now <= move_up ? band_now + 5'd1 : band_now - 5'd1;
                preset_now <= move_preset;
                shift_up <= move_down;
                shift_down <= move_up;
            end
        end
    end

    // output enable falls at once on reset
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) oe <= 1'b0;
        else oe <= !reset && next == LOCKED;
    end

    assign ben_request = !reset && running;
    assign en_request = !reset && powered;

    // en and ben follow their requests two edges later, so the gate closes ahead of a stop, but a
    // reset clears them at once because ref_clk may be absent
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ben_delay <= 2'b00;
            en_delay <= 2'b00;
        end else begin
            ben_delay <= {ben_delay[0], ben_request};
            en_delay <= {en_delay[0], en_request};
        end
    end

    assign ben = ben_delay[1];
    assign en = en_delay[1];

    // the lines keep their code at the first edge after oe falls and at the edge before en falls,
    // because the gate passes ck for about 1 ns after oe falls and a faster code would shorten
    // its last pulses
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) oe_last <= 1'b0;
        else oe_last <= oe;
    end

    assign keep_lines = (oe_last && !oe) || (en_delay[0] && !en_request);

    // line sources for each state
    always_comb begin
        band_select = band_now;
        preset_select = preset_now;
        if (reset) begin
            band_select = 5'd16;
            preset_select = 10'd512;
        end else case (state)
            OFF, BIAS, STOP: begin
                band_select = 5'd16;
                preset_select = 10'd512;
            end

            // manual mode starts the ring on its own band and word
            START: begin
                if (!manual_run) begin
                    band_select = 5'd16;
                    preset_select = 10'd512;
                end
            end

            // band and kcal take their start one edge after entry, and until then their
            // outputs still hold the last run's band, so the entry values are shown instead
            SEARCH: begin
                if (!search_start) band_select = search_trial;
                preset_select = 10'd512;
            end
            CAL: begin
                if (!cal_start) begin
                    band_select = cal_trial;
                    preset_select = cal_preset;
                end
            end
            default: ;
        endcase
    end

    assign scale_select = manual_run ? gain_register : cal_scale;

endmodule
