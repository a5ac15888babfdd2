// Real-number model of the jolt_tempo clock period against temperature, supply and trim code.
`timescale 1ns / 1ps

module jolt_tempo #(
  parameter PARAMETERS = "model.params"  // fitted block figures, one "key supply j k value" a line, # for comments
) (
  input  real        vdd,
  input  real        temp,
  input  logic [5:0] trim,
  output logic       clk
);

  localparam int SUPPLIES = 4;
  localparam int REF_TERMS = 4;       // powers of (T - 27 C) / 100 C
  localparam int RATIO_TERMS = 4;     // powers of (ratio - 2) / 0.8
  localparam int TEMP_TERMS = 3;
  localparam real STAGES = 5.0;

  // FITTED BLOCK FIGURES
  real supply_volts [SUPPLIES];
  real reference_terms [SUPPLIES][REF_TERMS];          // I(T), amperes
  real mirror_units [SUPPLIES][7];                     // code 0, then the share of each trim bit
  real charge_terms [SUPPLIES][RATIO_TERMS][TEMP_TERMS];  // C * (VGSn + VSGp), coulombs
  int supplies;
  string key;

  real iref, iout, ratio, period_ns;

  // PARAMETER FILE
  // Lines that start with '#' are comments, such as the generator's own first line.
  initial begin
    int fd, count, index, j, k, lines;
    real value;
    string line, rest;

    supplies = 0;
    lines = 0;
    fd = $fopen(PARAMETERS, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s", PARAMETERS);
    while ($fgets(line, fd) > 0) begin
      lines++;
      if (line.len() > 0 && line[0] == "#") continue;
      count = $sscanf(line, "%s %d %d %d %g %s", key, index, j, k, value, rest);
      if (count <= 0) continue;
      if (count != 5) $fatal(1, "model: %s line %0d is not 'key supply j k value'", PARAMETERS, lines);
      if (index < 0 || index >= SUPPLIES) $fatal(1, "model: supply index %0d", index);
      if (j < 0 || j > 6 || k < 0 || k >= REF_TERMS) $fatal(1, "model: term %0d %0d", j, k);
      // Icarus compares strings in if, not in case.
      if (key == "supply") begin
        supply_volts[index] = value;
        if (index + 1 > supplies) supplies = index + 1;
      end
      else if (key == "reference") reference_terms[index][k] = value;
      else if (key == "mirror") mirror_units[index][j] = value;
      else if (key == "charge") begin
        if (j >= RATIO_TERMS || k >= TEMP_TERMS) $fatal(1, "model: charge term %0d %0d", j, k);
        charge_terms[index][j][k] = value;
      end
      else $fatal(1, "model: unknown key %s", key);
    end
    $fclose(fd);
    if (supplies == 0) $fatal(1, "model: %s names no supply", PARAMETERS);
  end

  // REFERENCE
  // The core sets I = (dVGS - dVBE) / dR, whose small curvature over temperature is fitted.
  function automatic real reference(int s, real celsius);
    real y = (celsius - 27.0) / 100.0;
    real sum = 0.0;
    for (int n = REF_TERMS - 1; n >= 0; n--) sum = sum * y + reference_terms[s][n];
    return sum;
  endfunction

  // TRIM MIRROR
  // iout = (48 + 4/3 code) 25 nA with equal units; each bit's own share is used instead,
  // scaled so that code 24 gives exactly 2 I, I being half of iout at code 24 (80 units).
  localparam logic [5:0] READ_CODE = 6'd24;

  function automatic real mirror_total(int s, logic [5:0] code);
    real units = mirror_units[s][0];
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (code[bit_index]) units += mirror_units[s][bit_index + 1];
    return units;
  endfunction

  function automatic real mirror_ratio(int s, logic [5:0] code);
    return 2.0 * mirror_total(s, code) / mirror_total(s, READ_CODE);
  endfunction

  // RING
  // Each stage slews its load C with the starving current until the next stage's input device
  // carries that current, VGSn on the way up and VSGp on the way down, so
  // period = 5 C (VGSn + VSGp) / iout. The charge C (VGSn + VSGp) is fitted against the
  // mirror ratio as well as temperature, because the trip voltages and vring rise with iout.
  function automatic real switching_charge(int s, real mirror, real celsius);
    real x = (mirror - 2.0) / 0.8;
    real y = (celsius - 27.0) / 100.0;
    real sum = 0.0;
    for (int j = RATIO_TERMS - 1; j >= 0; j--) begin
      real row = 0.0;
      for (int k = TEMP_TERMS - 1; k >= 0; k--) row = row * y + charge_terms[s][j][k];
      sum = sum * x + row;
    end
    return sum;
  endfunction

  function automatic real period_at(int s, real celsius, logic [5:0] code);
    real current = reference(s, celsius);
    real mirror = mirror_ratio(s, code);
    return STAGES * switching_charge(s, mirror, celsius) / (mirror * current) * 1e9;
  endfunction

  // SUPPLY
  // Linear between the two fitted supplies that bracket vdd, and never beyond them.
  always @(vdd, temp, trim, supplies) begin
    int low, high;
    real share;

    low = -1;
    high = -1;
    for (int s = 0; s < supplies; s++) begin
      if (supply_volts[s] <= vdd + 1e-9 && (low < 0 || supply_volts[s] > supply_volts[low])) low = s;
      if (supply_volts[s] >= vdd - 1e-9 && (high < 0 || supply_volts[s] < supply_volts[high])) high = s;
    end

    if (supplies > 0) begin
      if (low < 0 || high < 0) $fatal(1, "model: vdd %g V lies outside the fitted supplies", vdd);
      share = (high == low) ? 0.0 : (vdd - supply_volts[low]) / (supply_volts[high] - supply_volts[low]);
      iref = (1.0 - share) * reference(low, temp) + share * reference(high, temp);
      ratio = (1.0 - share) * mirror_ratio(low, trim) + share * mirror_ratio(high, trim);
      iout = ratio * iref;
      period_ns = (1.0 - share) * period_at(low, temp, trim) + share * period_at(high, temp, trim);
      if (!(period_ns > 0.0 && period_ns < 1e9))
        $fatal(1, "model: period %g ns at %g V, %g C, code %0d", period_ns, vdd, temp, trim);
    end
  end

  // CLOCK
  initial begin
    clk = 1'b0;
    wait (period_ns > 0.0);
    forever #(period_ns / 2.0) clk = ~clk;
  end

endmodule
