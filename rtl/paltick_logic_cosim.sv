// d_cosim wrapper of paltick_logic. The ports are bytes because the vlnggen
// shim handles at most 32 bits a port and Verilator lists ports by storage size
// before declaration order. Byte ports keep declaration order, and each is sent
// msb first, so position k of the instance's input vector is din[k] and
// position k of its output vector is dout[k].
//
// | din   | signal          | dout  | signal          |
// |-------|-----------------|-------|-----------------|
// | 0     | ref_clk         | 2:0   | c[2:0]          |
// | 1     | rst_n           | 9:3   | m[6:0]          |
// | 17:2  | t[15:0]         | 72:10 | f[62:0]         |
// | 18    | lead            | 75:73 | p[2:0]          |
// | 19    | q0              | 76    | ben             |
// | 20    | q1              | 77    | en              |
// | 21    | reg_we          | 78    | oe              |
// | 25:22 | reg_addr[3:0]   | 79    | qen             |
// | 41:26 | reg_wdata[15:0] | 80    | locked          |
// |       |                 | 96:81 | reg_rdata[15:0] |
module paltick_logic_cosim #(
    parameter int KP = 1586,
    parameter int KI = 537
) (
    input  logic [7:0] in0,
    input  logic [7:0] in1,
    input  logic [7:0] in2,
    input  logic [7:0] in3,
    input  logic [7:0] in4,
    input  logic [1:0] in5,
    output logic [7:0] out0,
    output logic [7:0] out1,
    output logic [7:0] out2,
    output logic [7:0] out3,
    output logic [7:0] out4,
    output logic [7:0] out5,
    output logic [7:0] out6,
    output logic [7:0] out7,
    output logic [7:0] out8,
    output logic [7:0] out9,
    output logic [7:0] out10,
    output logic [7:0] out11,
    output logic       out12
);

    logic [41:0] din;
    logic [41:0] in_bytes;
    logic [96:0] dout;
    logic [96:0] out_bytes;

    assign in_bytes = {in0, in1, in2, in3, in4, in5};
    assign {out0, out1, out2, out3, out4, out5, out6, out7, out8, out9, out10, out11, out12} = out_bytes;

    always_comb begin
        for (int k = 0; k < 42; k++) din[k] = in_bytes[41-k];
        for (int k = 0; k < 97; k++) out_bytes[96-k] = dout[k];
    end

    paltick_logic #(.KP(KP), .KI(KI)) logic_top (
        .ref_clk(din[0]),
        .rst_n(din[1]),
        .t(din[17:2]),
        .lead(din[18]),
        .q0(din[19]),
        .q1(din[20]),
        .reg_we(din[21]),
        .reg_addr(din[25:22]),
        .reg_wdata(din[41:26]),
        .reg_rdata(dout[96:81]),
        .c(dout[2:0]),
        .m(dout[9:3]),
        .f(dout[72:10]),
        .p(dout[75:73]),
        .ben(dout[76]),
        .en(dout[77]),
        .oe(dout[78]),
        .qen(dout[79]),
        .locked(dout[80])
    );

endmodule
