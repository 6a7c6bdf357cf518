import argparse
import math
import sys

from . import compression, intermod, loop, noise, settle, sine, spectrum, waveform
from .waveform import MeasureError

DESCRIPTION = """\
Measurements on ngspice wrdata files, for a bench's post command.
Write the data with 'set wr_singlescale' and 'set wr_vecnames'. A relative
FILE is looked up in $SIGNOFF_DIR first. Each kind prints 'name = value'
lines and exits non-zero on a missing file, a missing column or a garbled row.
"""


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text!r}")
    if value < 0:
        raise argparse.ArgumentTypeError(f"negative: {text!r}")
    return value


def add_columns(parser, over=True):
    parser.add_argument("--column", required=True, help="column measured")
    parser.add_argument("--minus", help="column subtracted, for a differential signal")
    if over:
        parser.add_argument("--over", help="column divided into the result, as a reference")


def add_band(parser):
    parser.add_argument("--band", type=number, nargs=2, default=[21e9, 27e9],
                        metavar=("LOW", "HIGH"), help="band in Hz (default 21e9 27e9)")


def build_parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m measure", description=DESCRIPTION,
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    kinds = parser.add_subparsers(dest="kind", required=True, metavar="KIND")

    fit = kinds.add_parser(
        "sine", help="amplitude of a tone in a transient",
        description="Least-squares fit of a tone of known frequency over whole periods at the "
        "end of the record, with DC and optional harmonics. Prints the amplitude in V, or "
        "20 log10(amplitude / reference) with --reference.",
    )
    fit.add_argument("file", metavar="FILE")
    add_columns(fit, over=False)
    fit.add_argument("--frequency", type=number, required=True, help="tone frequency in Hz")
    fit.add_argument("--periods", type=count,
                     help="whole periods fitted (default all after --start)")
    fit.add_argument("--start", type=number, help="earliest time fitted in s")
    fit.add_argument("--harmonics", type=count, default=0,
                     help="harmonics of the tone fitted with it (default 0)")
    fit.add_argument("--reference", type=number, help="reference amplitude in V for a gain in dB")
    fit.add_argument("--name", help="figure name (default amplitude_v, or gain_db with --reference)")
    fit.add_argument("--phase-name", help="also print the phase in degrees under this name")

    match = kinds.add_parser(
        "s11", help="worst input reflection in a band",
        description="S11 = 2 V_in / E - 1 from the complex AC input voltage of a port driven "
        "by EMF E behind 50 ohm. Prints the highest 20 log10 |S11| in the band.",
    )
    match.add_argument("file", metavar="FILE")
    match.add_argument("--column", required=True, help="complex AC voltage at the input")
    match.add_argument("--emf", type=number, default=1.0, help="AC source EMF in V (default 1)")
    add_band(match)
    match.add_argument("--name", default="s11_max_db", help="figure name (default s11_max_db)")
    match.add_argument("--frequency-name", help="also print the frequency of the worst point")

    flat = kinds.add_parser(
        "droop", help="gain variation in a band",
        description="Peak minus lowest of 20 log10 |gain| in the band, gain being COLUMN, "
        "COLUMN - MINUS, either over OVER. Also prints the frequency of the peak in the band.",
    )
    flat.add_argument("file", metavar="FILE")
    add_columns(flat)
    add_band(flat)
    flat.add_argument("--name", default="droop_db", help="figure name (default droop_db)")
    flat.add_argument("--peak-name", default="peak_frequency_hz",
                      help="name of the peak frequency (default peak_frequency_hz)")

    figure = kinds.add_parser(
        "nf", help="DSB noise figure estimate from .noise",
        description="DSB noise figure from .noise runs with the quad held at each LO extreme: "
        "F = mean(S_in at RF) / 4kTR + mean(S_out at IF) / (2 G^2 4kTR), T = 290 K. "
        "ngspice writes noise spectra in V/sqrt(Hz), the default --units.",
    )
    figure.add_argument("file", metavar="FILE", help="file of the RF input-referred spectra")
    figure.add_argument("--rf-columns", nargs="+", required=True, metavar="COLUMN",
                        help="input-referred spectra, one for each hold, each COLUMN or COLUMN@FILE")
    figure.add_argument("--if-columns", nargs="+", required=True, metavar="COLUMN",
                        help="IF output spectra, one for each hold, each COLUMN or COLUMN@FILE")
    figure.add_argument("--if-file", help="file of the IF spectra (default FILE)")
    figure.add_argument("--rf-frequency", type=number, default=24e9,
                        help="RF frequency in Hz (default 24e9)")
    figure.add_argument("--if-frequency", type=number, default=100e6,
                        help="IF frequency in Hz (default 100e6)")
    gain = figure.add_mutually_exclusive_group(required=True)
    gain.add_argument("--gain", type=number, help="conversion voltage gain, IF over source EMF")
    gain.add_argument("--gain-db", type=number, help="the same in dB")
    figure.add_argument("--units", choices=["V/rtHz", "V2/Hz"], default="V/rtHz",
                        help="units of the spectra (default V/rtHz)")
    figure.add_argument("--source-resistance", type=number, default=50.0,
                        help="source resistance in ohm (default 50)")
    figure.add_argument("--name", default="nf_dsb_db", help="figure name (default nf_dsb_db)")

    squeeze = kinds.add_parser(
        "compression", help="input 1 dB compression from a few levels",
        description="Fits the tone in one transient for each input level, takes each gain over the "
        "incident amplitude into 50 ohm, and interpolates the input level at which the gain is "
        "1 dB below the gain at the lowest level.",
    )
    squeeze.add_argument("files", nargs="+", metavar="FILE", help="one transient for each level")
    squeeze.add_argument("--levels", type=number, nargs="+", required=True, metavar="DBM",
                         help="input level of each file in dBm, rising")
    add_columns(squeeze, over=False)
    squeeze.add_argument("--frequency", type=number, required=True, help="tone frequency in Hz")
    squeeze.add_argument("--periods", type=count, help="whole periods fitted (default all)")
    squeeze.add_argument("--name", default="ip1db_dbm", help="figure name (default ip1db_dbm)")

    margin = kinds.add_parser(
        "phase_margin", help="phase margin of a loop gain",
        description="Unity-gain frequency and 180 + arg L there, arg unwrapped from the low "
        "frequency end, for a negative-feedback loop gain L = COLUMN, or COLUMN / OVER, whose "
        "low-frequency value is large and positive. Where |L| crosses 1 more than once, "
        "the least margin is printed.",
    )
    margin.add_argument("file", metavar="FILE")
    margin.add_argument("--column", required=True, help="complex loop gain, or its numerator")
    margin.add_argument("--over", help="complex denominator of the loop gain")
    margin.add_argument("--invert", action="store_true", help="use -L, for a return ratio")
    margin.add_argument("--name", default="phase_margin_deg",
                        help="figure name (default phase_margin_deg)")
    margin.add_argument("--frequency-name", default="unity_gain_hz",
                        help="name of the unity-gain frequency (default unity_gain_hz)")

    steady = kinds.add_parser(
        "settle", help="settling time of a transient",
        description="Time after --start at which the signal enters and stays within "
        "--tolerance of its final value, the mean over the last --final-fraction of the "
        "record. Prints microseconds.",
    )
    steady.add_argument("file", metavar="FILE")
    add_columns(steady, over=False)
    steady.add_argument("--start", type=number, help="start instant in s (default record start)")
    steady.add_argument("--tolerance", type=number, default=0.02,
                        help="relative band around the final value (default 0.02)")
    steady.add_argument("--final-fraction", type=number, default=0.05,
                        help="share of the record averaged for the final value (default 0.05)")
    steady.add_argument("--name", default="settle_us", help="figure name (default settle_us)")

    tones = kinds.add_parser(
        "two_tone", help="IM3 and IIP3 of a two-tone transient, or the residue of one tone",
        description="Least-squares fit of the two IF tones and the third-order products beside "
        "them over the whole record, which must span whole periods of the spacing. The deck's log "
        "gives the incident level of each tone (tone_dbm) and the tone count (tone_count). Two tones "
        "print each bin in dBV and IIP3 = P_tone + (P_fundamental - P_IM3) / 2, the lower of the "
        "two sides. The first tone alone prints its own bin and the residue in the bins 10 MHz "
        "either side of it.",
    )
    tones.add_argument("file", metavar="FILE")
    add_columns(tones, over=False)
    tones.add_argument("--log", required=True, help="the deck's log, with tone_dbm and tone_count")
    tones.add_argument("--tones", type=number, nargs=2, default=list(intermod.IF_TONES),
                       metavar=("FIRST", "SECOND"), help="IF tones in Hz (default 200e6 210e6)")
    return parser


