// LDO sequencer co-simulation wrapper

// Ports are packed into one vector each because vlnggen reorders scalar ports.
module ldo_sequencer_cosim (
  input  logic [1:0] in_bits,
  output logic [1:0] out_bits
);

  ldo_sequencer sequencer (
    .clk   (in_bits[0]),
    .pd    (in_bits[1]),
    .boost (out_bits[1]),
    .ready (out_bits[0])
  );

endmodule
