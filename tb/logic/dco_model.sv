`timescale 1ns / 1fs

module dco_model (
    input  logic        run,
    input  logic [2:0]  c,
    input  logic [6:0]  m,
    input  logic [62:0] f,
    output logic        ck
);

    real frequency [0:31][0:63];
    real drift_hz_per_ns = 0.0;
    real drift_start = 0.0;
    real drift_base_hz = 0.0;
    real tau_ns = 0.4;

    int band = 0;
    int fine = 0;
    int unknown_lines = 0;
    real first_unknown = -1.0;
    real now_hz = 0.0;
    real half_ns;
    real goal;

    // codes as the network sees them, counting the lines that are high
    always @(c or m or f) begin
        band = 8 * $countones(c) + $countones(m);
        fine = $countones(f);
        if (run === 1'b1 && ^{c, m, f} === 1'bx) begin
            unknown_lines++;
            if (first_unknown < 0) first_unknown = $realtime;
        end
    end

    function automatic real target();
        real value;
        value = frequency[band][fine] + drift_base_hz;
        if (drift_hz_per_ns != 0.0 && $realtime > drift_start)
            value = value + drift_hz_per_ns * ($realtime - drift_start);
        return value;
    endfunction

    function automatic real drift_now();
        if (drift_hz_per_ns == 0.0 || $realtime <= drift_start) return drift_base_hz;
        return drift_base_hz + drift_hz_per_ns * ($realtime - drift_start);
    endfunction

    // the drift continues from where it stands at the new rate
    task automatic set_drift(input real hz_per_ns);
        drift_base_hz = drift_now();
        drift_start = $realtime;
        drift_hz_per_ns = hz_per_ns;
    endtask

    // the ring restarts from rest and its supply settles with the network's time constant
    initial ck = 1'b0;

    always begin
        ck = 1'b0;
        wait (run === 1'b1);
        now_hz = 0.5 * target();
        while (run === 1'b1) begin
            half_ns = 0.5e9 / now_hz;
            #(half_ns);
            if (run !== 1'b1) break;
            ck = ~ck;
            goal = target();
            now_hz = goal + (now_hz - goal) * $exp(-half_ns / tau_ns);
        end
    end

    task automatic clear();
        drift_hz_per_ns = 0.0;
        drift_base_hz = 0.0;
        unknown_lines = 0;
        first_unknown = -1.0;
    endtask

endmodule
