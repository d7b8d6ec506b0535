// Calibration and lock logic of the PLL, clocked at 62.5 MHz from the reference divided by 2.
module pll_logic (
  input  logic        clk,
  input  logic        reset_n,

  // FROM THE ANALOG
  input  logic        fb,
  input  logic        amp_low,
  input  logic        phase_wide,
  input  logic        vctrl_high,
  input  logic        vctrl_low,

  // TO THE ANALOG
  output logic [3:0]  band,
  output logic [4:0]  trim,
  output logic        en,
  output logic        start,
  output logic        ldo_bypass,
  output logic        preset,
  output logic        pump_en,
  output logic        rst_b,
  output logic        lock_clear,

  // STATUS
  output logic        locked,
  output logic        cal_fail,

  // BUS
  input  logic [1:0]  bus_address,
  input  logic [31:0] bus_write_data,
  input  logic        bus_write_enable,
  output logic [31:0] bus_read_data
);

  logic       logic_reset_n;
  logic       fb_reset_n;
  logic [9:0] fb_gray;
  logic [9:0] fb_gray_sync;
  logic [9:0] fb_count;
  logic       amp_low_sync;
  logic       phase_wide_sync;
  logic [1:0] window_sync;

  logic       enable;
  logic       manual_band;
  logic       manual_trim;
  logic [3:0] override_band;
  logic [4:0] override_trim;
  logic [3:0] state_code;
  logic [9:0] last_count;
  logic       amp_clear;
  logic       amp_low_flag;
  logic       track_off;
  logic       track_clear;
  logic       track_limit;

  function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
    gray_to_binary[9] = gray[9];
    for (int i = 8; i >= 0; i--)
      gray_to_binary[i] = gray_to_binary[i + 1] ^ gray[i];
  endfunction

  // RESETS
  reset_sync logic_reset (
    .clk           (clk),
    .reset_n_async (reset_n),
    .reset_n       (logic_reset_n)
  );

  reset_sync fb_reset (
    .clk           (fb),
    .reset_n_async (reset_n),
    .reset_n       (fb_reset_n)
  );

  // FEEDBACK COUNT
  gray_counter #(.WIDTH(10)) fb_counter (
    .clk     (fb),
    .reset_n (fb_reset_n),
    .gray    (fb_gray)
  );

  sync2 #(.WIDTH(10)) fb_sync (
    .clk     (clk),
    .reset_n (logic_reset_n),
    .d       (fb_gray),
    .q       (fb_gray_sync)
  );

  always_ff @(posedge clk or negedge logic_reset_n) begin
    if (!logic_reset_n) begin
      fb_count <= '0;
    end else begin
      fb_count <= gray_to_binary(fb_gray_sync);
    end
  end

  // AMPLITUDE COMPARATOR
  sync2 #(.WIDTH(1)) amp_sync (
    .clk     (clk),
    .reset_n (logic_reset_n),
    .d       (amp_low),
    .q       (amp_low_sync)
  );

  // PHASE WINDOW
  sync2 #(.WIDTH(1)) phase_sync (
    .clk     (clk),
    .reset_n (logic_reset_n),
    .d       (phase_wide),
    .q       (phase_wide_sync)
  );

  // CONTROL VOLTAGE WINDOW
  sync2 #(.WIDTH(2)) window_sync_flops (
    .clk     (clk),
    .reset_n (logic_reset_n),
    .d       ({vctrl_high, vctrl_low}),
    .q       (window_sync)
  );

  // SEQUENCER
  pll_sequencer sequencer (
    .clk           (clk),
    .reset_n       (logic_reset_n),
    .enable        (enable),
    .manual_band   (manual_band),
    .manual_trim   (manual_trim),
    .override_band (override_band),
    .override_trim (override_trim),
    .amp_clear     (amp_clear),
    .amp_low       (amp_low_sync),
    .fb_count      (fb_count),
    .phase_wide    (phase_wide_sync),
    .vctrl_high    (window_sync[1]),
    .vctrl_low     (window_sync[0]),
    .track_off     (track_off),
    .track_clear   (track_clear),
    .band          (band),
    .trim          (trim),
    .en            (en),
    .start         (start),
    .preset        (preset),
    .pump_en       (pump_en),
    .divider_rst_b (rst_b),
    .lock_clear    (lock_clear),
    .locked        (locked),
    .cal_fail      (cal_fail),
    .amp_low_flag  (amp_low_flag),
    .track_limit   (track_limit),
    .state_code    (state_code),
    .last_count    (last_count)
  );

  // REGISTERS
  pll_registers registers (
    .clk              (clk),
    .reset_n          (logic_reset_n),
    .bus_address      (bus_address),
    .bus_write_data   (bus_write_data),
    .bus_write_enable (bus_write_enable),
    .bus_read_data    (bus_read_data),
    .enable           (enable),
    .bypass           (ldo_bypass),
    .manual_band      (manual_band),
    .manual_trim      (manual_trim),
    .override_band    (override_band),
    .override_trim    (override_trim),
    .amp_clear        (amp_clear),
    .track_off        (track_off),
    .track_clear      (track_clear),
    .state_code       (state_code),
    .locked           (locked),
    .cal_fail         (cal_fail),
    .amp_low_flag     (amp_low_flag),
    .track_limit      (track_limit),
    .result_band      (band),
    .result_trim      (trim),
    .result_count     (last_count)
  );

endmodule
