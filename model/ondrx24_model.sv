`timescale 1ns / 1ps

`ifndef MODEL_CURRENT_TABLE
`define MODEL_CURRENT_TABLE ""
`endif

module rf_chain #(
    parameter real SampleTime = 1.0e-12,
    parameter real LoFrequency = 23.9e9,
    parameter real SourceResistance = 50.0,

    // input match and Q1, incident wave to collector current
    parameter real Transconductance = 0.02,
    parameter real MatchFrequency = 23.0e9,
    parameter real MatchQ = 0.2,

    // ICR, coils with their series loss and the resonators' own parts
    parameter real PrimaryInductance = 1.10e-9,
    parameter real SecondaryInductance = 0.694e-9,
    parameter real CoilQ = 10.0,
    parameter real CoilQFrequency = 24e9,
    parameter real Coupling = 0.33,
    parameter real PrimaryCapacitance = 40e-15,
    parameter real PrimaryConductance = 0.55e-3,
    parameter real SecondaryCapacitance = 38e-15,
    parameter real SecondaryConductance = 0.44e-3,

    // quad input while it switches, and its conversion to the IF
    parameter real QuadConductance = 0.6e-3,
    parameter real QuadCapacitance = 12e-15,
    parameter real QuadGain = 0.8,
    parameter real QuadGainFrequency = 100e6,
    parameter real IfPole = 760e6,

    // input-referred nonlinearity, 1/V^2 and 1/V^4 of the incident wave
    parameter real Third = 0.0,
    parameter real Fifth = 0.0,

    // input-referred noise, V^2/Hz of the source EMF
    parameter real NoiseDensity = 1.6e-18
) (
    input  logic clock,
    input  real  incident,
    output real  if_voltage
);

  localparam real Pi = 3.14159265358979;
  localparam real Boltzmann = 1.380649e-23;
  localparam real ReferenceTemperature = 290.0;
  localparam real MatchOmega = 2.0 * Pi * MatchFrequency;
  localparam real PrimaryResistance = 2.0 * Pi * CoilQFrequency * PrimaryInductance / CoilQ;
  localparam real SecondaryResistance = 2.0 * Pi * CoilQFrequency * SecondaryInductance / CoilQ;
  localparam real Mutual = Coupling * $sqrt(PrimaryInductance * SecondaryInductance);
  localparam real CoilDeterminant = PrimaryInductance * SecondaryInductance - Mutual * Mutual;
  localparam real LoadedCapacitance = SecondaryCapacitance + QuadCapacitance;
  localparam real LoadedConductance = SecondaryConductance + QuadConductance;

  // QuadGain is read at QuadGainFrequency, which the IF pole already lowers
  localparam real MixerGain = QuadGain * $sqrt(1.0 + (QuadGainFrequency / IfPole) ** 2);

  // state: match (two), primary and secondary voltages, coil currents, IF
  real state[7], probe[7], slope[7];
  real k1[7], k2[7], k3[7];
  real previous_input = 0.0;
  longint unsigned steps = 0;

  initial begin
    foreach (state[i]) state[i] = 0.0;
    if_voltage = 0.0;
  end

  // memoryless nonlinearity referred to the input
  function automatic real distort(real x);
    return x + Third * x ** 3 + Fifth * x ** 5;
  endfunction

  // state equations at probe, into slope
  task automatic evaluate(input real drive, input real time_s);
    real collector_current;
    real coil_voltage_1;
    real coil_voltage_2;
    real mixed;
    slope[0] = MatchOmega * probe[1];
    slope[1] = -MatchOmega * probe[0] - MatchOmega / MatchQ * probe[1] + MatchOmega / MatchQ * drive;
    collector_current = Transconductance * probe[1];
    slope[2] = (collector_current - PrimaryConductance * probe[2] - probe[4]) / PrimaryCapacitance;
    slope[3] = (-LoadedConductance * probe[3] - probe[5]) / LoadedCapacitance;
    coil_voltage_1 = probe[2] - PrimaryResistance * probe[4];
    coil_voltage_2 = probe[3] - SecondaryResistance * probe[5];
    slope[4] = (SecondaryInductance * coil_voltage_1 - Mutual * coil_voltage_2) / CoilDeterminant;
    slope[5] = (PrimaryInductance * coil_voltage_2 - Mutual * coil_voltage_1) / CoilDeterminant;
    mixed = 2.0 * MixerGain * probe[3] * $cos(2.0 * Pi * LoFrequency * time_s);
    slope[6] = 2.0 * Pi * IfPole * (mixed - probe[6]);
  endtask

  // one Runge-Kutta step, the input held linear between samples
  always @(posedge clock) begin : step
    real now;
    real present;
    real middle;
    now = steps * SampleTime;
    present = distort(incident);
    middle = 0.5 * (previous_input + present);
    for (int i = 0; i < 7; i++) probe[i] = state[i];
    evaluate(previous_input, now);
    for (int i = 0; i < 7; i++) begin
      k1[i] = slope[i];
      probe[i] = state[i] + 0.5 * SampleTime * k1[i];
    end
    evaluate(middle, now + 0.5 * SampleTime);
    for (int i = 0; i < 7; i++) begin
      k2[i] = slope[i];
      probe[i] = state[i] + 0.5 * SampleTime * k2[i];
    end
    evaluate(middle, now + 0.5 * SampleTime);
    for (int i = 0; i < 7; i++) begin
      k3[i] = slope[i];
      probe[i] = state[i] + SampleTime * k3[i];
    end
    evaluate(present, now + SampleTime);
    for (int i = 0; i < 7; i++)
      state[i] += SampleTime / 6.0 * (k1[i] + 2.0 * k2[i] + 2.0 * k3[i] + slope[i]);
    previous_input = present;
    steps++;
    if_voltage = state[6];
  end

  // small-signal conversion gain, IF over the incident wave, in dB
  function automatic real conversion_gain_db(real frequency);
    real omega;
    real match_re, match_im, denominator;
    real z11_re, z11_im, z22_re, z22_im, z12_im;
    real det_re, det_im, det_mag;
    real y11_re, y11_im, y22_re, y22_im, y12_re, y12_im;
    real den_re, den_im, num_re, num_im;
    real gain;
    omega = 2.0 * Pi * frequency;

    // match, j w wm/Q over (wm^2 - w^2 + j w wm/Q)
    denominator = (MatchOmega ** 2 - omega ** 2) ** 2 + (omega * MatchOmega / MatchQ) ** 2;
    match_re = (omega * MatchOmega / MatchQ) ** 2 / denominator;
    match_im = omega * MatchOmega / MatchQ * (MatchOmega ** 2 - omega ** 2) / denominator;

    // coil impedance matrix and its inverse
    z11_re = PrimaryResistance;
    z11_im = omega * PrimaryInductance;
    z22_re = SecondaryResistance;
    z22_im = omega * SecondaryInductance;
    z12_im = omega * Mutual;
    det_re = z11_re * z22_re - z11_im * z22_im + z12_im ** 2;
    det_im = z11_re * z22_im + z11_im * z22_re;
    det_mag = det_re ** 2 + det_im ** 2;

    // nodal admittances
    y11_re = PrimaryConductance + (z22_re * det_re + z22_im * det_im) / det_mag;
    y11_im = omega * PrimaryCapacitance + (z22_im * det_re - z22_re * det_im) / det_mag;
    y22_re = LoadedConductance + (z11_re * det_re + z11_im * det_im) / det_mag;
    y22_im = omega * LoadedCapacitance + (z11_im * det_re - z11_re * det_im) / det_mag;
    y12_re = -(z12_im * det_im) / det_mag;
    y12_im = -(z12_im * det_re) / det_mag;

    // secondary voltage per unit collector current, y12 over (y11 y22 - y12^2)
    den_re = y11_re * y22_re - y11_im * y22_im - (y12_re ** 2 - y12_im ** 2);
    den_im = y11_re * y22_im + y11_im * y22_re - 2.0 * y12_re * y12_im;
    num_re = y12_re * match_re - y12_im * match_im;
    num_im = y12_re * match_im + y12_im * match_re;
    gain = Transconductance * $sqrt((num_re ** 2 + num_im ** 2) / (den_re ** 2 + den_im ** 2));
    gain = gain * MixerGain / $sqrt(1.0 + (QuadGainFrequency / IfPole) ** 2);
    return 20.0 * $log10(gain);
  endfunction

  // noise figure of the input-referred density
  function automatic real noise_figure_db();
    return 10.0 * $log10(NoiseDensity / (4.0 * Boltzmann * ReferenceTemperature * SourceResistance));
  endfunction

