// batik cell models -- written by char/verilog.tcl; do not edit.
// Delays: Liberty batik__tt_025C_1v80.lib, middle index of cell_rise/cell_fall.
`timescale 1ns / 1ps
`default_nettype none

`celldefine
module batik__buf_1 (
    A,
    X
`ifdef USE_POWER_PINS
    ,
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
    input  A;
    output X;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    wire pwrgood = 1'b1;
`endif
    assign X = pwrgood ? (A) : 1'bx;

    specify
        (A +=> X) = (0.1699, 0.1716);
    endspecify
endmodule
`endcelldefine

`celldefine
module batik__dmlnand2b_1 (
    A,
    B,
    CLK,
    Y
`ifdef USE_POWER_PINS
    ,
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
    input  A;
    input  B;
    input  CLK;
    output Y;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    wire pwrgood = 1'b1;
`endif
    assign Y = pwrgood ? ((CLK == 1'b1) ? 1'b0 : (!(A&B))) : 1'bx;

    specify
        (A -=> Y) = (0.1651, 0.1571);
        (B -=> Y) = (0.1722, 0.1566);
        (CLK -=> Y) = (0.1666, 0.0889);
    endspecify
endmodule
`endcelldefine

`celldefine
module batik__dmlnand2b_2 (
    A,
    B,
    CLK,
    Y
`ifdef USE_POWER_PINS
    ,
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
    input  A;
    input  B;
    input  CLK;
    output Y;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    wire pwrgood = 1'b1;
`endif
    assign Y = pwrgood ? ((CLK == 1'b1) ? 1'b0 : (!(A&B))) : 1'bx;

    specify
        (A -=> Y) = (0.1393, 0.2125);
        (B -=> Y) = (0.1362, 0.2142);
        (CLK -=> Y) = (0.1400, 0.1087);
    endspecify
endmodule
`endcelldefine

`celldefine
module batik__dmlnand2bh_1 (
    A,
    B,
    CLK,
    Y
`ifdef USE_POWER_PINS
    ,
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
    input  A;
    input  B;
    input  CLK;
    output Y;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    wire pwrgood = 1'b1;
`endif
    assign Y = pwrgood ? ((CLK == 1'b1) ? 1'b0 : (!(A&B))) : 1'bx;

    specify
        (A -=> Y) = (0.2169, 0.1802);
        (B -=> Y) = (0.2355, 0.1817);
        (CLK -=> Y) = (0.2284, 0.0985);
    endspecify
endmodule
`endcelldefine

`celldefine
module batik__dmlnand2bh_2 (
    A,
    B,
    CLK,
    Y
`ifdef USE_POWER_PINS
    ,
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
    input  A;
    input  B;
    input  CLK;
    output Y;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    wire pwrgood = 1'b1;
`endif
    assign Y = pwrgood ? ((CLK == 1'b1) ? 1'b0 : (!(A&B))) : 1'bx;

    specify
        (A -=> Y) = (0.1721, 0.2292);
        (B -=> Y) = (0.1862, 0.2318);
        (CLK -=> Y) = (0.1835, 0.1174);
    endspecify
endmodule
`endcelldefine

`celldefine
module batik__dmlnor2a_1 (
    A,
    B,
    CLK,
    Y
`ifdef USE_POWER_PINS
    ,
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
    input  A;
    input  B;
    input  CLK;
    output Y;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    wire pwrgood = 1'b1;
`endif
    assign Y = pwrgood ? ((CLK == 1'b0) ? 1'b1 : (!(A|B))) : 1'bx;

    specify
        (A -=> Y) = (0.4144, 0.0805);
        (B -=> Y) = (0.4003, 0.0779);
        (CLK -=> Y) = (0.1740, 0.0788);
    endspecify
endmodule
`endcelldefine

`celldefine
module batik__dmlnor2a_2 (
    A,
    B,
    CLK,
    Y
`ifdef USE_POWER_PINS
    ,
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
    input  A;
    input  B;
    input  CLK;
    output Y;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    wire pwrgood = 1'b1;
