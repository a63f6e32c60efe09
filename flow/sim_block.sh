#!/bin/bash
# flow/sim_block.sh -- logic check of flow/block.v and flow/block_hd.v with Icarus:
# 4000 vectors (random, plus equal pairs and zeros) through the two register
# stages, against the unit's definition (parity, a==b, a>b, zero, self-check).
# batik cells get behavioural models written here from the function column of
# cells/hd_neighbours.tsv (CLK ignored: static mode); hd cells use the kit's
# Verilog (FUNCTIONAL). The random vectors start from spec/batik.tcl's seeds
# tests. Prints "SIM NETLIST ok N" or "SIM NETLIST FAIL ...".
#   flow/sim_block.sh [block.v ...]        (default: flow/block.v flow/block_hd.v)
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
hdv=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
out=$root/build/block/sim; mkdir -p "$out"
# behavioural batik models
awk -F'\t' 'NR>1{
    ins=$6; gsub(",", ", ", ins)
    printf "module batik__%s (%s, %s);\n  input %s;\n  output %s;\n  assign %s = %s;\nendmodule\n", \
        $1, ins, $5, ins, $5, $5, $3 }' "$root/cells/hd_neighbours.tsv" >"$out/batik_models.v"
cat >"$out/tb.v" <<'TB'
`timescale 1ns/1ps
module tb;
  reg clk = 0; reg [7:0] a = 0, b = 0;
  wire pa, pb, pab, pdlo, pdhi, err, eq, gt, za, zb;
  batik_pcu dut (.clk(clk), .a(a), .b(b), .pa(pa), .pb(pb), .pab(pab), .pdlo(pdlo),
                 .pdhi(pdhi), .err(err), .eq(eq), .gt(gt), .za(za), .zb(zb));
  reg [7:0] ha [0:2]; reg [7:0] hb [0:2];
  integer i, bad = 0, n = 0;
  integer seed = `SEED;   // spec/batik.tcl seeds tests
  reg [9:0] want, got;
  initial begin
    for (i = 0; i < 4000; i = i + 1) begin
      #5 clk = 1; #5 clk = 0;
      if (i >= 2) begin
        want = {^ha[1], ^hb[1], ^(ha[1]^hb[1]), ^(ha[1][3:0]^hb[1][3:0]), ^(ha[1][7:4]^hb[1][7:4]),
                1'b0, ha[1] == hb[1], ha[1] > hb[1], ha[1] == 0, hb[1] == 0};
        got = {pa, pb, pab, pdlo, pdhi, err, eq, gt, za, zb};
        n = n + 1;
        if (got !== want) begin
          bad = bad + 1;
          if (bad < 5) $display("MISMATCH a=%h b=%h got=%b want=%b", ha[1], hb[1], got, want);
        end
      end
      ha[1] = ha[0]; hb[1] = hb[0];
      a = $random(seed); b = $random(seed);
      if (i % 7 == 0) b = a;
      if (i % 7 == 1) b = a ^ (8'h1 << (i % 8));
      if (i % 11 == 0) a = 0;
      if (i % 13 == 0) b = 0;
      ha[0] = a; hb[0] = b;
    end
    $display("SIMRESULT %0d %0d", n, bad);
    $finish;
  end
endmodule
TB
seed=$(tclsh "$root/spec/get.tcl" seeds tests) || exit 1
rc=0
files=("$@"); [ ${#files[@]} -gt 0 ] || files=("$here/block.v" "$here/block_hd.v")
for v in "${files[@]}"; do
    n=$(basename "$v" .v)
    if ! iverilog -g2005 -DFUNCTIONAL -DUNIT_DELAY=#0 -DSEED=$seed -o "$out/$n.vvp" -I "$hdv" "$out/tb.v" "$v" \
        "$out/batik_models.v" "$hdv/primitives.v" "$hdv/sky130_fd_sc_hd.v" >"$out/$n.compile.log" 2>&1; then
        echo "SIM $n FAIL compile: $(grep -m2 -i error "$out/$n.compile.log" | tr '\n' ' ')"; rc=1; continue
    fi
    vvp -n "$out/$n.vvp" >"$out/$n.log" 2>&1
    r=$(sed -n 's/^SIMRESULT //p' "$out/$n.log")
    set -- $r
    if [ -n "$r" ] && [ "$2" = 0 ] && [ "$1" -gt 0 ]; then echo "SIM $n ok $1"
    else echo "SIM $n FAIL ${2:-?} of ${1:-?} vectors: $(grep -m2 MISMATCH "$out/$n.log" | tr '\n' ' ')"; rc=1; fi
done
exit $rc