endmodule

module ondrx24_model #(
    parameter real   SampleTime = 1.0e-12,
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
    parameter real   MsbResidual = 0.0
) (
    input  logic       clock,
    input  real        incident,
    output real        if_voltage,
    input  logic [3:0] dac_code,
    input  logic       half_on,
    input  logic       replica_on,
    input  logic       strobe,
    input  real        reference_current,
    output logic       compare,
    output real        lna_current
);

  rf_chain #(
      .SampleTime(SampleTime), .PrimaryInductance(PrimaryInductance),
      .SecondaryInductance(SecondaryInductance), .CoilQ(CoilQ), .CoilQFrequency(CoilQFrequency),
      .Transconductance(Transconductance),
      .MatchFrequency(MatchFrequency), .MatchQ(MatchQ), .Coupling(Coupling),
      .PrimaryCapacitance(PrimaryCapacitance), .PrimaryConductance(PrimaryConductance),
      .SecondaryCapacitance(SecondaryCapacitance), .SecondaryConductance(SecondaryConductance),
      .QuadConductance(QuadConductance), .QuadCapacitance(QuadCapacitance),
      .QuadGain(QuadGain), .IfPole(IfPole), .Third(Third), .Fifth(Fifth),
      .NoiseDensity(NoiseDensity)
  ) rf (
      .clock(clock), .incident(incident), .if_voltage(if_voltage)
  );

  // Icarus 13 cannot pass a string parameter on to an instance, so the
  // current table's path comes in as a macro.
  trim_loop #(
      .CurrentTable(`MODEL_CURRENT_TABLE), .LnaRatio(LnaRatio), .MsbResidual(MsbResidual)
  ) trim (
      .dac_code(dac_code), .half_on(half_on), .replica_on(replica_on), .strobe(strobe),
      .reference_current(reference_current), .compare(compare), .lna_current(lna_current)
  );

endmodule
