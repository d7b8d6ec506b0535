// Control and status registers on a small synchronous bus.
module pll_registers (
  input  logic        clk,
  input  logic        reset_n,

  // BUS
  input  logic [1:0]  bus_address,
  input  logic [31:0] bus_write_data,
  input  logic        bus_write_enable,
  output logic [31:0] bus_read_data,

  // CONTROL
  output logic        enable,
  output logic        bypass,
  output logic        manual_band,
  output logic        manual_trim,
  output logic [3:0]  override_band,
  output logic [4:0]  override_trim,
  output logic        amp_clear,
  output logic        track_off,
  output logic        track_clear,

  // STATUS AND RESULTS
  input  logic [3:0]  state_code,
  input  logic        locked,
  input  logic        cal_fail,
  input  logic        amp_low_flag,
  input  logic        track_limit,
  input  logic [3:0]  result_band,
  input  logic [4:0]  result_trim,
  input  logic [9:0]  result_count
);

  localparam logic [1:0] CONTROL  = 2'd0;
  localparam logic [1:0] OVERRIDE = 2'd1;
  localparam logic [1:0] STATUS   = 2'd2;
  localparam logic [1:0] RESULT   = 2'd3;

  // WRITES
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      enable        <= 1'b0;
      bypass        <= 1'b0;
      manual_band   <= 1'b0;
      manual_trim   <= 1'b0;
      track_off     <= 1'b0;
      override_band <= 4'd8;
      override_trim <= 5'd31;
    end else if (bus_write_enable) begin
      if (bus_address == CONTROL) begin
        enable      <= bus_write_data[0];
        bypass      <= bus_write_data[1];
        manual_band <= bus_write_data[2];
        manual_trim <= bus_write_data[3];
        track_off   <= bus_write_data[4];
      end
      if (bus_address == OVERRIDE) begin
        override_band <= bus_write_data[3:0];
        override_trim <= bus_write_data[12:8];
      end
    end
  end

  // The amp_low and band-limit flags live in the sequencer and clear on the edge that writes a 1 to them.
  assign amp_clear   = bus_write_enable && bus_address == STATUS && bus_write_data[10];
  assign track_clear = bus_write_enable && bus_address == STATUS && bus_write_data[11];

  // READS
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      bus_read_data <= '0;
    end else begin
      case (bus_address)
        CONTROL:  bus_read_data <= {27'd0, track_off, manual_trim, manual_band, bypass, enable};
        OVERRIDE: bus_read_data <= {19'd0, override_trim, 4'd0, override_band};
        STATUS:   bus_read_data <= {20'd0, track_limit, amp_low_flag, cal_fail, locked, 4'd0, state_code};
        RESULT:   bus_read_data <= {6'd0, result_count, 3'd0, result_trim, 4'd0, result_band};
        default:  bus_read_data <= '0;
      endcase
    end
  end

endmodule
