// LDO wake-up sequencer

module ldo_sequencer (
  input  logic clk,
  input  logic pd,
  output logic boost,
  output logic ready
);

  localparam int unsigned BOOST_CYCLES = 10;
  localparam int unsigned READY_DELAY = 2;
  localparam int unsigned COUNT_WIDTH = $clog2(BOOST_CYCLES);

  logic [1:0] sync;
  logic [COUNT_WIDTH-1:0] count;
  logic boost_done;
  logic [READY_DELAY-1:0] ready_shift;

  // Release reset through two flops
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      sync <= '0;
    end else begin
      sync <= {sync[0], 1'b1};
    end
  end

  // Count boosted cycles
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      count <= '0;
      boost_done <= 1'b0;
    end else if (sync[1] && !boost_done) begin
      count <= count + 1'b1;
      boost_done <= (count == COUNT_WIDTH'(BOOST_CYCLES - 1));
    end
  end

  // Delay ready after boost
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      ready_shift <= '0;
    end else begin
      ready_shift <= {ready_shift[READY_DELAY-2:0], boost_done};
    end
  end

  // Drive boost from the inverse of boost_done, because the kit's only set
  // flop is a scan flop and all flops here reset to zero.
  assign boost = !boost_done;
  assign ready = ready_shift[READY_DELAY-1];

endmodule
