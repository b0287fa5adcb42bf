module regs (
    input  logic        clk,
    input  logic        reset,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [11:0] wdata,
    output logic [15:0] rdata,

    input  logic        locked,
    input  logic        busy,
    input  logic [3:0]  state,
    input  logic        set_lost,
    input  logic        set_cal_fail,
    input  logic        set_no_band,
    input  logic [4:0]  band_now,
    input  logic [9:0]  word_now,
    input  logic [15:0] count_step,
    input  logic [11:0] gain_now,
    input  logic [15:0] band_step,
    input  logic [15:0] coarse_step,

    output logic        enable,
    output logic        enable_next,
    output logic        relock,
    output logic        band_override,
    output logic        manual,
    output logic [3:0]  ratio,
    output logic [4:0]  band,
    output logic [9:0]  word,
    output logic [11:0] gain
);

    localparam logic [3:0] CTRL = 4'h0;
    localparam logic [3:0] RATIO = 4'h1;
    localparam logic [3:0] BAND = 4'h2;
    localparam logic [3:0] WORD = 4'h3;
    localparam logic [3:0] GAIN = 4'h4;
    localparam logic [3:0] STATUS = 4'h8;
    localparam logic [3:0] BAND_NOW = 4'h9;
    localparam logic [3:0] WORD_NOW = 4'hA;
    localparam logic [3:0] COUNT_STEP = 4'hB;
    localparam logic [3:0] GAIN_NOW = 4'hC;
    localparam logic [3:0] BAND_STEP = 4'hD;
    localparam logic [3:0] COARSE_STEP = 4'hE;

    logic lost;
    logic cal_fail;
    logic no_band;
    logic ratio_refused;
    logic ratio_valid;
    logic clear_sticky;

    // write decode
    assign ratio_valid = wdata[3:0] >= 4'd8 && wdata[3:0] <= 4'd12;
    assign enable_next = we && addr == CTRL ? wdata[0] : enable;
    assign clear_sticky = we && addr == STATUS;

    always_ff @(posedge clk) begin
        if (reset) begin
            enable <= 1'b0;
            relock <= 1'b1;
            band_override <= 1'b0;
            manual <= 1'b0;
            ratio <= 4'd12;
            band <= 5'd16;
            word <= 10'd512;
            gain <= 12'd256;
        end else if (we) begin
            case (addr)
                CTRL: {manual, band_override, relock, enable} <= wdata[3:0];
                RATIO: if (ratio_valid) ratio <= wdata[3:0];
                BAND: band <= wdata[4:0];
                WORD: word <= wdata[9:0];
                GAIN: gain <= wdata[11:0];
                default: ;
            endcase
        end
    end

    // sticky status, a set wins over a clear at the same edge
    always_ff @(posedge clk) begin
        if (reset) begin
            lost <= 1'b0;
            cal_fail <= 1'b0;
            no_band <= 1'b0;
            ratio_refused <= 1'b0;
        end else begin
            lost <= set_lost || (lost && !(clear_sticky && wdata[1]));
            cal_fail <= set_cal_fail || (cal_fail && !(clear_sticky && wdata[2]));
            no_band <= set_no_band || (no_band && !(clear_sticky && wdata[3]));
            ratio_refused <= (we && addr == RATIO && !ratio_valid)
                          || (ratio_refused && !(clear_sticky && wdata[4]));
        end
    end

    // read port
    always_ff @(posedge clk) begin
        if (reset) begin
            rdata <= '0;
        end else begin
            case (addr)
                CTRL: rdata <= {12'd0, manual, band_override, relock, enable};
                RATIO: rdata <= {12'd0, ratio};
                BAND: rdata <= {11'd0, band};
                WORD: rdata <= {6'd0, word};
                GAIN: rdata <= {4'd0, gain};
                STATUS: rdata <= {4'd0, state, 2'd0, busy, ratio_refused, no_band, cal_fail, lost, locked};
                BAND_NOW: rdata <= {11'd0, band_now};
                WORD_NOW: rdata <= {6'd0, word_now};
                COUNT_STEP: rdata <= count_step;
                GAIN_NOW: rdata <= {4'd0, gain_now};
                BAND_STEP: rdata <= band_step;
                COARSE_STEP: rdata <= coarse_step;
                default: rdata <= '0;
            endcase
        end
    end

endmodule