`endif
    assign Y = pwrgood ? ((CLK == 1'b0) ? 1'b1 : (!(A|B))) : 1'bx;

    specify
        (A -=> Y) = (0.5879, 0.0674);
        (B -=> Y) = (0.5674, 0.0671);
        (CLK -=> Y) = (0.2246, 0.0677);
    endspecify
endmodule
`endcelldefine

`celldefine
module batik__dmlnor2af_1 (
    A,
    B,
    CLK,
    Y
`ifdef USE_POWER_PINS
    ,
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
    input  A;
    input  B;
    input  CLK;
    output Y;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    wire pwrgood = 1'b1;
`endif
    assign Y = pwrgood ? ((CLK == 1'b0) ? 1'b1 : (!(A|B))) : 1'bx;

    specify
        (A -=> Y) = (0.5196, 0.0931);
        (B -=> Y) = (0.4982, 0.0888);
        (CLK -=> Y) = (0.2062, 0.0983);
    endspecify
endmodule
`endcelldefine

`celldefine
module batik__dmlnor2af_2 (
    A,
    B,
    CLK,
    Y
`ifdef USE_POWER_PINS
    ,
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
    input  A;
    input  B;
    input  CLK;
    output Y;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    wire pwrgood = 1'b1;
`endif
    assign Y = pwrgood ? ((CLK == 1'b0) ? 1'b1 : (!(A|B))) : 1'bx;

    specify
        (A -=> Y) = (0.7075, 0.0815);
        (B -=> Y) = (0.6804, 0.0736);
        (CLK -=> Y) = (0.2684, 0.0827);
    endspecify
endmodule
`endcelldefine

`celldefine
module batik__dmlxor2a_1 (
    A,
    B,
    CLK,
    X
`ifdef USE_POWER_PINS
    ,
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
    input  A;
    input  B;
    input  CLK;
    output X;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    wire pwrgood = 1'b1;
`endif
    assign X = pwrgood ? ((CLK == 1'b0) ? 1'b1 : (A^B)) : 1'bx;

    specify
        (A => X) = (0.6157, 0.2073);
        (B => X) = (0.6032, 0.2157);
        (CLK -=> X) = (0.2410, 0.2183);
    endspecify
endmodule
`endcelldefine

`celldefine
module batik__dmlxor2b_1 (
    A,
    B,
    CLK,
    X
`ifdef USE_POWER_PINS
    ,
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
    input  A;
    input  B;
    input  CLK;
    output X;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    wire pwrgood = 1'b1;
`endif
    assign X = pwrgood ? ((CLK == 1'b1) ? 1'b0 : (A^B)) : 1'bx;

    specify
        (A => X) = (0.2928, 0.2547);
        (B => X) = (0.2855, 0.2495);
        (CLK -=> X) = (0.2650, 0.0979);
    endspecify
endmodule
`endcelldefine

`celldefine
module batik__eq2_1 (
    A0,
    A1,
    B0,
    B1,
    X
`ifdef USE_POWER_PINS
    ,
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
    input  A0;
    input  A1;
    input  B0;
    input  B1;
    output X;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    wire pwrgood = 1'b1;
`endif
    assign X = pwrgood ? ((A0==B0)&(A1==B1)) : 1'bx;

    specify
        (A0 => X) = (0.4268, 0.3248);
        (A1 => X) = (0.3957, 0.3002);
        (B0 => X) = (0.4097, 0.2835);
        (B1 => X) = (0.3792, 0.2655);
    endspecify
endmodule
`endcelldefine

`celldefine
module batik__gt1_1 (
    A,
    B,
    X
`ifdef USE_POWER_PINS
    ,
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
    input  A;
    input  B;
    output X;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    wire pwrgood = 1'b1;
