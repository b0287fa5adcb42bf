`timescale 1ns / 1fs

// behavioural oscillator, divider, counter and tdc around the logic
module plant #(
    parameter real BASE_HZ = 1.70e9,
    parameter real BAND_HZ = 90.0e6,
    parameter real FINE_HZ = 2.1e6,
    parameter real LSB_S = 7.56e-12,
    parameter real PHASE_NS = 1.3
) (
    input  logic        ref_clk,
    input  logic [2:0]  c,
    input  logic [6:0]  m,
    input  logic [62:0] f,
    input  logic [2:0]  p,
    input  logic        en,
    input  logic        qen,
    output logic [15:0] t,
    output logic        lead,
    output logic        q0,
    output logic        q1
);

    real base_hz = BASE_HZ;
    real band_hz = BAND_HZ;
    real fine_hz = FINE_HZ;
    real lsb_s = LSB_S;
    real bend = 0.0;
    real drift_hz = 0.0;

    // a divider edge less than blind_ns ahead of the sample reads as the cleared tdc of a new
    // pair, 0 with lead low; stretch_ns delays the ring once, to place the divider phase
    real blind_ns = 0.0;
    real stretch_ns = 0.0;
    real error_ns = 0.0;
    real frequency;
    real half_period;
    realtime reference_edge;
    realtime feedback_edge = -1.0e6;
    logic ck = 1'b0;
    logic gate = 1'b0;
    int divider = 0;
    int band;
    int fine;
    int code;
    real theta;

    function automatic int ones(input logic [62:0] value);
        int total = 0;
        for (int i = 0; i < 63; i++) total += int'(value[i]);
        return total;
    endfunction

    // the band step grows by bend for each band, so steps are unequal across the range
    function automatic real dco_frequency();
        band = 8 * ones({60'd0, c}) + ones({56'd0, m});
        fine = ones(f);
        return base_hz + band * band_hz + bend * band * band + (fine - 32) * fine_hz + drift_hz;
    endfunction

    initial begin
        {q1, q0} = 2'b00;
        t = '0;
        lead = 1'b0;
        #(PHASE_NS);
        forever begin
            if (en !== 1'b1) begin
                ck = 1'b0;
                @(posedge en);
            end
            frequency = dco_frequency();
            if (frequency < 1.0e8) frequency = 1.0e8;
            half_period = 0.5e9 / frequency + stretch_ns;
            stretch_ns = 0.0;
            #(half_period) ck = ~ck;
        end
    end

    // divider and gated counter, qen passes while ck is low
    always @(negedge ck) gate = qen;

    always @(posedge ck) begin
        divider = divider + 1;
        if (divider >= 8 + p) begin
            divider = 0;
            feedback_edge = $realtime;
        end
        if (gate) {q1, q0} = {q1, q0} + 2'd1;
    end

    // tdc, read just before the falling reference edge
    always @(posedge ref_clk) begin
        reference_edge = $realtime;
        #1.9;
        if (!en) begin
            t = '0;
            lead = 1'b0;
        end else if (blind_ns > 0.0 && feedback_edge > $realtime - blind_ns) begin
            error_ns = feedback_edge - reference_edge;
            t = '0;
            lead = 1'b0;
        end else begin
            // with a blind spot a divider edge just after the sample pairs with the next reference
            // edge and reads early at the next sample, as the edge opens that pair
            if (feedback_edge >= reference_edge - (blind_ns > 0.0 ? 2.3 : 2.0))
                theta = (feedback_edge - reference_edge) * 1.0e-9;
            else theta = 1.0e-9;
            error_ns = theta * 1.0e9;
            code = int'($floor((theta < 0 ? -theta : theta) / lsb_s));
            if (code > 16) code = 16;
            t = 16'((32'd1 << code) - 1);
            lead = theta >= 0;
        end
    end

endmodule
