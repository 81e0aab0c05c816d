// Eight-bit 3.3 V configuration register, loaded serially and cleared by an asynchronous reset.
module ot_hv_config_bank (
  input  wire       clock,
  input  wire       reset_b,
  input  wire       serial_in,
  output wire [7:0] config_bits,
  output wire       serial_out
);

  wire       serial_in_b;
  wire [7:0] data;
  wire [7:0] bit_b;

  // INPUT BUFFER
  ot_hv_inv_1 input_inverter_0 (.A(serial_in), .Y(serial_in_b));
  ot_hv_inv_1 input_inverter_1 (.A(serial_in_b), .Y(data[0]));

  // SHIFT CHAIN
  // Each stage takes Q_N of the one before through an inverter, so bit n + 1 follows bit n.
  ot_hv_dfrbp_tg_1 bit_0 (.D(data[0]), .CLK(clock), .RESET_B(reset_b), .Q(config_bits[0]), .Q_N(bit_b[0]));
  ot_hv_inv_1 link_1 (.A(bit_b[0]), .Y(data[1]));
  ot_hv_dfrbp_tg_1 bit_1 (.D(data[1]), .CLK(clock), .RESET_B(reset_b), .Q(config_bits[1]), .Q_N(bit_b[1]));
  ot_hv_inv_1 link_2 (.A(bit_b[1]), .Y(data[2]));
  ot_hv_dfrbp_tg_1 bit_2 (.D(data[2]), .CLK(clock), .RESET_B(reset_b), .Q(config_bits[2]), .Q_N(bit_b[2]));
  ot_hv_inv_1 link_3 (.A(bit_b[2]), .Y(data[3]));
  ot_hv_dfrbp_tg_1 bit_3 (.D(data[3]), .CLK(clock), .RESET_B(reset_b), .Q(config_bits[3]), .Q_N(bit_b[3]));
  ot_hv_inv_1 link_4 (.A(bit_b[3]), .Y(data[4]));
  ot_hv_dfrbp_tg_1 bit_4 (.D(data[4]), .CLK(clock), .RESET_B(reset_b), .Q(config_bits[4]), .Q_N(bit_b[4]));
  ot_hv_inv_1 link_5 (.A(bit_b[4]), .Y(data[5]));
  ot_hv_dfrbp_tg_1 bit_5 (.D(data[5]), .CLK(clock), .RESET_B(reset_b), .Q(config_bits[5]), .Q_N(bit_b[5]));
  ot_hv_inv_1 link_6 (.A(bit_b[5]), .Y(data[6]));
  ot_hv_dfrbp_tg_1 bit_6 (.D(data[6]), .CLK(clock), .RESET_B(reset_b), .Q(config_bits[6]), .Q_N(bit_b[6]));
  ot_hv_inv_1 link_7 (.A(bit_b[6]), .Y(data[7]));
  ot_hv_dfrbp_tg_1 bit_7 (.D(data[7]), .CLK(clock), .RESET_B(reset_b), .Q(config_bits[7]), .Q_N(bit_b[7]));

  // SERIAL OUTPUT
  // The last bit, three clocks later, to chain a second bank: the sense-amplifier flip-flop and
  // then two hybrid latches, Q straight to D, whose hold the flow's min-path report shows.
  wire serial_sense, serial_sense_b, serial_latch, serial_latch_b, serial_out_b;
  ot_hv_dfrbp_sa_1 serial_out_register (.D(config_bits[7]), .CLK(clock), .RESET_B(reset_b), .Q(serial_sense),
                                        .Q_N(serial_sense_b));
  ot_hv_dfrbp_hl_1 serial_latch_0 (.D(serial_sense), .CLK(clock), .RESET_B(reset_b), .Q(serial_latch),
                                   .Q_N(serial_latch_b));
  ot_hv_dfrbp_hl_1 serial_latch_1 (.D(serial_latch), .CLK(clock), .RESET_B(reset_b), .Q(serial_out),
                                   .Q_N(serial_out_b));

endmodule
