// caulkrail_ctrl reset test

`timescale 1ns / 1ps

module ctrl_reset_test;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       psel = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite = 1'b0;
  logic [3:0] paddr = 4'h0;
  logic [7:0] pwdata = 8'h00;
  logic       fire = 1'b0;

  logic [7:0] prdata;
  logic [2:0] en;
  logic       band;
  logic [2:0] trim;
  logic [2:0] dtrim;
  logic [1:0] rtrim;

  // one flag for each output bit, and for each read address of prdata
  logic [11:0] unknown_pins = '0;
  logic [7:0]  unknown_reads [16];

  caulkrail_ctrl dut (
    .clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
    .fire, .en, .band, .trim, .dtrim, .rtrim
  );

  always #5 clk = ~clk;

  function automatic logic [7:0] unknown_bits(input logic [7:0] value);
    for (int i = 0; i < 8; i++)
      unknown_bits[i] = $isunknown(value[i]);
  endfunction

  // mark every output bit that is X or Z now
  task automatic sample();
    logic [11:0] pins;
    pins = {en, band, trim, dtrim, rtrim};
    for (int i = 0; i < 12; i++)
      if ($isunknown(pins[i])) unknown_pins[i] = 1'b1;
    unknown_reads[paddr] |= unknown_bits(prdata);
  endtask

  int unknown_outputs;

  initial begin
    foreach (unknown_reads[address]) unknown_reads[address] = '0;
    $display("reset test: reset held for three clock edges with a fire pulse inside");

    // fire once during reset, then release between edges
    repeat (2) @(posedge clk);
    #2 fire = 1'b1;
    #2.5 fire = 1'b0;
    @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;

    // read every address over the following cycles
    for (int address = 0; address < 16; address++) begin
      paddr = address[3:0];
      #1 sample();
      @(posedge clk);
      #1 sample();
      @(negedge clk);
    end
    repeat (5) @(posedge clk);
    #1 sample();

    unknown_outputs = 0;
    for (int i = 0; i < 12; i++) unknown_outputs += unknown_pins[i];
    foreach (unknown_reads[address])
      for (int i = 0; i < 8; i++) unknown_outputs += unknown_reads[address][i];
    if (unknown_outputs != 0)
      $display("unknown pins %b (en band trim dtrim rtrim)", unknown_pins);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
