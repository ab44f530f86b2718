// caulkrail_ctrl self-checking testbench

`timescale 1ns / 1ps

module ctrl_testbench;

  localparam int SETTLE_CYCLES = 20;
  localparam realtime FIRE_WIDTH = 2.5;

  // a caught pulse reaches the sticky flag on the third clock edge after it
  localparam int FLAG_EDGES = 3;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       psel = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite = 1'b0;
  logic [3:0] paddr = 4'h0;
  logic [7:0] pwdata = 8'h00;
  logic       fire = 1'b0;

  logic [7:0] prdata, model_prdata;
  logic [2:0] en, model_en;
  logic       band, model_band;
  logic [2:0] trim, model_trim;
  logic [2:0] dtrim, model_dtrim;
  logic [1:0] rtrim, model_rtrim;
  logic       model_busy, model_flag;
  logic [7:0] model_active;

  realtime clock_period = 10.0;
  realtime last_edge;
  int      failures = 0;
  int      checks = 0;
  string   phase = "reset";

  caulkrail_ctrl #(.SETTLE_CYCLES(SETTLE_CYCLES)) dut (
    .clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
    .fire, .en, .band, .trim, .dtrim, .rtrim
  );

  ctrl_reference_model #(.SETTLE_CYCLES(SETTLE_CYCLES)) model (
    .clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .fire,
    .prdata(model_prdata), .en(model_en), .band(model_band), .trim(model_trim),
    .dtrim(model_dtrim), .rtrim(model_rtrim), .busy(model_busy), .flag(model_flag),
    .active(model_active)
  );

  always #(clock_period / 2) clk = ~clk;

  always @(posedge clk) last_edge = $realtime;

  // count a failing check and report the first few
  task automatic fail(input string what);
    failures++;
    if (failures <= 25)
      $display("FAIL at %0.3f ns in %s: %s", $realtime, phase, what);
  endtask

  task automatic check(input string name, input logic [7:0] got, input logic [7:0] want);
    checks++;
    if (got !== want)
      fail($sformatf("%s is %b, expected %b", name, got, want));
  endtask

  // compare with the model one nanosecond after every clock edge
  always @(posedge clk) begin
    #1;
    if (rst_n) begin
      check("en", en, model_en);
      check("band", band, model_band);
      check("trim", trim, model_trim);
      check("dtrim", dtrim, model_dtrim);
      check("rtrim", rtrim, model_rtrim);
      check("prdata", prdata, model_prdata);
      check("busy", dut.state != dut.IDLE, model_busy);
      check("sticky flag", dut.sticky, model_flag);
      check("count", dut.count, model_active);
    end
  end

  // en stays off from the write of a new setting, for the whole wait before
  // and after the setting changes
  int off_cycles = 0;
  int since_setting = 1000;
  logic [8:0] last_setting;
  logic [8:0] requested_setting = {1'b1, 3'd4, 3'd0, 2'd0};
  always @(posedge clk) begin
    #1;
    if (!rst_n) begin
      off_cycles = 0;
      since_setting = 1000;
      last_setting = {band, trim, dtrim, rtrim};
    end else begin
      if (requested_setting !== {band, trim, dtrim, rtrim}) begin
        checks++;
        if (en !== 3'b000)
          fail($sformatf("en is %b while a new setting waits", en));
      end
      if ({band, trim, dtrim, rtrim} !== last_setting) begin
        checks++;
        if (off_cycles < SETTLE_CYCLES)
          fail($sformatf("setting changed after only %0d cycles with en off", off_cycles));
        since_setting = 0;
        last_setting = {band, trim, dtrim, rtrim};
      end else begin
        since_setting++;
      end
      if (en != 3'b000) begin
        checks++;
        if (since_setting < SETTLE_CYCLES)
          fail($sformatf("en is %b only %0d cycles after a setting change", en, since_setting));
        off_cycles = 0;
      end else begin
        off_cycles++;
      end
    end
  end

  // every fire pulse must show in the sticky flag by its third clock edge
  realtime pulse_times[$];
  int      pulse_edges[$];
  always @(posedge fire) if (rst_n) begin
    pulse_times.push_back($realtime);
    pulse_edges.push_back(0);
  end

  always @(posedge clk) begin
    #1;
    for (int i = pulse_times.size() - 1; i >= 0; i--) begin
      if (pulse_times[i] < last_edge) begin
        pulse_edges[i] = pulse_edges[i] + 1;
        if (dut.sticky === 1'b1 || pulse_edges[i] >= FLAG_EDGES) begin
          checks++;
          if (dut.sticky !== 1'b1)
            fail($sformatf("fire pulse at %0.3f ns missed by the sticky flag", pulse_times[i]));
          pulse_times.delete(i);
          pulse_edges.delete(i);
        end
      end
    end
  end

  // APB transfers, driven on the falling edge
  task automatic apb_write(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk);
    psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = address; pwdata = data;
    @(negedge clk);
    penable = 1'b1;
    @(posedge clk);
    case (address)
      4'h0: requested_setting[8] = data[3];
      4'h1: requested_setting[7:2] = {data[2:0], data[6:4]};
      4'h2: requested_setting[1:0] = data[1:0];
      default: ;
    endcase
    @(negedge clk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [3:0] address, output logic [7:0] data);
    @(negedge clk);
    psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = address;
    @(negedge clk);
    penable = 1'b1;
    @(posedge clk);
    data = prdata;
    @(negedge clk);
    psel = 1'b0; penable = 1'b0;
  endtask

  task automatic expect_read(input logic [3:0] address, input logic [7:0] want);
    logic [7:0] data;
    apb_read(address, data);
    check($sformatf("read of 0x%0h", address), data, want);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // a train of fire pulses starting at a phase after the next clock edge
  task automatic fire_train(input realtime phase_ns, input realtime period, input int pulses,
                            input realtime width = FIRE_WIDTH);
    realtime start;
    @(posedge clk);
    start = $realtime + phase_ns;
    for (int k = 0; k < pulses; k++) begin
      #(start + k * period - $realtime);
      fire = 1'b1;
      #(width);
      fire = 1'b0;
    end
  endtask

  // pulses rising in the same time step as the clock edge
  task automatic fire_on_edges(input int pulses);
    repeat (pulses) begin
      @(posedge clk);
      fire = 1'b1;
      #(FIRE_WIDTH);
      fire = 1'b0;
    end
  endtask

  // clear the flag now and then while a train runs
  task automatic clear_flag_during(input int rounds);
    repeat (rounds) begin
      apb_write(4'h3, 8'h02);
      cycles(4);
    end
  endtask

  // a band change with en on, requested while a train runs, must finish
  // within the two waits whatever fire does
  task automatic band_change_under_fire(input logic new_band);
    int waited;
    apb_write(4'h0, {4'd0, new_band, 3'b011});
    waited = 0;
    while ((en !== 3'b011 || band !== new_band) && waited < 2 * SETTLE_CYCLES + 4) begin
      @(posedge clk);
      waited++;
    end
    checks++;
    if (en !== 3'b011 || band !== new_band)
      fail($sformatf("band change to %b not finished after %0d cycles", new_band, waited));
  endtask

  // run a 100 MHz train from a cleared count, clearing the flag as it runs
  task automatic locked_train(input realtime phase_ns, input int pulses);
    apb_write(4'h4, 8'h00);
    fork
      fire_train(phase_ns, 10.0, pulses);
      clear_flag_during(pulses / 10);
    join
    cycles(6);
  endtask

  initial begin
    $display("logic bench: settle wait %0d cycles", SETTLE_CYCLES);

    // reset
    cycles(3);
    @(negedge clk);
    rst_n = 1'b1;
    cycles(2);

    phase = "reset values";
    $display("phase: %s", phase);
    expect_read(4'h0, 8'h08);
    expect_read(4'h1, 8'h04);
    expect_read(4'h2, 8'h00);
    expect_read(4'h3, 8'h00);
    expect_read(4'h4, 8'h00);
    for (int address = 5; address < 16; address++)
      expect_read(address[3:0], 8'h00);

    phase = "register writes";
    $display("phase: %s", phase);
    apb_write(4'h0, 8'h0b);
    cycles(1);
    check("en after an en write", en, 3'b011);
    expect_read(4'h0, 8'h0b);
    apb_write(4'h0, 8'hf9);
    expect_read(4'h0, 8'h09);
    apb_write(4'h1, 8'hff);
    expect_read(4'h1, 8'h77);
    expect_read(4'h3, 8'h01);
    cycles(2 * SETTLE_CYCLES + 2);
    expect_read(4'h3, 8'h00);
    apb_write(4'h2, 8'hff);
    expect_read(4'h2, 8'h03);
    cycles(2 * SETTLE_CYCLES + 2);
    for (int address = 5; address < 16; address++) begin
      apb_write(address[3:0], 8'hff);
      expect_read(address[3:0], 8'h00);
    end
    apb_write(4'h1, 8'h04);
    apb_write(4'h2, 8'h00);
    cycles(2 * SETTLE_CYCLES + 2);

    phase = "en alone";
    $display("phase: %s", phase);
    apb_write(4'h0, 8'h09);
    apb_write(4'h0, 8'h0f);
    apb_write(4'h0, 8'h0b);
    cycles(2);

    phase = "band change with en on";
    $display("phase: %s", phase);
    apb_write(4'h0, 8'h03);
    cycles(1);
    check("en in the first cycle of a band change", en, 3'b000);
    cycles(2 * SETTLE_CYCLES + 4);
    apb_write(4'h0, 8'h0b);
    cycles(2 * SETTLE_CYCLES + 4);

    phase = "writes while busy";
    $display("phase: %s", phase);
    apb_write(4'h1, 8'h35);
    cycles(5);
    apb_write(4'h1, 8'h26);
    apb_write(4'h0, 8'h09);
    cycles(SETTLE_CYCLES - 4);
    apb_write(4'h2, 8'h02);
    cycles(SETTLE_CYCLES / 2);
    apb_write(4'h0, 8'h0b);
    apb_write(4'h1, 8'h14);
    cycles(3 * SETTLE_CYCLES);
    apb_write(4'h1, 8'h14);
    apb_write(4'h2, 8'h02);
    cycles(3);

    // setting writes with en off, and a setting written back to its old value
    apb_write(4'h0, 8'h08);
    apb_write(4'h2, 8'h01);
    apb_write(4'h2, 8'h02);
    cycles(3 * SETTLE_CYCLES);
    apb_write(4'h0, 8'h0b);
    cycles(2);

    phase = "isolated pulses across the clock period";
    $display("phase: %s", phase);
    for (int width_index = 0; width_index < 2; width_index++) begin
      for (int step = -1; step < 20; step++) begin
        realtime offset;
        offset = step < 0 ? 0.0 : 0.1 + 0.5 * step;
        apb_write(4'h3, 8'h02);
        cycles(2);
        fire_train(offset, clock_period, 1, width_index == 0 ? FIRE_WIDTH : 0.4);
        cycles(5);
        expect_read(4'h3, 8'h02);
      end
    end

    phase = "100 MHz fire on a 100 MHz clock";
    $display("phase: %s", phase);
    // No pulse falls exactly on a clock edge, where the order of two events
    // in one time step would decide the catcher.
    locked_train(0.0, 60);
    locked_train(0.3, 60);
    locked_train(2.6, 60);
    locked_train(5.1, 60);
    locked_train(7.4, 60);
    locked_train(7.6, 60);
    locked_train(9.9, 60);

    phase = "fire on the clock edge";
    $display("phase: %s", phase);
    fork
      fire_on_edges(50);
      clear_flag_during(5);
    join
    cycles(6);
    fork
      begin
        repeat (12) begin
          fire_on_edges(1);
          cycles(4);
        end
      end
      clear_flag_during(10);
    join
    cycles(6);

    phase = "40.8 MHz fire on a 100 MHz clock";
    $display("phase: %s", phase);
    apb_write(4'h0, 8'h01);
    cycles(2 * SETTLE_CYCLES + 2);
    fork
      fire_train(0.3, 24.5, 60);
      clear_flag_during(20);
    join
    cycles(6);

    phase = "band change in a fire train that never stops";
    $display("phase: %s", phase);
    fork
      fire_train(1.3, 10.0, 400);
      begin
        band_change_under_fire(1'b1);
        cycles(10);
        band_change_under_fire(1'b0);
        cycles(10);
        band_change_under_fire(1'b1);
      end
    join
    cycles(6);

    phase = "count saturation";
    $display("phase: %s", phase);
    apb_write(4'h4, 8'h5a);
    fork
      fire_train(4.3, 10.0, 320);
    join
    cycles(6);
    expect_read(4'h4, 8'hff);
    apb_write(4'h4, 8'h00);
    expect_read(4'h4, 8'h00);

    phase = "100 MHz fire on a 62.5 MHz clock";
    $display("phase: %s", phase);
    @(negedge clk);
    clock_period = 16.0;
    cycles(4);
    locked_train(0.3, 80);
    locked_train(5.1, 80);
    locked_train(9.6, 80);
    locked_train(14.4, 80);
    fork
      fire_train(2.2, 10.0, 300);
      begin
        band_change_under_fire(1'b0);
        apb_write(4'h1, 8'h23);
        cycles(2 * SETTLE_CYCLES + 4);
        apb_write(4'h0, 8'h0b);
      end
    join
    cycles(6);

    phase = "40.8 MHz fire on a 62.5 MHz clock";
    $display("phase: %s", phase);
    fork
      fire_train(0.3, 24.5, 60);
      clear_flag_during(15);
    join
    cycles(6);

    $display("%0d values checked", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // a hung bench counts as a failure
  initial begin
    #2ms;
    fail("bench did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
