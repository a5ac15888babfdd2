// Vector ports and the tester's reference clock around tempo_search, for ngspice's d_cosim.
`timescale 1ns / 1ps

module tempo_search_cosim #(
  parameter real REF_HALF_PERIOD = 50.0   // ns, 10 MHz
) (
  input  logic [2:0] inputs,    // rst_n start clk_in
  output logic [8:0] outputs    // fault done ten code[5:0]
);

  // REFERENCE CLOCK
  // Made here rather than by an analog source, because it reaches only the logic and every
  // edge that crosses a bridge costs the analog solver a time point.
  logic ref_clk = 1'b0;

  always #(REF_HALF_PERIOD) ref_clk = ~ref_clk;

  // REPORT
  // The testbench checks the code that reached the analog pins against these lines.
  always @(outputs[5:0] or outputs[8:6])
    $display("tempo_search %0.1f ns: code %0d ten %b done %b fault %b", $realtime, outputs[5:0],
             outputs[6], outputs[7], outputs[8]);

  tempo_search search (
    .ref_clk(ref_clk),
    .rst_n(inputs[2]),
    .start(inputs[1]),
    .clk_in(inputs[0]),
    .code(outputs[5:0]),
    .ten(outputs[6]),
    .done(outputs[7]),
    .fault(outputs[8])
  );

endmodule
