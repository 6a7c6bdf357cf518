import argparse
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

from measure import noise, sine, waveform
from measure.waveform import MeasureError

from . import figures, fit
from .figures import FigureError
from .fit import FitError

RF_FREQUENCY = 24.0e9
IF_FREQUENCY = 100e6
LEVELS_DBM = (-40.0, -26.0)
TWO_TONE_IF = (200e6, 210e6)
SFDR_BANDWIDTH = 300e6
LNA_UNITS = 8.0
SOURCE_RESISTANCE = 50.0


class BenchError(Exception):
    pass


def log_lines(path, key):
    """Fields of each line of an ngspice or Icarus log that starts with key."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such log")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        fields = line.split()
        if fields and fields[0] == key:
            try:
                found.append([float(field) for field in fields[1:]])
            except ValueError:
                raise BenchError(f"{path}: garbled line {line.strip()!r}")
    return found


def log_value(path, key, count=1):
    lines = log_lines(path, key)
    if len(lines) != 1 or len(lines[0]) != count:
        raise BenchError(f"{path}: expected one line '{key}' with {count} numbers")
    values = lines[0]
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"{path}: '{key}' is not finite")
    return values if count > 1 else values[0]


def tone_amplitude(path, column, minus, frequency, periods):
    data = waveform.read(path)
    amplitude, phase, _ = sine.fit_sine(data.scale, data.combine(column, minus), frequency,
                                        periods=periods)
    return amplitude, phase


# trim

def replica_currents(trim_log):
    """Replica current at codes 0 to 15 with the half unit off, and the half unit's share.

    R_C takes I_REF and two R_C units in parallel take the replica, so the
    drops give I_replica = 2 I_REF drop_replica / drop_reference.
    """
    reference = log_value(trim_log, "model_reference")
    rows = log_lines(trim_log, "model_table")
    if [int(row[0]) for row in rows] != list(range(17)) or any(len(row) != 3 for row in rows):
        raise BenchError(f"{trim_log}: the table needs codes 0 to 15 and the half unit, in order")
    currents = []
    for _, replica_drop, reference_drop in rows:
        if not replica_drop > 0 or not reference_drop > 0:
            raise BenchError(f"{trim_log}: a drop across R_C is not positive")
        currents.append(2 * reference * replica_drop / reference_drop)
    half = currents[16] - currents[0]
    return currents[:16], half


def trim_parameters(trim_log):
    currents, half = replica_currents(trim_log)
    reference = log_value(trim_log, "model_reference")
    replica_drop, reference_drop = log_value(trim_log, "model_replica_code8", count=2)
    replica_at_eight = 2 * reference * replica_drop / reference_drop
    strobe_replica, strobe_reference = log_value(trim_log, "model_msb_strobe", count=2)
    if not strobe_replica > 0 or not strobe_reference > 0:
        raise BenchError(f"{trim_log}: a drop across R_C at the MSB trial's strobe is not positive")
    msb_at_strobe = 2 * reference * strobe_replica / strobe_reference
    untrimmed = log_value(trim_log, "model_untrimmed")
    if not untrimmed > 0:
        raise BenchError(f"{trim_log}: the untrimmed LNA current is not positive")
    return {
        "currents": currents,
        "half": half,
        "reference": reference,
        "lna_ratio": LNA_UNITS * untrimmed / replica_at_eight,
        "msb_residual": msb_at_strobe / currents[8] - 1,
        "transistor_code": int(log_value(trim_log, "model_transistor_code")),
    }


def write_current_table(path, currents, half):
    path.write_text("".join(f"{value:.9e}\n" for value in list(currents) + [half]))


# rf fit

def rf_parameters(run):
    source_resistance = log_value(run / "quad_if.log", "model_quad_source_resistance")

    # held quad's admittance with the source resistance taken out
    held = waveform.read(run / "quad_held.txt")
    index = int(np.argmin(np.abs(held.scale - RF_FREQUENCY)))
    admittance = 1 / held.combine("v(rf_p)", "v(rf_n)")[index] - 1 / source_resistance
    held_conductance = float(admittance.real)
    held_capacitance = float(admittance.imag / (2 * math.pi * held.scale[index]))

    # switching quad, its admittance and its conversion to the IF
    quad_file = run / "quad_if.txt"
    periods = int(round(10e-9 * RF_FREQUENCY))
    quad_voltage = fit.phasor(*tone_amplitude(quad_file, "v(rf_p)", "v(rf_n)", RF_FREQUENCY, periods))
    source_voltage = fit.phasor(*tone_amplitude(quad_file, "v(quad_source_p)", "v(quad_source_n)",
                                                RF_FREQUENCY, periods))
    switching_conductance, switching_capacitance = fit.admittance_parts(
        quad_voltage, (source_voltage - quad_voltage) / source_resistance, RF_FREQUENCY)
    if_amplitude, _ = tone_amplitude(quad_file, "v(if_p)", "v(if_n)", IF_FREQUENCY, 1)
    quad_gain = if_amplitude / abs(quad_voltage)

    pole = waveform.read(run / "quad_if_pole.txt")
    if_pole = fit.single_pole(pole.scale, pole.combine("v(if_p)", "v(if_n)")
                              / pole.combine("v(rf_p)", "v(rf_n)"))

    # RF gain with the quad held at either extreme, the mean of the two
    gains = []
    for hold in ("01", "10"):
        data = waveform.read(run / f"rf_gain_hold{hold}.txt")
        gains.append(data.combine("v(xdut.rf_p)", "v(xdut.rf_n)"))
    frequency = data.scale
    rf, rms_db = fit.fit_rf_gain(frequency, [((gains[0] + gains[1]) / 2, held_conductance,
                                              held_capacitance)])
    return {
        "rf": rf, "rf_fit_rms_db": rms_db,
        "held_conductance": held_conductance, "held_capacitance": held_capacitance,
        "quad_conductance": switching_conductance, "quad_capacitance": switching_capacitance,
        "quad_gain": quad_gain, "if_pole": if_pole,
    }


def level_gains(run):
    gains = []
    for level in LEVELS_DBM:
        amplitude, _ = tone_amplitude(run / f"levels_minus{int(-level)}", "v(if_p)", "v(if_n)",
                                      IF_FREQUENCY, 1)
        gains.append(20 * math.log10(amplitude / fit.incident_amplitude(level)))
    return gains


def noise_figure(run, gain_db):
    """DSB noise figure of the .noise densities, the IF side referred through the model's gain."""
    corner_temp, source_dtemp = log_value(run / "noise.log", "noise_source", count=2)
    if abs(corner_temp + source_dtemp - 16.85) > 0.01:
        raise BenchError(f"the noise source sits at {corner_temp + source_dtemp:g} C, not at 290 K")
    densities = {}
    for side, column, at in (("rf", "inoise_spectrum", RF_FREQUENCY),
                             ("if", "onoise_spectrum", IF_FREQUENCY)):
        densities[side] = []
        for hold in ("01", "10"):
            data = waveform.read(run / f"{side}_hold{hold}.txt")
            densities[side].append(noise.density_at(data.scale, data.column(column) ** 2, at))
    # gain over the source EMF, twice the incident wave
    emf_gain = 10 ** (gain_db / 20) / 2
    return noise.noise_figure_dsb(densities["rf"], densities["if"], emf_gain, SOURCE_RESISTANCE)