`endif
    assign X = pwrgood ? (A&!B) : 1'bx;

    specify
        (A +=> X) = (0.2375, 0.1945);
        (B -=> X) = (0.2005, 0.0788);
    endspecify
endmodule
`endcelldefine

`celldefine
module batik__inv_1 (
    A,
    Y
`ifdef USE_POWER_PINS
    ,
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    wire pwrgood = 1'b1;
`endif
    assign Y = pwrgood ? (!A) : 1'bx;

    specify
        (A -=> Y) = (0.1634, 0.0899);
    endspecify
endmodule
`endcelldefine

`celldefine
module batik__xnor2_1 (
    A,
    B,
    Y
`ifdef USE_POWER_PINS
    ,
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
    input  A;
    input  B;
    output Y;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    wire pwrgood = 1'b1;
`endif
    assign Y = pwrgood ? (!(A^B)) : 1'bx;

    specify
        (A => Y) = (0.2463, 0.1153);
        (B => Y) = (0.2615, 0.1238);
    endspecify
endmodule
`endcelldefine

`celldefine
module batik__xnor2_2 (
    A,
    B,
    Y
`ifdef USE_POWER_PINS
    ,
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
    input  A;
    input  B;
    output Y;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    wire pwrgood = 1'b1;
`endif
    assign Y = pwrgood ? (!(A^B)) : 1'bx;

    specify
        (A => Y) = (0.2271, 0.1107);
        (B => Y) = (0.2475, 0.1213);
    endspecify
endmodule
`endcelldefine

`celldefine
module batik__xnor3_1 (
    A,
    B,
    C,
    X
`ifdef USE_POWER_PINS
    ,
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
    input  A;
    input  B;
    input  C;
    output X;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    wire pwrgood = 1'b1;
`endif
    assign X = pwrgood ? (!(A^B^C)) : 1'bx;

    specify
        (A => X) = (0.5099, 0.4291);
        (B => X) = (0.4947, 0.3907);
        (C => X) = (0.3103, 0.1448);
    endspecify
endmodule
`endcelldefine

`celldefine
module batik__xor2_1 (
    A,
    B,
    X
`ifdef USE_POWER_PINS
    ,
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
    input  A;
    input  B;
    output X;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    wire pwrgood = 1'b1;
`endif
    assign X = pwrgood ? (A^B) : 1'bx;

    specify
        (A => X) = (0.2779, 0.2562);
        (B => X) = (0.2558, 0.2425);
    endspecify
endmodule
`endcelldefine

`celldefine
module batik__xor2_2 (
    A,
    B,
    X
`ifdef USE_POWER_PINS
    ,
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
    input  A;
    input  B;
    output X;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    wire pwrgood = 1'b1;
`endif
    assign X = pwrgood ? (A^B) : 1'bx;

    specify
        (A => X) = (0.2675, 0.2920);
        (B => X) = (0.2327, 0.2779);
    endspecify
endmodule
`endcelldefine

`celldefine
module batik__xor3_1 (
    A,
    B,
    C,
    X
`ifdef USE_POWER_PINS
    ,
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
    input  A;
    input  B;
    input  C;
    output X;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    wire pwrgood = 1'b1;
`endif
    assign X = pwrgood ? (A^B^C) : 1'bx;

    specify
        (A => X) = (0.3917, 0.4646);
        (B => X) = (0.3970, 0.4809);
        (C => X) = (0.2162, 0.2674);
    endspecify
endmodule
`endcelldefine

`celldefine
module batik__xor4_1 (
    A,
    B,
    C,
    D,
    X
`ifdef USE_POWER_PINS
    ,
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
    input  A;
    input  B;
    input  C;
    input  D;
    output X;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    wire pwrgood = 1'b1;
`endif
    assign X = pwrgood ? (A^B^C^D) : 1'bx;

    specify
        (A => X) = (0.6477, 0.6898);
        (B => X) = (0.6613, 0.6962);
        (C => X) = (0.4775, 0.4883);
        (D => X) = (0.2302, 0.2353);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
