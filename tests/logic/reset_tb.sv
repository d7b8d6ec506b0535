// Reset test: every output of the logic must be known once reset is asserted.
`timescale 1ns / 1ps

module reset_tb;

  logic        clk = 1'b0;
  logic        reset_n = 1'b1;
  logic        fb = 1'b0;
  logic        amp_low = 1'b0;
  logic        phase_wide = 1'b0;
  logic        vctrl_high = 1'b0;
  logic        vctrl_low = 1'b0;
  logic [1:0]  bus_address = '0;
  logic [31:0] bus_write_data = '0;
  logic        bus_write_enable = 1'b0;

  logic [3:0]  band;
  logic [4:0]  trim;
  logic        en;
  logic        start;
  logic        ldo_bypass;
  logic        preset;
  logic        pump_en;
  logic        rst_b;
  logic        lock_clear;
  logic        locked;
  logic        cal_fail;
  logic [31:0] bus_read_data;

  pll_logic dut (.*);

  // OUTPUTS UNDER TEST
  localparam int OUTPUTS = 12;
  logic [OUTPUTS-1:0] unknown = '0;

  task automatic sample(input string phase);
    logic [OUTPUTS-1:0] now;
    now = {$isunknown(band), $isunknown(trim), $isunknown(en), $isunknown(start),
           $isunknown(ldo_bypass), $isunknown(preset), $isunknown(pump_en), $isunknown(rst_b),
           $isunknown(lock_clear), $isunknown(locked), $isunknown(cal_fail), $isunknown(bus_read_data)};
    if (now != '0) $display("reset: unknown outputs %b %s", now, phase);
    unknown |= now;
  endtask

  function automatic string output_name(input int index);
    string names[OUTPUTS] = '{"band", "trim", "en", "start", "ldo_bypass", "preset", "pump_en", "rst_b",
                              "lock_clear", "locked", "cal_fail", "bus_read_data"};
    return names[OUTPUTS - 1 - index];
  endfunction

  always #8 clk = ~clk;

  initial begin
    int count;

    // The first edge of reset_n must come after time zero, or the reset blocks miss it.
    #3 reset_n = 1'b0;
    #1 sample("with reset asserted before any clock");

    repeat (4) @(posedge clk);
    #1 sample("with reset asserted and the clock running");

    reset_n = 1'b1;
    repeat (8) @(posedge clk);
    #1 sample("after reset release");

    count = 0;
    for (int i = OUTPUTS - 1; i >= 0; i--) begin
      $display("output %0s %0s", output_name(i), unknown[i] ? "unknown" : "known");
      if (unknown[i]) count++;
    end
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