# model run

def run_model(root, run, parameters, table, reference, run_rf):
    table_path = run / "current_table.txt"
    write_current_table(table_path, table["currents"], table["half"])
    overrides = {"LnaRatio": table["lna_ratio"], "MsbResidual": table["msb_residual"],
                 "ReferenceCurrent": reference,
                 "RunRf": 1 if run_rf else 0}
    overrides.update(parameters)
    command = ["iverilog", "-g2012", "-o", str(run / "model_tb.vvp"),
               f"-DMODEL_CURRENT_TABLE=\"{table_path}\""]
    for name, value in overrides.items():
        command.append(f"-Pmodel_tb.{name}={value!r}" if isinstance(value, int)
                       else f"-Pmodel_tb.{name}={value:.12g}")
    command += [str(root / "model" / name) for name in
                ("model_tb.sv", "ondrx24_model.sv", "trim_loop.sv")]
    with open(run / "model_compile.log", "w") as log:
        if subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode != 0:
            raise BenchError(f"the model did not compile (see {run / 'model_compile.log'})")
    with open(run / "model_run.log", "w") as log:
        status = subprocess.run(["vvp", "-n", str(run / "model_tb.vvp")], cwd=run,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"the model's run failed (see {run / 'model_run.log'})")
    return run / "model_run.log"


