// March C- engine for d_cosim
`timescale 1ns/1ps

// The ngspice shim maps ports in order, one vector each way, so every signal
// travels as a bit of inputs or outputs (first node of a vector is its MSB).
module cosim_top (
  input  logic [9:0]  inputs,
  output logic [20:0] outputs
);

  logic [4:0] ta;
  logic [7:0] td;
  logic       twe;
  logic       done;
  logic       fail;
  logic [4:0] fail_addr;

  march_bist engine (
    .clk       (inputs[9]),
    .test      (inputs[8]),
    .q         (inputs[7:0]),
    .ta        (ta),
    .td        (td),
    .twe       (twe),
    .done      (done),
    .fail      (fail),
    .fail_addr (fail_addr)
  );

  assign outputs = {ta, td, twe, done, fail, fail_addr};

endmodule
