// Period of the jolt_tempo model over a temperature sweep or over every trim code.
`timescale 1ns / 1ps

module jolt_tempo_tb #(
  parameter PARAMETERS = "model.params"
);

  real vdd, temp, from_temp, to_temp, step_temp;
  logic [5:0] trim;
  logic clk;
  int code;
  string mode;

  jolt_tempo #(.PARAMETERS(PARAMETERS)) dut (.vdd(vdd), .temp(temp), .trim(trim), .clk(clk));

  // One period between rising edges, after two edges to let a new condition take hold.
  task automatic measure(output real period);
    realtime first;
    repeat (2) @(posedge clk);
    first = $realtime;
    @(posedge clk);
    period = $realtime - first;
  endtask

  initial begin
    real period;

    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "tb: no +mode=sweep or +mode=codes");
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "tb: no +vdd");

    if (mode == "sweep") begin
      if (!$value$plusargs("code=%d", code)) $fatal(1, "tb: no +code");
      if (!$value$plusargs("from=%f", from_temp)) $fatal(1, "tb: no +from");
      if (!$value$plusargs("to=%f", to_temp)) $fatal(1, "tb: no +to");
      if (!$value$plusargs("step=%f", step_temp) || step_temp <= 0.0) $fatal(1, "tb: no +step");
      if (code < 0 || code > 63) $fatal(1, "tb: code %0d", code);
      trim = code[5:0];
      for (int n = 0; from_temp + n * step_temp <= to_temp + 1e-6; n++) begin
        temp = from_temp + n * step_temp;
        measure(period);
        $display("temp %0.3f period_ns %0.6f", temp, period);
      end
    end
    else if (mode == "codes") begin
      if (!$value$plusargs("temp=%f", temp)) $fatal(1, "tb: no +temp");
      for (int n = 0; n < 64; n++) begin
        trim = n[5:0];
        measure(period);
        $display("code %0d period_ns %0.6f", n, period);
      end
    end
    else $fatal(1, "tb: unknown mode %s", mode);
    $display("done");
    $finish;
  end

endmodule