def run_sine(arguments):
    data = waveform.read(arguments.file)
    value = data.combine(arguments.column, arguments.minus)
    amplitude, phase, _ = sine.fit_sine(
        data.scale, value, arguments.frequency, periods=arguments.periods,
        harmonics=arguments.harmonics, start=arguments.start,
    )
    if arguments.reference is None:
        figures = [(arguments.name or "amplitude_v", amplitude)]
    else:
        if arguments.reference <= 0:
            raise MeasureError("reference amplitude must be positive")
        if amplitude == 0:
            raise MeasureError("fitted amplitude is zero")
        figures = [(arguments.name or "gain_db", 20 * math.log10(amplitude / arguments.reference))]
    if arguments.phase_name:
        figures.append((arguments.phase_name, phase))
    return figures


def run_s11(arguments):
    data = waveform.read(arguments.file)
    worst, frequency = spectrum.s11_worst(
        data.scale, data.column(arguments.column), arguments.emf, arguments.band
    )
    figures = [(arguments.name, worst)]
    if arguments.frequency_name:
        figures.append((arguments.frequency_name, frequency))
    return figures


def run_droop(arguments):
    data = waveform.read(arguments.file)
    used = [arguments.column, arguments.minus, arguments.over]
    if arguments.minus is not None and not all(data.is_complex(name) for name in used if name):
        raise MeasureError("a difference of AC columns needs complex columns, not magnitudes")
    gain = data.combine(arguments.column, arguments.minus, arguments.over)
    variation, peak = spectrum.droop(data.scale, gain, arguments.band)
    return [(arguments.name, variation), (arguments.peak_name, peak)]


