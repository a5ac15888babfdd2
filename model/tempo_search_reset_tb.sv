// Reset test of tempo_search that counts unknown outputs from reset onwards.
`timescale 1ns / 1ps

module tempo_search_reset_tb #(
  parameter PARAMETERS = "model.params"
);

  localparam real REF_HALF_NS = 50.0;
  localparam int RANDOM_CYCLES = 20000;
  localparam int SEARCH_LIMIT = 30000;
  localparam int LISTED = 10;            // unknown outputs printed one by one

  real vdd = 3.3;
  real temp = 27.0;

  logic ref_clk, rst_n, start, clk_in, random_clock, use_model;
  logic model_clk, ten, done, fault;
  logic [5:0] code, trim;
  logic checking;
  int seed = 7;
  int checks, unknowns;

  jolt_tempo #(.PARAMETERS(PARAMETERS)) clock (.vdd(vdd), .temp(temp), .trim(trim), .clk(model_clk));
  tempo_search search (.ref_clk(ref_clk), .rst_n(rst_n), .start(start), .clk_in(clk_in),
                       .code(code), .ten(ten), .done(done), .fault(fault));

  assign trim = (ten === 1'b1) ? code : 6'd32;
  assign clk_in = use_model ? model_clk : random_clock;

  // A level drawn from 0, 1, x and z
  function automatic logic any_level();
    case ($unsigned($random(seed)) % 4)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  function automatic logic known_level();
    return $unsigned($random(seed)) % 2;
  endfunction

  // CHECKS
  // Every ref_clk edge, once checking starts at the assertion of reset.
  task automatic check(string when);
    checks++;
    if ((^{code, ten, done, fault}) === 1'bx) begin
      unknowns++;
      if (unknowns <= LISTED)
        $display("unknown %0.3f %s code %b ten %b done %b fault %b", $realtime, when, code, ten,
                 done, fault);
    end
  endtask

  always @(ref_clk)
    if (checking) begin
      #1;
      check("edge");
    end

  // REF_CLK
  // Unknown before reset, then running.
  logic ref_running;

  initial begin
    ref_clk = 1'bx;
    wait (ref_running);
    forever #(REF_HALF_NS) ref_clk = (ref_clk === 1'b1) ? 1'b0 : 1'b1;
  end

  task automatic cycles_of(int count);
    repeat (count) @(posedge ref_clk);
  endtask

  // An asynchronous reset pulse at a random phase of ref_clk
  task automatic reset_pulse(int length);
    #($unsigned($random(seed)) % 97);
    rst_n = 1'b0;
    #1 check("assert");
    cycles_of(length);
    #($unsigned($random(seed)) % 97);
    rst_n = 1'b1;
  endtask

  initial begin
    int cycles;

    checks = 0;
    unknowns = 0;
    checking = 1'b0;
    use_model = 1'b0;
    ref_running = 1'b0;

    // BEFORE RESET
    rst_n = 1'bx;
    start = 1'bx;
    random_clock = 1'bx;
    #333;
    ref_running = 1'b1;
    repeat (8) begin
      #37;
      start = any_level();
      random_clock = any_level();
    end

    // DURING RESET
    rst_n = 1'b0;
    checking = 1'b1;
    #1 check("assert");
    repeat (40) begin
      @(negedge ref_clk);
      start = any_level();
      random_clock = any_level();
      #($unsigned($random(seed)) % 40);
      random_clock = any_level();
    end

    // Inputs known from one cycle ahead of release
    @(negedge ref_clk);
    start = 1'b0;
    random_clock = known_level();
    cycles_of(1);
    #($unsigned($random(seed)) % 97);
    rst_n = 1'b1;

    // RANDOM INPUTS
    // start rises now and then, clk_in toggles at random, and reset pulses arrive at random.
    for (int n = 0; n < RANDOM_CYCLES; n++) begin
      @(negedge ref_clk);
      if ($unsigned($random(seed)) % 100 == 0) start = ~start;
      if ($unsigned($random(seed)) % 3 == 0) random_clock = ~random_clock;
      if ($unsigned($random(seed)) % 2500 == 0) reset_pulse(1 + $unsigned($random(seed)) % 5);
    end

    // A SEARCH ON THE MODEL
    @(negedge ref_clk);
    start = 1'b0;
    use_model = 1'b1;
    cycles_of(4);
    @(negedge ref_clk) start = 1'b1;
    cycles_of(4);
    @(negedge ref_clk) start = 1'b0;
    cycles = 0;
    while (!(done === 1'b1 && cycles > 8) && cycles < SEARCH_LIMIT) begin
      cycles_of(1);
      cycles++;
    end
    cycles_of(50);

    $display("reset checks %0d unknown_outputs %0d search_done %0d search_fault %0d code %0d",
             checks, unknowns, done === 1'b1, fault === 1'b1, code);
    $display("done");
    $finish(0);
  end

endmodule
