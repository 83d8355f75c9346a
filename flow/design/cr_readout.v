// cr_readout: the test chip's ring read-out logic, built only from clusterring cells.
//   - ring-select decoder: ring_en[i] = en & (addr == i), one ring running at a time
//   - output mux: the selected ring's output, buffered by keep_clkbuf, clocks the divider
//   - divider chain of cr_dfrbp_1 (active-low asynchronous reset): a ripple prescaler of four
//     stages instantiated by name (keep_div*, each Q_N to its own D; the first one only has to
//     toggle at the ring's frequency), then an 8-bit synchronous counter on the prescaled
//     clock (mapped by synthesis); div_sel picks the ring divided by 64, 256, 1024 or 4096,
//     registered to div_out
//   - keep_*: one instance by name of every library cell, chained from the control inputs to a
//     flip-flop instantiated by name (probe, probe_n), the tie cells driving the chip id, and the
//     antenna diode on the reset net;
//     synthesis may not choose every cell by itself, these make sure the block holds them all.
//     PRE_FLOORPLAN_TCL marks keep_* (but the flip-flops) dont_touch so the resizer keeps them.
module cr_readout (
  input         rst_n,
  input         en,
  input  [3:0]  addr,
  input  [1:0]  div_sel,
  input  [15:0] ring,
  output [15:0] ring_en,
  output reg    div_out,
  output        probe,
  output        probe_n,
  output [1:0]  id
);
  // ring-select decoder
  genvar i;
  generate
    for (i = 0; i < 16; i = i + 1) begin : dec
      assign ring_en[i] = en & (addr == i);
    end
  endgenerate

  // output mux and the read-out clock (the clock is defined on keep_clkbuf/X)
  wire ring_sel = ring[addr];
  wire ring_clk;
  cr_buf_4 keep_clkbuf (.A(ring_sel), .X(ring_clk));

  // divider chain: ripple prescaler (clocks defined on each Q in the SDC) ...
  wire [3:0] pq, pqn;
  cr_dfrbp_1 keep_div0 (.D(pqn[0]), .CLK(ring_clk), .RESET_B(rst_n), .Q(pq[0]), .Q_N(pqn[0]));
  cr_dfrbp_1 keep_div1 (.D(pqn[1]), .CLK(pq[0]),    .RESET_B(rst_n), .Q(pq[1]), .Q_N(pqn[1]));
  cr_dfrbp_1 keep_div2 (.D(pqn[2]), .CLK(pq[1]),    .RESET_B(rst_n), .Q(pq[2]), .Q_N(pqn[2]));
  cr_dfrbp_1 keep_div3 (.D(pqn[3]), .CLK(pq[2]),    .RESET_B(rst_n), .Q(pq[3]), .Q_N(pqn[3]));
  wire pre = pq[3];                                   // ring / 16

  // ... and a synchronous counter on the prescaled clock
  reg [7:0] cnt;
  always @(posedge pre or negedge rst_n)
    if (!rst_n) cnt <= 8'd0;
    else        cnt <= cnt + 8'd1;

  reg tap;
  always @(*)
    case (div_sel)
      2'd0: tap = cnt[1];
      2'd1: tap = cnt[3];
      2'd2: tap = cnt[5];
      default: tap = cnt[7];
    endcase

  always @(posedge pre or negedge rst_n)
    if (!rst_n) div_out <= 1'b0;
    else        div_out <= tap;

  // every library cell, instantiated by name: a chain from the control inputs to keep_dfrbp_1
  wire [6:0] s = {div_sel, en, addr};
  wire [24:0] k;
  cr_inv_1    keep_inv_1    (.A(s[0]), .Y(k[0]));
  cr_inv_2    keep_inv_2    (.A(k[0]), .Y(k[1]));
  cr_inv_4    keep_inv_4    (.A(k[1]), .Y(k[2]));
  cr_buf_1    keep_buf_1    (.A(k[2]), .X(k[3]));
  cr_buf_2    keep_buf_2    (.A(k[3]), .X(k[4]));
  cr_buf_4    keep_buf_4    (.A(k[4]), .X(k[5]));
  cr_nand2_1  keep_nand2_1  (.A(k[5]),  .B(s[1]), .Y(k[6]));
  cr_nand2_2  keep_nand2_2  (.A(k[6]),  .B(s[2]), .Y(k[7]));
  cr_nand3_1  keep_nand3_1  (.A(k[7]),  .B(s[3]), .C(s[4]), .Y(k[8]));
  cr_nand3_2  keep_nand3_2  (.A(k[8]),  .B(s[5]), .C(s[6]), .Y(k[9]));
  cr_nand4_1  keep_nand4_1  (.A(k[9]),  .B(s[0]), .C(s[1]), .D(s[2]), .Y(k[10]));
  cr_nand4_2  keep_nand4_2  (.A(k[10]), .B(s[3]), .C(s[4]), .D(s[5]), .Y(k[11]));
  cr_nor2_1   keep_nor2_1   (.A(k[11]), .B(s[6]), .Y(k[12]));
  cr_nor2_2   keep_nor2_2   (.A(k[12]), .B(s[0]), .Y(k[13]));
  cr_nor3_1   keep_nor3_1   (.A(k[13]), .B(s[1]), .C(s[2]), .Y(k[14]));
  cr_nor3_2   keep_nor3_2   (.A(k[14]), .B(s[3]), .C(s[4]), .Y(k[15]));
  cr_nor4_1   keep_nor4_1   (.A(k[15]), .B(s[5]), .C(s[6]), .D(s[0]), .Y(k[16]));
  cr_nor4_2   keep_nor4_2   (.A(k[16]), .B(s[1]), .C(s[2]), .D(s[3]), .Y(k[17]));
  cr_a21oi_1  keep_a21oi_1  (.A1(k[17]), .A2(s[4]), .B1(s[5]), .Y(k[18]));
  cr_a22oi_1  keep_a22oi_1  (.A1(k[18]), .A2(s[6]), .B1(s[0]), .B2(s[1]), .Y(k[19]));
  cr_a211oi_1 keep_a211oi_1 (.A1(k[19]), .A2(s[2]), .B1(s[3]), .C1(s[4]), .Y(k[20]));
  cr_o21ai_1  keep_o21ai_1  (.A1(k[20]), .A2(s[5]), .B1(s[6]), .Y(k[21]));
  cr_o22ai_1  keep_o22ai_1  (.A1(k[21]), .A2(s[0]), .B1(s[1]), .B2(s[2]), .Y(k[22]));
  cr_o211ai_1 keep_o211ai_1 (.A1(k[22]), .A2(s[3]), .B1(s[4]), .C1(s[5]), .Y(k[23]));
  cr_a21oai_1 keep_a21oai_1 (.A(k[23]), .B(s[6]), .C(s[0]), .D(s[1]), .Y(k[24]));
  cr_dfrbp_1  keep_dfrbp_1  (.D(k[24]), .CLK(pre), .RESET_B(rst_n), .Q(probe), .Q_N(probe_n));
  cr_tiehi    keep_tiehi    (.L_HI(id[1]));
  cr_tielo    keep_tielo    (.L_LO(id[0]));
  // the antenna diode: the routers' repair inserts it only where a net breaks the kit's antenna
  // rules (none does here), so one is instantiated by name on the reset net, which reaches every flip-flop
  (* keep *) cr_antenna keep_antenna (.A(rst_n));
endmodule
