// clock gating of the sar_adc macro around the routed logic, as in the macro's netlist
module sar_adc_clocking (
    input  wire       CLKB,
    input  wire       CLKS,
    input  wire       PD,
    input  wire       RESET,
    input  wire       BIASOK,
    input  wire       COMPP,
    input  wire       COMPN,
    output wire       CLKC,
    output wire       CLKBG,
    output wire       CLKSG,
    output wire       SAMPLE,
    output wire       CONV,
    output wire [9:1] SWP,
    output wire [9:1] SWN,
    output wire [9:0] D,
    output wire       READY
);

    wire PDB;
    wire CONVB;
    wire CLKBL;

    sg13g2_inv_1 xpdinv (.Y(PDB), .A(PD));
    sg13g2_lgcp_1 xgateb (.GCLK(CLKBG), .CLK(CLKB), .GATE(PDB));
    sg13g2_lgcp_1 xgates (.GCLK(CLKSG), .CLK(CLKS), .GATE(PDB));

    sg13g2_inv_1 xconvinv (.Y(CONVB), .A(CONV));
    sg13g2_nor3_1 xclkc (.Y(CLKC), .A(CLKBG), .B(CONVB), .C(PD));

    sg13g2_buf_8 xclocktree (.X(CLKBL), .A(CLKBG));

    sar_logic xlogic (
        .CLKB(CLKBL), .CLKS(CLKSG), .PD(PD), .RESET(RESET), .BIASOK(BIASOK),
        .COMPP(COMPP), .COMPN(COMPN), .SAMPLE(SAMPLE), .CONV(CONV),
        .SWP(SWP), .SWN(SWN), .D(D), .READY(READY)
    );

endmodule
