`timescale 1ps / 1fs

module model_tb #(
    parameter real   PrimaryInductance = 1.10e-9,
    parameter real   SecondaryInductance = 0.694e-9,
    parameter real   CoilQ = 10.0,
    parameter real   CoilQFrequency = 24e9,
    parameter real   Transconductance = 0.02,
    parameter real   MatchFrequency = 23.0e9,
    parameter real   MatchQ = 0.2,
    parameter real   Coupling = 0.33,
    parameter real   PrimaryCapacitance = 40e-15,
    parameter real   PrimaryConductance = 0.55e-3,
    parameter real   SecondaryCapacitance = 38e-15,
    parameter real   SecondaryConductance = 0.44e-3,
    parameter real   QuadConductance = 0.6e-3,
    parameter real   QuadCapacitance = 12e-15,
    parameter real   QuadGain = 0.8,
    parameter real   IfPole = 760e6,
    parameter real   Third = 0.0,
    parameter real   Fifth = 0.0,
    parameter real   NoiseDensity = 1.6e-18,
    parameter real   LnaRatio = 8.0,
    parameter real   MsbResidual = 0.0,
    parameter real   ReferenceCurrent = 0.0,
    parameter int    RunRf = 1
);

  localparam real Pi = 3.14159265358979;
  localparam real SampleTime = 1.0e-12;
  localparam real ToneLevel = -40.0;
  localparam real SettleTime = 10e-9;
  localparam real RecordTime = 100e-9;
  localparam int  Decimation = 10;

  logic clock = 1'b0;
  real  incident[2] = '{0.0, 0.0};
  real  if_voltage[2];

  // one chain for the single tone and one for the two tones
  for (genvar tone = 0; tone < 2; tone++) begin : chain
    logic compare;
    real  lna_current;
    ondrx24_model #(
        .SampleTime(SampleTime), .PrimaryInductance(PrimaryInductance),
        .SecondaryInductance(SecondaryInductance), .CoilQ(CoilQ), .CoilQFrequency(CoilQFrequency),
        .Transconductance(Transconductance),
        .MatchFrequency(MatchFrequency), .MatchQ(MatchQ), .Coupling(Coupling),
        .PrimaryCapacitance(PrimaryCapacitance), .PrimaryConductance(PrimaryConductance),
        .SecondaryCapacitance(SecondaryCapacitance), .SecondaryConductance(SecondaryConductance),
        .QuadConductance(QuadConductance), .QuadCapacitance(QuadCapacitance),
        .QuadGain(QuadGain), .IfPole(IfPole), .Third(Third), .Fifth(Fifth),
        .NoiseDensity(NoiseDensity), .LnaRatio(LnaRatio), .MsbResidual(MsbResidual)
    ) model (
        .clock(clock), .incident(incident[tone]), .if_voltage(if_voltage[tone]),
        .dac_code(4'd8), .half_on(1'b1), .replica_on(1'b0), .strobe(1'b0),
        .reference_current(ReferenceCurrent), .compare(compare), .lna_current(lna_current)
    );
  end

  initial begin
    int    single_file;
    int    two_tone_file;
    int    gain_file;
    real   frequency;
    real   amplitude;
    real   now;
    int    code;
    longint step_count;

    // trim code of the model's search
    if (!(ReferenceCurrent > 0.0)) $fatal(1, "model_tb: ReferenceCurrent %g is not a current above zero", ReferenceCurrent);
    #1;
    code = chain[0].model.trim.search_code(ReferenceCurrent);
    $display("model_trim_code %0d", code);
    $display("model_untrimmed_lna_current %.6e", chain[0].lna_current);
    $display("model_noise_figure_db %.6f", chain[0].model.rf.noise_figure_db());
    $display("model_conversion_gain_formula_db %.6f", chain[0].model.rf.conversion_gain_db(24.0e9));
    if (RunRf == 0) $finish;

    // gain against RF frequency, the LO 100 MHz below, for the datasheet
    gain_file = $fopen("model_gain.txt", "w");
    if (gain_file == 0) $fatal(1, "model_tb: cannot write model_gain.txt");
    $fdisplay(gain_file, "frequency conv_gain_db");
    for (int point = 0; point <= 48; point++) begin
      frequency = 18.0e9 + 0.25e9 * point;
      $fdisplay(gain_file, "%.6e %.6f", frequency, chain[0].model.rf.conversion_gain_db(frequency));
    end
    $fclose(gain_file);

    // tones at -40 dBm each, IF samples over whole periods of 10 MHz
    single_file = $fopen("single_tone.txt", "w");
    two_tone_file = $fopen("two_tone.txt", "w");
    if (single_file == 0 || two_tone_file == 0) $fatal(1, "model_tb: cannot write the sample files");
    $fdisplay(single_file, "time if");
    $fdisplay(two_tone_file, "time if");
    amplitude = $sqrt(0.1 * 10.0 ** (ToneLevel / 10.0));
    step_count = longint'((SettleTime + RecordTime) / SampleTime + 0.5);
    for (longint step = 1; step <= step_count; step++) begin
      now = step * SampleTime;
      incident[0] = amplitude * $sin(2.0 * Pi * 24.0e9 * now);
      incident[1] = amplitude * ($sin(2.0 * Pi * 24.10e9 * now) + $sin(2.0 * Pi * 24.11e9 * now));
      #0.5 clock = 1'b1;
      #0.5 clock = 1'b0;
      if (now > SettleTime + 0.5 * SampleTime && step % Decimation == 0) begin
        $fdisplay(single_file, "%.6e %.9e", now, if_voltage[0]);
        $fdisplay(two_tone_file, "%.6e %.9e", now, if_voltage[1]);
      end
    end
    $fclose(single_file);
    $fclose(two_tone_file);
    $display("model_tone_level_dbm %.3f", ToneLevel);
    $finish;
  end

endmodule
