// Self-checking testbench of tempo_search trimming the real-number model of jolt_tempo.
`timescale 1ns / 1ps

module tempo_search_tb #(
  parameter PARAMETERS = "model.params"
);

  localparam int REF_PER_PERIOD = 40;
  localparam real NOMINAL_REF_HZ = 10e6;
  localparam int OFFSETS = 48;
  localparam int SEARCH_LIMIT = 60000;   // ref_clk cycles, several times a search at the lowest ref_clk
  localparam int TIMEOUT = 4096;
  localparam int MOST_MISSES = 256;

  real vdd = 3.3;
  real temp = 27.0;
  real ref_half_ns = 50.0;

  logic ref_clk, rst_n, start, clock_running, stopped_level;
  logic model_clk, clk_in, ten, done, fault;
  logic [5:0] code, fuse, trim, table_trim;
  logic table_clk;

  // DESIGN AND MODEL
  // The selection stands in for tempo_trimup, which passes the fuse code unless ten is 1.
  jolt_tempo #(.PARAMETERS(PARAMETERS)) clock (.vdd(vdd), .temp(temp), .trim(trim), .clk(model_clk));
  tempo_search search (.ref_clk(ref_clk), .rst_n(rst_n), .start(start), .clk_in(clk_in),
                       .code(code), .ten(ten), .done(done), .fault(fault));

  assign trim = ten ? code : fuse;
  assign clk_in = clock_running ? model_clk : stopped_level;

  // A second copy of the model gives the period table without running its clock.
  jolt_tempo #(.PARAMETERS(PARAMETERS)) periods (.vdd(vdd), .temp(temp), .trim(table_trim), .clk(table_clk));

  initial begin
    ref_clk = 1'b0;
    forever #(ref_half_ns) ref_clk = ~ref_clk;
  end

  // PERIOD TABLE AND EXPECTED CODE
  real frequency [64];
  string corner, misses_file;
  string missed_corner [MOST_MISSES];
  string missed_case [MOST_MISSES];
  bit missed_seen [MOST_MISSES];
  int listed;
  int cases, failures, misses, stale;

  task automatic read_table();
    for (int c = 0; c < 64; c++) begin
      table_trim = c[5:0];
      #1;
      if (!(periods.period_ns > 0.0)) $fatal(1, "tb: no period at code %0d", c);
      frequency[c] = 1e9 / periods.period_ns;
    end
  endtask

  // The code nearest the target in log frequency, or -1 where the target lies beyond code 0 or
  // 63, as in the project's own trim search.
  function automatic int best_code(real target);
    int best = -1;
    bit below = 0, above = 0;
    for (int c = 0; c < 64; c++) begin
      if (frequency[c] < target) below = 1;
      else above = 1;
      if (best < 0 || abs_log(frequency[c] / target) < abs_log(frequency[best] / target)) best = c;
    end
    return (below && above) ? best : -1;
  endfunction

  function automatic real abs_log(real ratio);
    return (ratio < 1.0) ? -$ln(ratio) : $ln(ratio);
  endfunction

  // KNOWN MISSES
  task automatic read_misses();
    int fd;
    string line, name_corner, name_case;
    listed = 0;
    fd = $fopen(misses_file, "r");
    if (fd == 0) $fatal(1, "tb: cannot open %s", misses_file);
    while ($fgets(line, fd) > 0) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%s %s", name_corner, name_case) != 2)
        $fatal(1, "tb: %s has a line without a corner and a case: %s", misses_file, line);
      if (listed == MOST_MISSES) $fatal(1, "tb: more than %0d known misses", MOST_MISSES);
      missed_corner[listed] = name_corner;
      missed_case[listed] = name_case;
      missed_seen[listed] = 0;
      listed++;
    end
    $fclose(fd);
  endtask

  function automatic int listed_index(string name);
    for (int n = 0; n < listed; n++)
      if (missed_corner[n] == corner && missed_case[n] == name) return n;
    return -1;
  endfunction

  // VERDICTS
  task automatic verdict(string name, real target, int expected, int got, int cycles, string note);
    int index = listed_index(name);
    string word;
    cases++;
    if (index >= 0) missed_seen[index] = 1;
    if (note == "") word = (index >= 0) ? "stale" : "pass";
    else word = (index >= 0) ? "miss" : "FAIL";
    if (word == "FAIL") failures++;
    if (word == "miss") misses++;
    if (word == "stale") stale++;
    if (note == "") note = "-";
    $display("case %s %s target_khz %0.4f expect %0d got %0d cycles %0d %s %s", corner, name,
             target * 1e-3, expected, got, cycles, word, note);
  endtask

  // REF_CLK
  // The half period is whole picoseconds, so that the target is exactly what the clock gives.
  function automatic real set_target(real target);
    ref_half_ns = $rtoi(1e9 / (2.0 * REF_PER_PERIOD * target) * 1e3 + 0.5) / 1e3;
    return 1e9 / (2.0 * REF_PER_PERIOD * ref_half_ns);
  endfunction

  task automatic cycles_of(int count);
    repeat (count) @(posedge ref_clk);
  endtask

  task automatic pulse_start();
    @(negedge ref_clk) start = 1'b1;
    cycles_of(4);
    @(negedge ref_clk) start = 1'b0;
  endtask

  // Waits for done to fall after a start and rise again; got is the code, or -1 on a fault,
  // or -2 without an end.
  task automatic wait_done(output int got, output int cycles);
    bit fell = 0;
    cycles = 0;
    while (!(fell && done) && cycles < SEARCH_LIMIT) begin
      @(posedge ref_clk);
      #1;
      cycles++;
      if (!done) fell = 1;
    end
    if (!(fell && done)) got = -2;
    else got = fault ? -1 : int'(code);
  endtask

  // Checks a search that has just ended and names the first thing wrong.
  function automatic string judge(int expected, int got);
    if (got == -2) return "no_done";
    if (got != expected) return "wrong_code";
    if (ten !== (got >= 0)) return "ten_wrong";
    return "";
  endfunction

  // SEARCH CASES
  task automatic search_case(string name, real wanted, output int cycles);
    real target = set_target(wanted);
    int expected = best_code(target);
    int got;
    cycles_of(8);
    fork
      pulse_start();
      wait_done(got, cycles);
    join
    verdict(name, target, expected, got, cycles, judge(expected, got));
  endtask

  // A clock that stops mid-search must end it with a fault within the time-out.
  task automatic stop_case(string name, int after, logic level);
    real target = set_target(NOMINAL_REF_HZ / REF_PER_PERIOD);
    int got, cycles;
    string note;
    cycles_of(8);
    fork
      pulse_start();
      begin
        cycles_of(after);
        stopped_level = level;
        clock_running = 1'b0;
      end
      wait_done(got, cycles);
    join
    note = judge(-1, got);
    if (note == "" && cycles > after + TIMEOUT + 16) note = "late_fault";
    verdict(name, target, -1, got, cycles, note);
    clock_running = 1'b1;
  endtask

  // A reset mid-search puts every output back at once; a new search then finds the code.
  task automatic reset_case(string name, int after);
    real target = set_target(NOMINAL_REF_HZ / REF_PER_PERIOD);
    int expected = best_code(target);
    int got, cycles;
    string note = "";
    cycles_of(8);
    fork
      pulse_start();
      begin
        cycles_of(after);
        #(ref_half_ns / 3.0) rst_n = 1'b0;
        #1;
        if ({code, ten, done, fault} !== 9'b0) note = "outputs_not_reset";
        if (trim !== fuse) note = "trim_not_fuse";
        cycles_of(5);
        if ({code, ten, done, fault} !== 9'b0) note = "outputs_not_held";
        #(ref_half_ns / 2.0) rst_n = 1'b1;
      end
    join
    cycles_of(4);
    if (note == "") begin
      fork
        pulse_start();
        wait_done(got, cycles);
      join
      note = judge(expected, got);
    end
    verdict(name, target, expected, got, cycles, note);
  endtask

  // A start while busy is ignored: the search keeps going and ends on the same code.
  task automatic busy_case(string name, real wanted, int first, int second);
    real target = set_target(wanted);
    int expected = best_code(target);
    int got, cycles;
    string note = "";
    cycles_of(8);
    fork
      pulse_start();
      begin
        cycles_of(first);
        pulse_start();
        if (done || !ten) note = "search_left";
        cycles_of(second - first);
        pulse_start();
        if (done || !ten) note = "search_left";
      end
      wait_done(got, cycles);
    join
    if (note == "") note = judge(expected, got);
    if (note == "" && cycles <= second) note = "ended_early";
    verdict(name, target, expected, got, cycles, note);
  endtask

  // Shares of the log step between neighbour codes: near a code, then near the midpoint.
  function automatic real share(int k);
    case (k % 4)
      0: return 0.05;
      1: return 0.45;
      2: return 0.55;
      default: return 0.95;
    endcase
  endfunction

  // RUN
  initial begin
    int cycles, lower, nominal_cycles;
    real wanted;
    string name;

    if (!$value$plusargs("corner=%s", corner)) $fatal(1, "tb: no +corner");
    if (!$value$plusargs("misses=%s", misses_file)) $fatal(1, "tb: no +misses");
    read_misses();

    rst_n = 1'b0;
    start = 1'b0;
    fuse = 6'd32;
    clock_running = 1'b1;
    stopped_level = 1'b0;
    table_trim = 6'd0;
    cases = 0;
    failures = 0;
    misses = 0;
    stale = 0;
    read_table();
    $display("table %s code0_khz %0.4f code63_khz %0.4f", corner, frequency[0] * 1e-3,
             frequency[63] * 1e-3);
    cycles_of(4);
    rst_n = 1'b1;

    // The production case comes first, at 10 MHz.
    search_case("nominal", NOMINAL_REF_HZ / REF_PER_PERIOD, nominal_cycles);

    // Offsets across the trim range, in log frequency between neighbour codes.
    for (int k = 0; k < OFFSETS; k++) begin
      lower = (k * 62 + (OFFSETS - 1) / 2) / (OFFSETS - 1);
      wanted = frequency[lower] * $pow(frequency[lower + 1] / frequency[lower], share(k));
      $sformat(name, "offset%0d_code%0d_%0d", k, lower, $rtoi(share(k) * 100 + 0.5));
      search_case(name, wanted, cycles);
    end

    // Beyond either end
    search_case("below_far", 0.9 * frequency[0], cycles);
    search_case("below_near", 0.995 * frequency[0], cycles);
    search_case("below_edge", 0.999 * frequency[0], cycles);
    search_case("above_edge", 1.001 * frequency[63], cycles);
    search_case("above_near", 1.005 * frequency[63], cycles);
    search_case("above_far", 1.1 * frequency[63], cycles);

    // Sequences
    stop_case("stop_low_approximating", 2000, 1'b0);
    stop_case("stop_high_comparing", 7000, 1'b1);
    reset_case("reset_approximating", 3000);
    reset_case("reset_comparing", 7500);
    busy_case("busy_start", NOMINAL_REF_HZ / REF_PER_PERIOD, 3000, 7000);
    busy_case("busy_start_offset", frequency[40] * $pow(frequency[41] / frequency[40], 0.3), 1500, 8000);

    for (int n = 0; n < listed; n++)
      if (missed_corner[n] == corner && !missed_seen[n])
        $fatal(1, "tb: known miss %s %s names no case", corner, missed_case[n]);
    $display("corner %s cases %0d failures %0d misses %0d stale %0d search_cycles %0d search_us %0.2f",
             corner, cases, failures, misses, stale, nominal_cycles,
             nominal_cycles / NOMINAL_REF_HZ * 1e6);
    $display("done");
    $finish(0);
  end

endmodule
