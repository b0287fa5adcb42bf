`timescale 1ns / 1fs

module bias_model #(
    parameter real SETTLE_NS = 52.0
) (
    input  logic ben,
    input  logic en,
    output logic settled
);

    real rise_time = 0.0;
    int early_enables = 0;
    int early_disables = 0;
    real first_violation = -1.0;

    function automatic bit ready();
        return ben === 1'b1 && $realtime - rise_time >= SETTLE_NS;
    endfunction

    initial settled = 1'b0;

    always @(posedge ben) rise_time = $realtime;

    // vbn empties within a nanosecond of ben falling, so settled drops at once
    always @(ben) if (ben !== 1'b1) settled = 1'b0;

    always #1 settled = ready();

    // the ring stalls and clkbuf sits at mid-rail if en comes before vbn has settled
    always @(posedge en) begin
        if (!ready()) begin
            early_enables++;
            if (first_violation < 0) first_violation = $realtime;
        end
    end

    always @(negedge ben) begin
        if (en === 1'b1) begin
            early_disables++;
            if (first_violation < 0) first_violation = $realtime;
        end
    end

    task automatic clear();
        early_enables = 0;
        early_disables = 0;
        first_violation = -1.0;
    endtask

endmodule
