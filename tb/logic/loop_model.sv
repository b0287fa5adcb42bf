`timescale 1ns / 1fs

module loop_model (
    input  logic        ref_clk,
    input  logic        ben,
    input  logic        en,
    input  logic        oe,
    input  logic        qen,
    input  logic [2:0]  p,
    input  logic [2:0]  c,
    input  logic [6:0]  m,
    input  logic [62:0] f,
    output logic [15:0] t,
    output logic        lead,
    output logic        q0,
    output logic        q1,
    output logic        fb,
    output logic        ck,
    output logic        clk_out,
    output logic        gate_open
);

    logic settled;

    bias_model bias (
        .ben(ben),
        .en(en),
        .settled(settled)
    );

    dco_model dco (
        .run(en === 1'b1 && settled === 1'b1),
        .c(c),
        .m(m),
        .f(f),
        .ck(ck)
    );

    divider_model divider (
        .ck(ck),
        .en(en),
        .p(p),
        .qen(qen),
        .fb(fb),
        .q0(q0),
        .q1(q1)
    );

    detector_model detector (
        .ref_clk(ref_clk),
        .fb(fb),
        .t(t),
        .lead(lead)
    );

    gate_model gate (
        .en(en),
        .ck(ck),
        .oe(oe),
        .clk_out(clk_out),
        .open(gate_open)
    );

endmodule
