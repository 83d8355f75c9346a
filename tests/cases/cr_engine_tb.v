// Directed bench for cr_engine (flow/bigblock/cr_engine.v): sends the bytes of +stim=<file>
// ($readmemh, +bytes=<count> of them) on the host port as fast as in_ready lets it, and
// prints every result word as "WORD <hex>". Runs the RTL or a netlist with our cells' models.
`timescale 1ns/1ps
module tb;
  reg clk = 1'b0, rst_n = 1'b0, in_valid = 1'b0;
  reg [7:0] in_byte = 8'd0;
  wire in_ready, out_valid;
  wire [7:0] out_byte;
  reg [7:0] stim [0:65535];
  reg [1023:0] file;
  integer n, i, got, idle, cycles;
  reg [31:0] w;

  cr_engine dut (.clk(clk), .rst_n(rst_n), .in_valid(in_valid), .in_byte(in_byte),
                 .in_ready(in_ready), .out_valid(out_valid), .out_byte(out_byte));

  always #5 clk = !clk;

  initial begin
    if (!$value$plusargs("stim=%s", file) || !$value$plusargs("bytes=%d", n)) begin
      $display("ERROR: +stim and +bytes needed");
      $finish;
    end
    $readmemh(file, stim);
    i = 0; got = 0; idle = 0; cycles = 0; w = 32'd0;
    #12 rst_n = 1'b1;
  end

  // inputs change on the falling edge, away from the sampling edge
  always @(negedge clk) if (rst_n) begin
    in_valid <= i < n;
    in_byte  <= i < n ? stim[i] : 8'd0;
  end

  always @(posedge clk) if (rst_n) begin
    cycles = cycles + 1;
    if (in_valid && in_ready) i = i + 1;
    if (out_valid) begin
      w = {out_byte, w[31:8]};
      got = got + 1;
      if (got % 4 == 0) $display("WORD %08x", w);
    end
    idle = (i >= n && in_ready && !out_valid) ? idle + 1 : 0;
    if (idle > 40) begin
      $display("DONE %0d bytes %0d cycles", i, cycles);
      $finish;
    end
    if (cycles > 400000) begin
      $display("TIMEOUT after %0d bytes", i);
      $finish;
    end
  end
endmodule
