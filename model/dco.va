`include "disciplines.vams"
`include "constants.vams"

// fine curve of one band: a parabola through its frequencies at fine codes 16, 32 and 48
`define CURVE(low, mid, high) ((mid) + (fine - 32) * ((high) - (low)) / 32 + (fine - 32) * (fine - 32) * ((high) - 2 * (mid) + (low)) / 512)
`define BAND(b, low, mid, high) + max(1 - abs(band - b), 0) * `CURVE(low, mid, high)

module paltick_dco(vdd, vss, en, b, f, tap);
    inout vdd, vss, en, tap;
    inout [0:4] b;
    inout [0:5] f;
    electrical vdd, vss, en, tap;
    electrical [0:4] b;
    electrical [0:5] f;
    electrical phase, speed;

    // frequency of every band at fine codes 16, 32 and 48, Hz
    parameter real l0 = 1.4352e+09, m0 = 1.4704e+09, h0 = 1.5056e+09;
    parameter real l1 = 1.5412e+09, m1 = 1.5764e+09, h1 = 1.6116e+09;
    parameter real l2 = 1.6472e+09, m2 = 1.6824e+09, h2 = 1.7176e+09;
    parameter real l3 = 1.7532e+09, m3 = 1.7884e+09, h3 = 1.8236e+09;
    parameter real l4 = 1.8592e+09, m4 = 1.8944e+09, h4 = 1.9296e+09;
    parameter real l5 = 1.9652e+09, m5 = 2.0004e+09, h5 = 2.0356e+09;
    parameter real l6 = 2.0712e+09, m6 = 2.1064e+09, h6 = 2.1416e+09;
    parameter real l7 = 2.1772e+09, m7 = 2.2124e+09, h7 = 2.2476e+09;
    parameter real l8 = 2.2832e+09, m8 = 2.3184e+09, h8 = 2.3536e+09;
    parameter real l9 = 2.3892e+09, m9 = 2.4244e+09, h9 = 2.4596e+09;
    parameter real l10 = 2.4952e+09, m10 = 2.5304e+09, h10 = 2.5656e+09;
    parameter real l11 = 2.6012e+09, m11 = 2.6364e+09, h11 = 2.6716e+09;
    parameter real l12 = 2.7072e+09, m12 = 2.7424e+09, h12 = 2.7776e+09;
    parameter real l13 = 2.8132e+09, m13 = 2.8484e+09, h13 = 2.8836e+09;
    parameter real l14 = 2.9192e+09, m14 = 2.9544e+09, h14 = 2.9896e+09;
    parameter real l15 = 3.0252e+09, m15 = 3.0604e+09, h15 = 3.0956e+09;
    parameter real l16 = 3.1312e+09, m16 = 3.1664e+09, h16 = 3.2016e+09;
    parameter real l17 = 3.2372e+09, m17 = 3.2724e+09, h17 = 3.3076e+09;
    parameter real l18 = 3.3432e+09, m18 = 3.3784e+09, h18 = 3.4136e+09;
    parameter real l19 = 3.4492e+09, m19 = 3.4844e+09, h19 = 3.5196e+09;
    parameter real l20 = 3.5552e+09, m20 = 3.5904e+09, h20 = 3.6256e+09;
    parameter real l21 = 3.6612e+09, m21 = 3.6964e+09, h21 = 3.7316e+09;
    parameter real l22 = 3.7672e+09, m22 = 3.8024e+09, h22 = 3.8376e+09;
    parameter real l23 = 3.8732e+09, m23 = 3.9084e+09, h23 = 3.9436e+09;
    parameter real l24 = 3.9792e+09, m24 = 4.0144e+09, h24 = 4.0496e+09;
    parameter real l25 = 4.0852e+09, m25 = 4.1204e+09, h25 = 4.1556e+09;
    parameter real l26 = 4.1912e+09, m26 = 4.2264e+09, h26 = 4.2616e+09;
    parameter real l27 = 4.2972e+09, m27 = 4.3324e+09, h27 = 4.3676e+09;
    parameter real l28 = 4.4032e+09, m28 = 4.4384e+09, h28 = 4.4736e+09;
    parameter real l29 = 4.5092e+09, m29 = 4.5444e+09, h29 = 4.5796e+09;
    parameter real l30 = 4.6152e+09, m30 = 4.6504e+09, h30 = 4.6856e+09;
    parameter real l31 = 4.7212e+09, m31 = 4.7564e+09, h31 = 4.7916e+09;
    parameter real tau = 0 from [0:inf);
    parameter real sharp = 4.0 from (0:inf);
    parameter real rout = 100 from (0:inf);

    // supply pushing as a share of the frequency a volt, about the supply vnom. with vnom set the lines
    // and en are read against it and not against the supply pin, because the logic's lines do not
    // follow this pin
    parameter real push = 0;
    parameter real vnom = 0 from [0:inf);

    real supply, level, run, band, fine, freq;
    genvar i;

    analog begin
        supply = max(V(vdd, vss), 1e-3);
        level = vnom > 0 ? vnom : supply;
        run = 0.5 * (1 + tanh(40 * (V(en, vss) / level - 0.5)));

        // band and fine code in binary, read by level, so a code in transition moves the frequency smoothly
        band = 0;
        for (i = 0; i < 5; i = i + 1)
            band = band + (1 << i) * min(max(V(b[i], vss) / level, 0), 1);
        fine = 0;
        for (i = 0; i < 6; i = i + 1)
            fine = fine + (1 << i) * min(max(V(f[i], vss) / level, 0), 1);
        freq = 0
            `BAND(0, l0, m0, h0)
            `BAND(1, l1, m1, h1)
            `BAND(2, l2, m2, h2)
            `BAND(3, l3, m3, h3)
            `BAND(4, l4, m4, h4)
            `BAND(5, l5, m5, h5)
            `BAND(6, l6, m6, h6)
            `BAND(7, l7, m7, h7)
            `BAND(8, l8, m8, h8)
            `BAND(9, l9, m9, h9)
            `BAND(10, l10, m10, h10)
            `BAND(11, l11, m11, h11)
            `BAND(12, l12, m12, h12)
            `BAND(13, l13, m13, h13)
            `BAND(14, l14, m14, h14)
            `BAND(15, l15, m15, h15)
            `BAND(16, l16, m16, h16)
            `BAND(17, l17, m17, h17)
            `BAND(18, l18, m18, h18)
            `BAND(19, l19, m19, h19)
            `BAND(20, l20, m20, h20)
            `BAND(21, l21, m21, h21)
            `BAND(22, l22, m22, h22)
            `BAND(23, l23, m23, h23)
            `BAND(24, l24, m24, h24)
            `BAND(25, l25, m25, h25)
            `BAND(26, l26, m26, h26)
            `BAND(27, l27, m27, h27)
            `BAND(28, l28, m28, h28)
            `BAND(29, l29, m29, h29)
            `BAND(30, l30, m30, h30)
            `BAND(31, l31, m31, h31)
            ;
        freq = freq * (1 + push * (supply - level));

        // the ring supply follows the network with the time constant tau, in GHz on an internal node
        I(speed) <+ V(speed) - 1e-9 * run * freq + tau * ddt(V(speed));

        // phase in cycles, integrated on an internal node; the leak is a dc path only
        I(phase) <+ 1e-12 * ddt(V(phase)) + 1e-15 * V(phase) - 1e-3 * V(speed);

        // low at rest, rising edge a quarter cycle after the start. the output is a norton source
        // because a voltage contribution here made ngspice take about 15 iterations a timepoint
        // whenever bsim-cmg devices share the deck
        I(tap, vss) <+ (V(tap, vss) - supply * 0.5 * (1 - tanh(sharp * cos(2 * `M_PI * V(phase))))) / rout;
    end
endmodule
