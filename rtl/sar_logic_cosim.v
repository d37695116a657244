// d_cosim wants one input and one output vector, and its node lists map the
// most significant bit first, so both buses follow the subcircuit port order:
//   in_bus  = {CLKB, CLKS, PD, RESET, BIASOK, COMPP, COMPN}
//   out_bus = {SAMPLE, CONV, SWP[9:1], SWN[9:1], D[9:0], READY}
module sar_logic_cosim (
    input  wire [6:0]  in_bus,
    output wire [30:0] out_bus
);

    sar_logic logic_core (
        .CLKB   (in_bus[6]),
        .CLKS   (in_bus[5]),
        .PD     (in_bus[4]),
        .RESET  (in_bus[3]),
        .BIASOK (in_bus[2]),
        .COMPP  (in_bus[1]),
        .COMPN  (in_bus[0]),
        .SAMPLE (out_bus[30]),
        .CONV   (out_bus[29]),
        .SWP    (out_bus[28:20]),
        .SWN    (out_bus[19:11]),
        .D      (out_bus[10:1]),
        .READY  (out_bus[0])
    );

endmodule
