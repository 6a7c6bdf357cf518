`timescale 1ns / 1ps

module trim_loop #(
    parameter string CurrentTable = "",
    // The unit is the DAC's step as Q1 carries it at tt (0.868 mA at code 7
    // with the half unit on, trim bench), a little above the mirror's 4.65 uA.
    parameter real   UnitCurrent = 4.95e-6,
    parameter real   BaseUnits = 14.5,
    parameter real   LnaRatio = 8.0,
    parameter real   ReplicaRatio = 8.0,
    parameter real   ReferenceLoad = 1.0e3,
    parameter real   ReplicaLoad = 0.5e3,
    // The MSB trial steps the DAC by eight units from code 0, and the base
    // line's overshoot still lifts the replica at its strobe. It is the
    // excess as a fraction of the settled current, from the model bench.
    parameter real   MsbResidual = 0.0
) (
    input  logic [3:0] dac_code,
    input  logic       half_on,
    input  logic       replica_on,
    input  logic       strobe,
    input  real        reference_current,
    output logic       compare,
    output real        lna_current
);

  // The table holds the replica's current in A at codes 0 to 15 with the
  // half unit off, one a line, then the replica's rise with the half unit on.
  localparam int TableLines = 17;

  real replica_table[TableLines];
  bit  table_loaded = 1'b0;

  // current table
  initial begin
    int    file;
    int    line_number;
    string line;
    string rest;
    real   value;
    if (CurrentTable != "") begin
      file = $fopen(CurrentTable, "r");
      if (file == 0) $fatal(1, "trim_loop: cannot open current table %s", CurrentTable);
      for (line_number = 0; line_number < TableLines; line_number++) begin
        if ($fgets(line, file) == 0)
          $fatal(1, "trim_loop: %s ends at line %0d of %0d", CurrentTable, line_number, TableLines);
        if ($sscanf(line, "%g%s", value, rest) != 1)
          $fatal(1, "trim_loop: %s line %0d is not one number: %s", CurrentTable, line_number + 1, line);
        replica_table[line_number] = value;
      end
      while ($fgets(line, file) != 0)
        if ($sscanf(line, "%s", rest) == 1)
          $fatal(1, "trim_loop: %s has more than %0d lines", CurrentTable, TableLines);
      $fclose(file);
      table_loaded = 1'b1;
    end
  end

  // DAC current in units
  function automatic real dac_current(int code, bit half);
    return UnitCurrent * (BaseUnits + code + (half ? 0.5 : 0.0));
  endfunction

  // replica current in test mode
  function automatic real replica_current(int code, bit half);
    if (CurrentTable == "") return ReplicaRatio * dac_current(code, half);
    if (!table_loaded) $fatal(1, "trim_loop: current table read before it was loaded");
    return replica_table[code] + (half ? replica_table[TableLines-1] : 0.0);
  endfunction

  // replica current at a trial's strobe
  // Only code 8 with the half unit off is the MSB trial. The later trials
  // step by four units or less and are taken as settled.
  function automatic real trial_current(int code, bit half);
    return replica_current(code, half) * ((code == 8 && !half) ? 1.0 + MsbResidual : 1.0);
  endfunction

  // Q1 current through the mirror
  function automatic real lna_current_at(int code, bit half);
    return replica_current(code, half) * LnaRatio / ReplicaRatio;
  endfunction

  // Each current drops across its own R_C load. The replica's load is R_C/2
  // and Q_rep has Q1's eight units, so the comparison reads Q1's current
  // against 2 x I_REF.
  function automatic bit replica_above(real replica, real reference);
    return replica * ReplicaLoad > reference * ReferenceLoad;
  endfunction

  // reference at which a trial of a code is on the edge
  function automatic real threshold_reference(int code);
    return trial_current(code, 1'b0) * ReplicaLoad / ReferenceLoad;
  endfunction

  // successive approximation from the msb, half unit off
  function automatic int search_code(real reference);
    int code = 0;
    for (int bit_index = 3; bit_index >= 0; bit_index--)
      if (!replica_above(trial_current(code | (1 << bit_index), 1'b0), reference))
        code |= 1 << bit_index;
    return code;
  endfunction

  // comparator and its SR latch
  // The latch powers up with its decision low and holds it while strobe is low.
  initial compare = 1'b0;

  always @(posedge strobe)
    compare <= replica_above(replica_on ? trial_current(dac_code, half_on) : 0.0, reference_current);

  // Q1 current, once the table is in
  always begin
    wait (CurrentTable == "" || table_loaded);
    lna_current = lna_current_at(dac_code, half_on);
    @(dac_code, half_on);
  end

endmodule