def model_parameters(rf, third, fifth, density):
    p = rf["rf"]
    return {
        "PrimaryInductance": fit.PRIMARY_INDUCTANCE, "SecondaryInductance": fit.SECONDARY_INDUCTANCE,
        "CoilQ": fit.COIL_Q, "CoilQFrequency": fit.COIL_Q_FREQUENCY,
        "Transconductance": p["scale"], "MatchFrequency": p["match_frequency"],
        "MatchQ": p["match_q"], "Coupling": p["coupling"],
        "PrimaryCapacitance": p["primary_capacitance"],
        "PrimaryConductance": p["primary_conductance"],
        "SecondaryCapacitance": p["secondary_capacitance"],
        "SecondaryConductance": p["secondary_conductance"],
        "QuadConductance": rf["quad_conductance"], "QuadCapacitance": rf["quad_capacitance"],
        "QuadGain": rf["quad_gain"], "IfPole": rf["if_pole"],
        "Third": third, "Fifth": fifth, "NoiseDensity": density,
    }


def formula_gain_db(rf):
    """The model's gain at 24.0 GHz by its equations, before the time-domain run."""
    response = fit.icr_response(RF_FREQUENCY, rf["rf"], rf["quad_conductance"],
                                rf["quad_capacitance"])
    return 20 * math.log10(abs(response) * rf["quad_gain"])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.bench",
        description="Fits the real-number model from the block simulations in RUN, runs it "
        "and prints its figures as 'name = value'.")
    parser.add_argument("run", type=pathlib.Path, help="folder of the block simulations")
    parser.add_argument("--trim-only", action="store_true",
                        help="only the trim table and the code difference")
    arguments = parser.parse_args(argv)
    root = pathlib.Path(__file__).resolve().parent.parent
    run = arguments.run.resolve()
    try:
        table = trim_parameters(run / "trim.log")
        if arguments.trim_only:
            log = run_model(root, run, {}, table, table["reference"], run_rf=False)
        else:
            rf = rf_parameters(run)
            gains = level_gains(run)
            third, fifth = fit.fit_compression(LEVELS_DBM, gains)
            model_gain = formula_gain_db(rf)
            density = figures.noise_density(noise_figure(run, model_gain), SOURCE_RESISTANCE)
            log = run_model(root, run, model_parameters(rf, third, fifth, density), table,
                            table["reference"], run_rf=True)
        model_code = int(log_value(log, "model_trim_code"))
        code_diff = abs(table["transistor_code"] - model_code)
        print(f"transistor_code = {table['transistor_code']}")
        print(f"model_code = {model_code}")
        print(f"code_diff = {code_diff}")
        if arguments.trim_only:
            return 0

        tone_dbm = log_value(log, "model_tone_level_dbm")
        single = waveform.read(run / "single_tone.txt")
        amplitude, _, _ = sine.fit_sine(single.scale, single.column("if"), IF_FREQUENCY, periods=2)
        model_gain_db = 20 * math.log10(amplitude / fit.incident_amplitude(tone_dbm))
        two_tone = waveform.read(run / "two_tone.txt")
        iip3 = figures.iip3_dbm(two_tone.scale, two_tone.column("if"), tone_dbm, *TWO_TONE_IF)
        noise_figure_db = log_value(log, "model_noise_figure_db")
        print(f"transistor_gain_db = {gains[0]:.4f}")
        print(f"model_gain_db = {model_gain_db:.4f}")
        print(f"cg_error_db = {figures.magnitude_difference(model_gain_db, gains[0]):.4f}")
        print(f"iip3_dbm = {iip3:.3f}")
        print(f"model_nf_db = {noise_figure_db:.3f}")
        print(f"sfdr_db = {figures.sfdr_db(iip3, noise_figure_db, SFDR_BANDWIDTH):.3f}")
        print(f"rf_fit_rms_db = {rf['rf_fit_rms_db']:.4f}")
    except (BenchError, FitError, FigureError, MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
