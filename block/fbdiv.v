// PLL feedback divider

module fbdiv (
    input  wire clk_in,
    input  wire en,
    input  wire rst_n,
    output wire div_out,
    output wire div_raw
);

    wire clk_gated;
    wire [3:0] stage_q;

    // Gate input clock
    sg13g2_and2_1 u_gate (
        .A(clk_in),
        .B(en),
        .X(clk_gated)
    );

    // Divide by 16, the last stage cleared with the retiming flop
    DIV2T_X1  u_stage0 (.CLK(clk_gated),  .Q(stage_q[0]), .Q_N());
    DIV2S_X1  u_stage1 (.CLK(stage_q[0]), .Q(stage_q[1]), .Q_N());
    DIV2S_X1  u_stage2 (.CLK(stage_q[1]), .Q(stage_q[2]), .Q_N());
    DIV2SR_X1 u_stage3 (.CLK(stage_q[2]), .RESET_B(rst_n), .Q(stage_q[3]), .Q_N());

    // Retime last stage
    sg13g2_dfrbp_1 u_retime (
        .CLK(clk_in),
        .RESET_B(rst_n),
        .D(stage_q[3]),
        .Q(div_out),
        .Q_N()
    );

    assign div_raw = stage_q[3];

endmodule
