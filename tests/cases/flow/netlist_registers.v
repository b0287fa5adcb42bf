module paltick_logic (ref_clk);
 input ref_clk;

 DFFHQx4_ASAP7_75t_SL \filter.integral[0]$_SDFFE_PN0P_  (.CLK(ref_clk),
    .D(_001_),
    .Q(\filter.integral[0] ));
 DFFASRHQNx1_ASAP7_75t_L \filter.integral[2]$_DFFE_PN1N_  (.CLK(ref_clk),
    .D(_002_),
    .QN(_003_));
 DFFLQx4_ASAP7_75t_R \filter.sign$_DFF_N_  (.CLK(ref_clk),
    .D(_004_),
    .Q(_005_));
 DFFHQx4_ASAP7_75t_SL \sequencer.state[7]$_DFF_P_  (.CLK(ref_clk),
    .D(_006_),
    .Q(_007_));
 INVx1_ASAP7_75t_SL _100_ (.A(_005_),
    .Y(_008_));
endmodule
