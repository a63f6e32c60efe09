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
        (A +=> X) = (0.1698, 0.1717);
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
        (A -=> Y) = (0.1652, 0.1571);
        (B -=> Y) = (0.1722, 0.1566);
        (CLK -=> Y) = (0.1666, 0.0890);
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
        (A -=> Y) = (0.2212, 0.1846);
        (B -=> Y) = (0.2414, 0.1869);
        (CLK -=> Y) = (0.2316, 0.0998);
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
        (B -=> Y) = (0.1862, 0.2318);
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
        (B -=> Y) = (0.4004, 0.0780);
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
        (B -=> Y) = (0.5675, 0.0672);
        (CLK -=> Y) = (0.2246, 0.0678);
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
        (A -=> Y) = (0.5194, 0.0930);
        (B -=> Y) = (0.4983, 0.0887);
        (CLK -=> Y) = (0.2062, 0.0984);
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
        (A -=> Y) = (0.7074, 0.0816);
        (B -=> Y) = (0.6805, 0.0735);
        (CLK -=> Y) = (0.2684, 0.0827);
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
        (A => X) = (0.2877, 0.2521);
        (B => X) = (0.2732, 0.2431);
        (CLK -=> X) = (0.2484, 0.0938);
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
        (B -=> X) = (0.2005, 0.0789);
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
        (A => Y) = (0.2492, 0.1167);
        (B => Y) = (0.2643, 0.1251);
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
        (A => Y) = (0.2276, 0.1111);
        (B => Y) = (0.2468, 0.1224);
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
        (A => X) = (0.5098, 0.4290);
        (B => X) = (0.4946, 0.3906);
        (C => X) = (0.3084, 0.1448);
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
        (A => X) = (0.2808, 0.2606);
        (B => X) = (0.2567, 0.2459);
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
        (A => X) = (0.2580, 0.2905);
        (B => X) = (0.2279, 0.2755);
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
        (A => X) = (0.3917, 0.3987);
        (B => X) = (0.3970, 0.4131);
        (C => X) = (0.2161, 0.2672);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
