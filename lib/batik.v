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
        (A +=> X) = (0.1715, 0.1612);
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
        (A -=> Y) = (0.1632, 0.1461);
        (B -=> Y) = (0.1691, 0.1454);
        (CLK -=> Y) = (0.1639, 0.0838);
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
        (A -=> Y) = (0.1311, 0.1881);
        (B -=> Y) = (0.1340, 0.1877);
        (CLK -=> Y) = (0.1315, 0.1020);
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
        (A -=> Y) = (0.2444, 0.1462);
        (B -=> Y) = (0.2790, 0.1459);
        (CLK -=> Y) = (0.2587, 0.0854);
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
        (A -=> Y) = (0.1965, 0.1881);
        (B -=> Y) = (0.2116, 0.1875);
        (CLK -=> Y) = (0.2088, 0.1040);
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
        (A -=> Y) = (0.3903, 0.0967);
        (B -=> Y) = (0.3779, 0.0934);
        (CLK -=> Y) = (0.1669, 0.0946);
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
        (A -=> Y) = (0.4979, 0.0911);
        (B -=> Y) = (0.4838, 0.0887);
        (CLK -=> Y) = (0.2066, 0.0897);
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
        (A -=> Y) = (0.4110, 0.1061);
        (B -=> Y) = (0.3998, 0.0979);
        (CLK -=> Y) = (0.1770, 0.1093);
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
        (A -=> Y) = (0.5397, 0.0872);
        (B -=> Y) = (0.5267, 0.0822);
        (CLK -=> Y) = (0.2204, 0.0930);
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
        (A => X) = (0.4027, 0.2232);
        (B => X) = (0.4490, 0.2039);
        (CLK -=> X) = (0.1896, 0.2055);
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
        (A => X) = (0.2408, 0.2319);
        (B => X) = (0.2349, 0.2147);
        (CLK -=> X) = (0.2607, 0.0807);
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
        (A0 => X) = (0.4096, 0.3133);
        (A1 => X) = (0.3812, 0.2852);
        (B0 => X) = (0.3941, 0.2740);
        (B1 => X) = (0.3659, 0.2519);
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
        (A +=> X) = (0.2212, 0.1927);
        (B -=> X) = (0.2174, 0.0843);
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
        (A -=> Y) = (0.1643, 0.0911);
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
        (A => Y) = (0.2422, 0.1159);
        (B => Y) = (0.2258, 0.1088);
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
        (A => Y) = (0.2081, 0.0998);
        (B => Y) = (0.1879, 0.0917);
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
        (A => X) = (0.5034, 0.4201);
        (B => X) = (0.4880, 0.3807);
        (C => X) = (0.3036, 0.1404);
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
        (A => X) = (0.2436, 0.2157);
        (B => X) = (0.2449, 0.1984);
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
        (A => X) = (0.1994, 0.2084);
        (B => X) = (0.1961, 0.1896);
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
        (A => X) = (0.3790, 0.4493);
        (B => X) = (0.3844, 0.4654);
        (C => X) = (0.2126, 0.2619);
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
        (A => X) = (0.6389, 0.6647);
        (B => X) = (0.6521, 0.6751);
        (C => X) = (0.4536, 0.4809);
        (D => X) = (0.2227, 0.2481);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
