// cr_engine: the big block. A word-serial vector engine: two vectors X and Y of 16 words of
// 32 bits circulate through a two-stage datapath (32-bit adder, 8 x 8 multiplier with a
// 32-bit accumulator, 32-bit barrel rotator, logic), one element per clock.
// Built from clusterring cells by synthesis only; every register has the active-low
// asynchronous reset (rst_n) of the library's only flip-flop, cr_dfrbp_1.
//
// Storage. Each vector is a loop of 16 words that moves one place every clock: 14 ring
// registers and the datapath's two pipeline registers. pos counts the clocks modulo 16 and is
// the index of the element at the head of both rings (ring register 0). Ring register m holds
// element pos + m (mod 16), m = 0 .. 13; the tap operand t is X's ring register 2**k, that is
// element i + 2**k (mod 16) when element i is at the head.
//
// Host port. Bytes are taken on a rising clock edge when in_valid and in_ready are both high,
// least significant byte first. A command is a 32-bit header, followed by a 32-bit data word
// for LOAD and SETS. Results leave as 4 bytes on out_byte, least significant first, one per
// clock while out_valid is high (the host takes them as they come).
//
// Header: op[31:28]  v[27] (0: X, 1: Y)  k[26:25] (tap distance 2**k)  idx[19:16]
//   0 NOP                         8 ADD   V[i] = x + y
//   1 LOAD  V[idx] = data         9 SUB   V[i] = x - y
//   2 READ  send V[idx]          10 XOR   V[i] = x ^ y
//   3 SETS  s = data             11 ADDS  V[i] = x + s
//   4 RACC  send acc             12 ROL   V[i] = x <<< y[4:0]
//   5 CACC  acc = 0              13 ARX   V[i] = ((x + y) <<< s[4:0]) ^ t
//   6, 7 NOP                     14 ADDT  V[i] = x + t
//                                15 MUL   V[i] = x[7:0] * y[7:0]; acc = acc + V[i]
// Ops 8-15 are vector operations: one pass over i = 0 .. 15 in order, starting when element 0
// is at the head, with x = X[i], y = Y[i] and t = X[(i + 2**k) mod 16] as they are at that
// moment (an element of X already passed in this pass is read with its new value).
// in_ready is low while a command executes (LOAD and READ wait for their element, at most 15
// clocks; a vector operation for element 0, then 16 clocks and the pipeline's 2) and while a
// result is being sent.
module cr_engine (
  input            clk,
  input            rst_n,
  input            in_valid,
  input      [7:0] in_byte,
  output           in_ready,
  output           out_valid,
  output     [7:0] out_byte
);
  localparam OP_LOAD = 4'd1, OP_READ = 4'd2, OP_SETS = 4'd3, OP_RACC = 4'd4, OP_CACC = 4'd5,
             OP_ADD = 4'd8, OP_SUB = 4'd9, OP_XOR = 4'd10, OP_ADDS = 4'd11, OP_ROL = 4'd12,
             OP_ARX = 4'd13, OP_ADDT = 4'd14, OP_MUL = 4'd15;
  localparam S_HEAD = 2'd0, S_DATA = 2'd1, S_WAIT = 2'd2, S_RUN = 2'd3;

  // --- element position ----------------------------------------------------------------------
  reg [3:0] pos;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) pos <= 4'd0;
    else        pos <= pos + 4'd1;

  // --- host port: bytes into ibuf, the header's fields into op/v/k/idx -------------------------
  reg [1:0]  state;
  reg [1:0]  bcnt;
  reg [31:0] ibuf;
  reg [3:0]  op, idx;
  reg        v;
  reg [1:0]  k;
  reg [4:0]  left;                  // clocks left in S_RUN
  wire       take = in_valid && in_ready;
  wire [31:0] word = {in_byte, ibuf[31:8]};
  wire       word_done = take && bcnt == 2'd3;
  reg  [2:0] ocnt;                 // bytes of a result still to send
  assign in_ready = (state == S_HEAD || state == S_DATA) && ocnt == 3'd0;

  wire [3:0] hop = word[31:28];
  wire       h_data = hop == OP_LOAD || hop == OP_SETS;
  wire       h_wait = hop == OP_LOAD || hop == OP_READ || hop[3];

  // the command executing: one-clock strobes
  wire at_idx  = pos == idx;
  wire do_load = state == S_WAIT && op == OP_LOAD && at_idx;
  wire do_read = state == S_WAIT && op == OP_READ && at_idx;
  wire go      = state == S_WAIT && op[3] && pos == 4'd0;
  // elements 0 .. 15 enter the datapath on the clock of go and the 15 after it
  wire running = go || (state == S_RUN && left > 5'd2);

  reg [31:0] s;
  reg [31:0] acc;
  reg        send_acc, clear_acc;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= S_HEAD; bcnt <= 2'd0; ibuf <= 32'd0; op <= 4'd0; idx <= 4'd0; v <= 1'b0;
      k <= 2'd0; left <= 5'd0; s <= 32'd0; send_acc <= 1'b0; clear_acc <= 1'b0;
    end else begin
      send_acc <= 1'b0;
      clear_acc <= 1'b0;
      if (take) begin
        ibuf <= word;
        bcnt <= bcnt + 2'd1;
      end
      case (state)
        S_HEAD:
          if (word_done) begin
            op <= hop; v <= word[27]; k <= word[26:25]; idx <= word[19:16];
            send_acc <= hop == OP_RACC;
            clear_acc <= hop == OP_CACC;
            if (h_data)      state <= S_DATA;
            else if (h_wait) state <= S_WAIT;
          end
        S_DATA:
          if (word_done) begin
            if (op == OP_SETS) begin s <= word; state <= S_HEAD; end
            else               state <= S_WAIT;
          end
        S_WAIT:
          if (do_load || do_read) state <= S_HEAD;
          else if (go) begin state <= S_RUN; left <= 5'd17; end
        S_RUN:
          if (left == 5'd1) state <= S_HEAD;
          else left <= left - 5'd1;
      endcase
    end

  // --- the two loops -------------------------------------------------------------------------
  reg [31:0] xr [0:13];
  reg [31:0] yr [0:13];
  reg [31:0] x2, y2;                // the datapath's second stage, entering ring register 13
  genvar m;
  generate
    for (m = 0; m < 14; m = m + 1) begin : ring
      always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
          xr[m] <= 32'd0; yr[m] <= 32'd0;
        end else begin
          xr[m] <= m == 13 ? x2 : xr[(m + 1) % 14];
          yr[m] <= m == 13 ? y2 : yr[(m + 1) % 14];
        end
    end
  endgenerate

  wire [31:0] x = xr[0];
  wire [31:0] y = yr[0];
  wire [31:0] tap1 = xr[1], tap2 = xr[2], tap4 = xr[4], tap8 = xr[8];
  reg  [31:0] t;
  always @*
    case (k)
      2'd0: t = tap1;
      2'd1: t = tap2;
      2'd2: t = tap4;
      default: t = tap8;
    endcase

  // --- stage 1: adder, multiplier, loads -------------------------------------------------------
  reg [31:0] addend;
  always @*
    case (op)
      OP_SUB:  addend = ~y;
      OP_ADDS: addend = s;
      OP_ADDT: addend = t;
      default: addend = y;
    endcase
  wire [31:0] sum  = x + addend + {31'd0, op == OP_SUB};
  wire [15:0] prod = x[7:0] * y[7:0];

  reg [31:0] x1, y1, sum1, t1;
  reg [15:0] prod1;
  reg [4:0]  amt1;
  reg [3:0]  op1;
  reg        act1, v1;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      x1 <= 32'd0; y1 <= 32'd0; sum1 <= 32'd0; t1 <= 32'd0; prod1 <= 16'd0; amt1 <= 5'd0;
      op1 <= 4'd0; act1 <= 1'b0; v1 <= 1'b0;
    end else begin
      x1 <= do_load && !v ? ibuf : x;
      y1 <= do_load && v ? ibuf : y;
      sum1 <= sum;
      t1 <= t;
      prod1 <= prod;
      amt1 <= op == OP_ROL ? y[4:0] : s[4:0];
      op1 <= op;
      act1 <= running;
      v1 <= v;
    end

  // --- stage 2: rotator, result, write-back into the loops, accumulator ------------------------
  wire [31:0] rot;
  cr_engine_rotl rotl (.d(op1 == OP_ARX ? sum1 : x1), .n(amt1), .q(rot));
  reg [31:0] res;
  always @*
    case (op1)
      OP_XOR:  res = x1 ^ y1;
      OP_ROL:  res = rot;
      OP_ARX:  res = rot ^ t1;
      OP_MUL:  res = {16'd0, prod1};
      default: res = sum1;
    endcase

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      x2 <= 32'd0; y2 <= 32'd0; acc <= 32'd0;
    end else begin
      x2 <= act1 && !v1 ? res : x1;
      y2 <= act1 && v1 ? res : y1;
      if (clear_acc)                acc <= 32'd0;
      else if (act1 && op1 == OP_MUL) acc <= acc + {16'd0, prod1};
    end

  // --- output: 4 bytes, least significant first ------------------------------------------------
  reg [31:0] obuf;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      obuf <= 32'd0; ocnt <= 3'd0;
    end else if (do_read) begin
      obuf <= v ? y : x; ocnt <= 3'd4;
    end else if (send_acc) begin
      obuf <= acc; ocnt <= 3'd4;
    end else if (ocnt != 3'd0) begin
      obuf <= {8'd0, obuf[31:8]}; ocnt <= ocnt - 3'd1;
    end
  assign out_valid = ocnt != 3'd0;
  assign out_byte  = obuf[7:0];
endmodule

// Rotate left by n: five stages of 2:1 multiplexers (by 1, 2, 4, 8, 16).
module cr_engine_rotl (
  input  [31:0] d,
  input  [4:0]  n,
  output [31:0] q
);
  wire [31:0] st [0:5];
  assign st[0] = d;
  genvar j;
  generate
    for (j = 0; j < 5; j = j + 1) begin : stage
      assign st[j+1] = n[j] ? {st[j][31-(1<<j):0], st[j][31:32-(1<<j)]} : st[j];
    end
  endgenerate
  assign q = st[5];
endmodule
