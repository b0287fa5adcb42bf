`timescale 1ns / 1fs

module divider_model #(
    parameter bit Q0_START = 1'b0,
    parameter bit Q1_START = 1'b1
) (
    input  logic       ck,
    input  logic       en,
    input  logic [2:0] p,
    input  logic       qen,
    output logic       fb,
    output logic       q0,
    output logic       q1
);

    // ck to fb delay against ck frequency, loaded by the testbench
    real delay_ghz [0:7];
    real delay_ns [0:7];
    int delay_points = 0;
    real counter_delay_ns = 0.015;

    int count = 0;
    int ratio = 8;
    real last_edge = 0.0;
    real period_ns = 0.333;
    real launch_ns;

    function automatic real fb_delay(input real ghz);
        int k;
        if (delay_points == 1 || ghz <= delay_ghz[0]) return delay_ns[0];
        for (k = 1; k < delay_points; k++)
            if (ghz <= delay_ghz[k])
                return delay_ns[k - 1] + (delay_ns[k] - delay_ns[k - 1]) * (ghz - delay_ghz[k - 1])
                    / (delay_ghz[k] - delay_ghz[k - 1]);
        return delay_ns[delay_points - 1];
    endfunction

    initial begin
        fb = 1'b1;
        q0 = Q0_START;
        q1 = Q1_START;
    end

    // en low holds fb high, and the first rising edge after en comes on the 5th ck edge for every N as in
    // the transistor divider
    always @(posedge ck or negedge en) begin
        if (en !== 1'b1) begin
            ratio = 8 + p;
            count = ratio - 5;
            fb <= 1'b1;
        end else begin
            period_ns = $realtime - last_edge;
            last_edge = $realtime;
            launch_ns = fb_delay(1.0 / period_ns);
            count++;
            if (count == ratio - 1) begin
                fb <= #(launch_ns) 1'b0;
            end else if (count >= ratio) begin
                fb <= #(launch_ns) 1'b1;
                count = 0;
                ratio = 8 + p;
            end
        end
    end

    // gated ripple counter, never reset
    always @(posedge ck) if (qen === 1'b1) q0 <= #(counter_delay_ns) ~q0;
    always @(negedge q0) q1 <= #(counter_delay_ns) ~q1;

endmodule
