// Three read-out channels of ub_readout side by side, a block about three times the routed one.
//
// Each channel has its own serial input and its own registered read port, and the channels share
// the clock, reset, enable, clear and address. The kept instance of every row cell is placed once
// here rather than in each channel, so the block holds one of each as the routed block does.
module ub_readout_large (
  input  wire        clk,
  input  wire        rst_n,
  input  wire        enable,
  input  wire [2:0]  din,
  input  wire        clear,
  input  wire [2:0]  address,
  output wire [47:0] data,
  output wire [2:0]  frame_valid
);

  genvar channel;
  generate
    for (channel = 0; channel < 3; channel = channel + 1) begin : channels
      ub_readout readout (
        .clk(clk),
        .rst_n(rst_n),
        .enable(enable),
        .din(din[channel]),
        .clear(clear),
        .address(address),
        .data(data[16 * channel +: 16]),
        .frame_valid(frame_valid[channel])
      );
    end
  endgenerate

  ub_spares spares ();

endmodule
