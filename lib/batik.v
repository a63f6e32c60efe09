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
        (A +=> X) = (0.1699, 0.1717);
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
        (A -=> Y) = (0.1652, 0.1572);
        (B -=> Y) = (0.1722, 0.1567);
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
        (A -=> Y) = (0.1394, 0.2125);
        (B -=> Y) = (0.1363, 0.2142);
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
        (A -=> Y) = (0.1721, 0.2293);
        (B -=> Y) = (0.1862, 0.2319);
        (CLK -=> Y) = (0.1836, 0.1174);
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
        (CLK -=> Y) = (0.1741, 0.0788);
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
        (A -=> Y) = (0.5880, 0.0674);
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
        (B -=> Y) = (0.4983, 0.0888);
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
        (A -=> Y) = (0.7076, 0.0815);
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
        (A => X) = (0.6157, 0.2074);
        (B => X) = (0.6032, 0.2157);
        (CLK -=> X) = (0.2411, 0.2184);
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
        (A => X) = (0.2929, 0.2547);
        (B => X) = (0.2856, 0.2495);
        (CLK -=> X) = (0.2651, 0.0979);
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
        (A1 => X) = (0.3958, 0.3003);
        (B0 => X) = (0.4098, 0.2836);
        (B1 => X) = (0.3793, 0.2655);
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
        (A +=> X) = (0.2375, 0.1946);
        (B -=> X) = (0.2006, 0.0788);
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
        (A => Y) = (0.2464, 0.1153);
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
        (A => Y) = (0.2271, 0.1108);
        (B => Y) = (0.2476, 0.1214);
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
        (A => X) = (0.5099, 0.4292);
        (B => X) = (0.4947, 0.3908);
        (C => X) = (0.3103, 0.1449);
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
        (A => X) = (0.2779, 0.2563);
        (B => X) = (0.2559, 0.2426);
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
        (A => X) = (0.2675, 0.2921);
        (B => X) = (0.2328, 0.2780);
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
        (A => X) = (0.3918, 0.4646);
        (B => X) = (0.3971, 0.4809);
        (C => X) = (0.2163, 0.2675);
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
        (A => X) = (0.6478, 0.6899);
        (B => X) = (0.6614, 0.6962);
        (C => X) = (0.4776, 0.4884);
        (D => X) = (0.2302, 0.2353);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