def run_nf(arguments):
    rf_data = waveform.read(arguments.file)
    if_data = waveform.read(arguments.if_file) if arguments.if_file else rf_data
    power = 2 if arguments.units == "V/rtHz" else 1

    def densities(data, columns, at):
        found = []
        for name in columns:
            name, _, path = name.partition("@")
            held = waveform.read(path) if path else data
            found.append(noise.density_at(held.scale, held.column(name) ** power, at))
        return found

    gain = arguments.gain if arguments.gain is not None else 10 ** (arguments.gain_db / 20)
    figure = noise.noise_figure_dsb(
        densities(rf_data, arguments.rf_columns, arguments.rf_frequency),
        densities(if_data, arguments.if_columns, arguments.if_frequency),
        gain, arguments.source_resistance,
    )
    return [(arguments.name, figure)]


def run_compression(arguments):
    if len(arguments.files) != len(arguments.levels):
        raise MeasureError(f"{len(arguments.files)} files for {len(arguments.levels)} levels")
    gains = []
    for path, level in zip(arguments.files, arguments.levels):
        data = waveform.read(path)
        amplitude = sine.fit_sine(data.scale, data.combine(arguments.column, arguments.minus),
                                  arguments.frequency, periods=arguments.periods)[0]
        incident = math.sqrt(0.1 * 10 ** (level / 10))  # amplitude of `level` dBm into 50 ohm
        gains.append(20 * math.log10(amplitude / incident))
    point = compression.input_compression_point(arguments.levels, gains)
    return [("small_signal_gain_db", gains[0]), (arguments.name, point)]


def run_phase_margin(arguments):
    data = waveform.read(arguments.file)
    loop_gain = data.combine(arguments.column, over=arguments.over)
    if arguments.invert:
        loop_gain = -loop_gain
    margin, unity = loop.phase_margin(data.scale, loop_gain)
    return [(arguments.name, margin), (arguments.frequency_name, unity)]


def run_settle(arguments):
    data = waveform.read(arguments.file)
    value = data.combine(arguments.column, arguments.minus)
    seconds, _ = settle.settling_time(
        data.scale, value, start=arguments.start, tolerance=arguments.tolerance,
        final_fraction=arguments.final_fraction,
    )
    return [(arguments.name, seconds * 1e6)]


def run_two_tone(arguments):
    tone_dbm, tone_count = intermod.deck_settings(waveform.resolve(arguments.log))
    data = waveform.read(arguments.file)
    return intermod.tone_levels(data.scale, data.combine(arguments.column, arguments.minus),
                                tone_dbm, tone_count, tuple(arguments.tones))


KINDS = {
    "sine": run_sine,
    "s11": run_s11,
    "droop": run_droop,
    "nf": run_nf,
    "phase_margin": run_phase_margin,
    "settle": run_settle,
    "compression": run_compression,
    "two_tone": run_two_tone,
}


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        figures = KINDS[arguments.kind](arguments)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is {value}")
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
