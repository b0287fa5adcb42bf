`timescale 1ns / 1fs

module detector_model (
    input  logic        ref_clk,
    input  logic        fb,
    output logic [15:0] t,
    output logic        lead
);

    // measured step positions of each side in ps, loaded by the testbench
    real late_ps [1:16];
    real early_ps [1:16];
    real valid_late_ns = 0.1;
    real valid_early_ns = 0.1;
    real reset_ns = 0.09;

    logic up = 1'b0;
    logic dn = 1'b0;
    logic open = 1'b0;
    logic ref_first;
    real first_time;
    real span_ps;
    real blind_until = -1.0;
    event opened;

    initial begin
        t = '0;
        lead = 1'b0;
    end

    // the samplers follow the line from the first edge until the later edge closes the window, so bit k
    // rises at the first edge plus its step position and the settling time unless the window closed first
    real wake;

    always begin
        @(opened);
        t = '0;
        lead <= #(ref_first ? valid_late_ns : valid_early_ns) ref_first;
        for (int k = 1; k <= 16; k++) begin
            wake = first_time + (ref_first ? late_ps[k] / 1000.0 + valid_late_ns
                                           : early_ps[k] / 1000.0 + valid_early_ns);
            if (wake > $realtime) #(wake - $realtime);
            if (!open && span_ps < (ref_first ? late_ps[k] : early_ps[k])) break;
            t[k - 1] = 1'b1;
        end
    end

    task automatic first_edge(input logic from_ref);
        ref_first = from_ref;
        first_time = $realtime;
        open = 1'b1;
        ->opened;
    endtask

    task automatic later_edge();
        span_ps = 1000.0 * ($realtime - first_time);
        open = 1'b0;
        up = 1'b0;
        dn = 1'b0;
        blind_until = $realtime + reset_ns;
    endtask

    // an edge that comes while its side is set or during the reset is lost, as in the pfd
    always @(posedge ref_clk) begin
        if (!up && $realtime >= blind_until) begin
            up = 1'b1;
            if (dn) later_edge();
            else first_edge(1'b1);
        end
    end

    always @(posedge fb) begin
        if (!dn && $realtime >= blind_until) begin
            dn = 1'b1;
            if (up) later_edge();
            else first_edge(1'b0);
        end
    end

endmodule
