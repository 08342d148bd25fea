// Read-out channel of kit logic, the block that carries one kept instance of every ub_ row cell.
//
// A serial front end shifts bits into a 32-bit register while a 16-bit counter counts them.
// Every 32nd bit the word is latched into the frame register with its parity, and its two
// halves are added into a 16-bit checksum. A host reads the frame, the checksum, the bit
// count and a status word through a registered 16-bit port.
module ub_readout (
  input  wire        clk,
  input  wire        rst_n,
  input  wire        enable,
  input  wire        din,
  input  wire        clear,
  input  wire [2:0]  address,
  output reg  [15:0] data,
  output reg         frame_valid
);

  reg  [15:0] bit_count;
  reg  [31:0] shift;
  reg  [31:0] frame;
  reg         frame_parity;
  reg  [15:0] checksum;

  wire [31:0] word = {shift[30:0], din};
  wire        word_done = enable && (bit_count[4:0] == 5'h1f);

  wire [15:0] next_checksum = checksum + word[31:16] + word[15:0];

  // front end
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bit_count <= 16'b0;
      shift <= 32'b0;
    end else if (clear) begin
      bit_count <= 16'b0;
    end else if (enable) begin
      bit_count <= bit_count + 16'd1;
      shift <= word;
    end
  end

  // frame, parity and checksum
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      frame <= 32'b0;
      frame_parity <= 1'b0;
      checksum <= 16'b0;
      frame_valid <= 1'b0;
    end else if (clear) begin
      checksum <= 16'b0;
      frame_valid <= 1'b0;
    end else if (word_done) begin
      frame <= word;
      frame_parity <= ^word;
      checksum <= next_checksum;
      frame_valid <= 1'b1;
    end
  end

  // read port
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data <= 16'b0;
    end else begin
      case (address)
        3'd0: data <= frame[15:0];
        3'd1: data <= frame[31:16];
        3'd2: data <= checksum;
        3'd3: data <= bit_count;
        3'd4: data <= {14'b0, frame_parity, frame_valid};
        default: data <= 16'b0;
      endcase
    end
  end

  // One kept instance of every row cell, written by make block. A top of several channels
  // defines UB_SPARES_ABOVE and holds the kept instances once, for all of them.
`ifndef UB_SPARES_ABOVE
  ub_spares spares ();
`endif

endmodule
