import argparse
import dataclasses
import math
import sys

import numpy as np

SOURCE_RESISTANCE = 50.0
COIL_Q = 10.0
COIL_Q_FREQUENCY = 24e9
COIL_TERMINAL_CAP = 5e-15  # cterm of each coil terminal in spice/coils.spice
HALF_COUPLING = 0.8
# The kit's cap_cmim (capacitors_mod.lib) is cmim_core with CJ = cap_carea,
# 1.5 fF/um^2 at the typical corner (cornerCAP.lib), and CJSW = 40 aF/um.
CMIM_AREA_CAP = 1.5e-3  # F/m^2
CMIM_PERIMETER_CAP = 40e-12  # F/m
# the smallest cmim, kept on the collector for retuning after extraction
TRIM_CMIM = (1.2e-6, 1.2e-6)
# The damping rppd's own body capacitance at its collector end, 0.48 fF for
# w=1u l=6u in the kit's r3_cmc model (ngspice AC at 24 GHz).
DAMPING_CAP = 0.48e-15
# The core_collector bench holds the extracted core with its wiring on the
# collector, so only wiring beyond the core is added, and the ICR netlist
# carries none.
DEFAULT_WIRING_CAP = 0.0
BAND = (21e9, 27e9)
# omega_min / 2 pi. With Q1 at 0.87 mA a centre of 26.0 GHz gave a droop of
# 2.58 dB at ff_cold and 25.8 GHz 2.35 dB (doc/design_notes.md, Linearity).
DEFAULT_CENTRE = 25.8e9
GAIN_FREQUENCY = 24e9
SPREAD = (0.9, 1.0, 1.1)


class DesignError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Network:
    """Two-coil network as spice/coils.spice builds it.

    c1 is everything from the collector node to ground, the coil's terminal
    capacitance included. c2 is the differential capacitance across the
    secondary, its two terminal capacitances (coil_cap / 2 in series) included.
    """

    l1: float
    l2: float
    k: float
    c1: float
    c2: float
    r_damp: float
    r_quad: float
    r_coil1: float
    r_coil2: float
    coil_cap: float = COIL_TERMINAL_CAP
    half_coupling: float = HALF_COUPLING


@dataclasses.dataclass(frozen=True)
class Design:
    k: float
    q: float
    load: float
    centre: float
    collector_cap: float
    quad_input_cap: float | None
    c1: float
    c2: float
    c2_cmim: float | None
    l1: float
    l2: float
    omega_o: float
    r_source: float
    r_damp: float
    r_quad: float
    turns_ratio: float
    network: Network


def ripple_db(k, q):
    """Ideal ripple, (22) of Li, Kuo and Kuo evaluated at omega_o."""
    kq = k * q
    return 20 * math.log10((1 + kq * kq) / (2 * kq))


def ideal_current_gain(omega_n, k, q):
    """Current gain (21) of Li, Kuo and Kuo over its maximum (18)."""
    omega_n = np.asarray(omega_n, dtype=float)
    resonator = omega_n * (1 + 1j * q * (omega_n - 1 / omega_n))
    return -2j * k * q * omega_n / (resonator**2 + (k * q) ** 2)


def minimum_ratio(k, q):
    """omega_min / omega_o, the gain minimum between the two peaks of (21)."""
    omega_n = np.linspace(0.5, 1.5, 200001)
    gain = np.abs(ideal_current_gain(omega_n, k, q))
    low = np.argmax(np.where(omega_n < 1, gain, 0))
    high = np.argmax(np.where(omega_n > 1, gain, 0))
    return float(omega_n[low + np.argmin(gain[low : high + 1])])


def lossless_modes(l1, c1, k):
    """Mode frequencies in Hz of synchronously tuned lossless resonators."""
    omega_u = 1 / math.sqrt(l1 * c1)
    return (
        omega_u / math.sqrt(1 + k) / (2 * math.pi),
        omega_u / math.sqrt(1 - k) / (2 * math.pi),
    )


def _conductance(value):
    return 0.0 if math.isinf(value) else 1 / value


def network_impedances(frequency, network):
    """Input impedance Z11 at the collector and transimpedance Z21 to the
    differential quad input, for a current into the collector node.

    Unknowns are the node voltages of p1, s1, s2 and the currents of the
    primary and the two secondary halves. The primary's far end and the
    centre tap are AC ground, so the primary's second terminal capacitance
    is shorted and left out.
    """
    n = network
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    half = n.l2 / (2 * (1 + n.half_coupling))
    primary_half = n.k * math.sqrt(2 * (1 + n.half_coupling)) / 2
    mutual = primary_half * math.sqrt(n.l1 * half)
    inductance = np.array(
        [
            [n.l1, mutual, mutual],
            [mutual, half, n.half_coupling * half],
            [mutual, n.half_coupling * half, half],
        ]
    )
    resistance = np.diag([n.r_coil1, n.r_coil2 / 2, n.r_coil2 / 2])
    # branches p1 -> ground, s1 -> centre, centre -> s2 (node index or None)
    branches = [(0, None), (1, None), (None, 2)]

    omega = 2 * np.pi * frequency
    size = 6
    matrix = np.zeros((frequency.size, size, size), dtype=complex)
    matrix[:, 0, 0] = 1j * omega * n.c1 + _conductance(n.r_damp)
    across = 1j * omega * (n.c2 - n.coil_cap / 2) + _conductance(n.r_quad)
    grounded = 1j * omega * n.coil_cap
    matrix[:, 1, 1] = across + grounded
    matrix[:, 2, 2] = across + grounded
    matrix[:, 1, 2] = -across
    matrix[:, 2, 1] = -across
    for branch, (start, end) in enumerate(branches):
        row = 3 + branch
        if start is not None:
            matrix[:, start, row] += 1
            matrix[:, row, start] += 1
        if end is not None:
            matrix[:, end, row] -= 1
            matrix[:, row, end] -= 1
        for other in range(3):
            matrix[:, row, 3 + other] -= (
                resistance[branch, other] + 1j * omega * inductance[branch, other]
            )
    excitation = np.zeros((frequency.size, size, 1), dtype=complex)
    excitation[:, 0, 0] = 1
    solution = np.linalg.solve(matrix, excitation)[:, :, 0]
    return solution[:, 0], solution[:, 1] - solution[:, 2]


def network_gain(frequency, network):
    """RF gain, quad input over incident wave, for a matched LNA whose
    collector current is the incident voltage over 50 ohm."""
    return network_impedances(frequency, network)[1] / SOURCE_RESISTANCE


def coil_resistance(inductance):
    return 2 * math.pi * COIL_Q_FREQUENCY * inductance / COIL_Q


def parallel_loss(inductance):
    """Parallel equivalent of the coil's series resistance, taken at the
    frequency where the coil's Q is specified."""
    series = coil_resistance(inductance)
    reactance = 2 * math.pi * COIL_Q_FREQUENCY * inductance
    return (series**2 + reactance**2) / series


def _require_positive(name, value):
    if value is None:
        raise DesignError(f"{name} is required")
    if not math.isfinite(value) or value <= 0:
        raise DesignError(f"{name} must be positive and finite, got {value}")


def cmim_capacitance(width, length):
    """Capacitance of the kit's cap_cmim, area and perimeter terms."""
    for name, value in (("cmim width", width), ("cmim length", length)):
        _require_positive(name, value)
    return CMIM_AREA_CAP * width * length + CMIM_PERIMETER_CAP * 2 * (width + length)


def square_cmim_side(capacitance):
    """Side of the square cap_cmim that gives the capacitance."""
    area, perimeter = CMIM_AREA_CAP, 4 * CMIM_PERIMETER_CAP
    return (-perimeter + math.sqrt(perimeter**2 + 4 * area * capacitance)) / (2 * area)


def design_icr(
    collector_cap,
    wiring_cap=DEFAULT_WIRING_CAP,
    k=0.33,
    q=4.85,
    load=500.0,
    centre=DEFAULT_CENTRE,
    c1=None,
    collector_resistance=math.inf,
    trim_cap=cmim_capacitance(*TRIM_CMIM),
    quad_input_cap=None,
):
    """Size the ICR. collector_cap is the core_collector bench's figure (Q1
    with the drawn core's wiring) and quad_input_cap the core_quad_input
    bench's (the held-on quad with its drawn wiring and IF load). Without quad_input_cap
    the design gives C2 but not the cmim across the secondary."""
    for name, value in (
        ("collector capacitance", collector_cap),
        ("trim capacitance", trim_cap),
        ("k", k),
        ("Q", q),
        ("load", load),
        ("centre frequency", centre),
    ):
        _require_positive(name, value)
    if collector_resistance is None or not collector_resistance > 0:
        raise DesignError(f"collector resistance must be positive, got {collector_resistance}")
    if wiring_cap is None or not math.isfinite(wiring_cap) or wiring_cap < 0:
        raise DesignError(f"wiring capacitance must be zero or positive, got {wiring_cap}")
    if k >= 1:
        raise DesignError(f"k must be below 1, got {k}")
    if k * q <= 1:
        raise DesignError(
            f"kQ = {k * q:.3f} gives a single peak, and a wideband response needs kQ > 1"
        )
    if quad_input_cap is not None:
        _require_positive("quad input capacitance", quad_input_cap)
    # everything on the collector node of spice/icr.spice and the LNA: Q1 with
    # its wiring, the primary's terminal, the damping rppd and the trim cmim
    device_cap = collector_cap + COIL_TERMINAL_CAP + DAMPING_CAP + trim_cap
    if c1 is None:
        c1 = device_cap + wiring_cap
    else:
        _require_positive("C1", c1)
        if c1 < device_cap:
            raise DesignError(
                f"C1 = {c1 * 1e15:.1f} fF is below the collector, coil, damping resistor "
                f"and trim cmim alone ({device_cap * 1e15:.1f} fF), so tune the band with L instead"
            )

    # The flow is Fig. 6 of "A 1.2-V 5.2-mW 20-30-GHz Wideband Receiver
    # Front-End in 0.18-um CMOS" (Li, Kuo and Kuo, Section II-D). Coil loss
    # weakens the upper mode (Section III-C), so summary() checks the result
    # on the lossy network and the centre sits above the band's geometric mean.
    # C1 is the total on the collector, so (11), (8) and (7) of Section II fix
    # L1, then n and L2, then the total C2 across the secondary.
    omega_o = 2 * math.pi * centre / minimum_ratio(k, q)
    l1 = 1 / (omega_o**2 * c1 * (1 - k * k))
    r_source = q / (omega_o * c1)
    turns_ratio = math.sqrt(r_source / load)
    l2 = l1 / turns_ratio**2
    c2 = turns_ratio**2 * c1
    # C2 across the secondary: the quad, the coil's two terminals in series and the cmim
    c2_cmim = None
    if quad_input_cap is not None:
        c2_cmim = c2 - quad_input_cap - COIL_TERMINAL_CAP / 2
        if c2_cmim <= 0:
            raise DesignError(
                f"the quad ({quad_input_cap * 1e15:.1f} fF) and the coil terminals alone exceed "
                f"C2 = {c2 * 1e15:.1f} fF, so lower L2 instead"
            )

    # resistors that leave R_S and R_L once the coil losses are counted
    primary_rest = 1 / r_source - 1 / parallel_loss(l1) - 1 / collector_resistance
    secondary_rest = 1 / load - 1 / parallel_loss(l2)
    if primary_rest <= 0:
        raise DesignError(
            f"R_S = {r_source:.0f} ohm exceeds what the primary coil's loss allows, so lower Q"
        )
    if secondary_rest <= 0:
        raise DesignError(
            f"R_L = {load:.0f} ohm exceeds what the secondary coil's loss allows"
        )

    network = Network(
        l1=l1,
        l2=l2,
        k=k,
        c1=c1,
        c2=c2,
        r_damp=1 / primary_rest,
        r_quad=1 / secondary_rest,
        r_coil1=coil_resistance(l1),
        r_coil2=coil_resistance(l2),
    )
    return Design(
        k=k,
        q=q,
        load=load,
        centre=centre,
        collector_cap=collector_cap,
        quad_input_cap=quad_input_cap,
        c1=c1,
        c2=c2,
        c2_cmim=c2_cmim,
        l1=l1,
        l2=l2,
        omega_o=omega_o,
        r_source=r_source,
        r_damp=network.r_damp,
        r_quad=network.r_quad,
        turns_ratio=turns_ratio,
        network=network,
    )


def spread_network(network, cap_scale, resistor_scale):
    """Capacitors and the kit resistors (damping and quad input) scaled by a
    corner. The coil resistance follows the coil model and stays."""
    return dataclasses.replace(
        network,
        c1=network.c1 * cap_scale,
        c2=network.c2 * cap_scale,
        coil_cap=network.coil_cap * cap_scale,
        r_damp=network.r_damp * resistor_scale,
        r_quad=network.r_quad * resistor_scale,
    )


def gain_and_droop(network):
    frequency = np.concatenate(([GAIN_FREQUENCY], np.linspace(BAND[0], BAND[1], 601)))
    gain_db = 20 * np.log10(np.abs(network_gain(frequency, network)))
    return float(gain_db[0]), float(gain_db[1:].max() - gain_db[1:].min())


def summary(design):
    gain, droop = gain_and_droop(design.network)
    spread = [
        gain_and_droop(spread_network(design.network, cap_scale, resistor_scale))
        for cap_scale in SPREAD
        for resistor_scale in SPREAD
    ]
    cmim = []
    if design.c2_cmim is not None:
        cmim = [
            ("c2_cmim_ff", design.c2_cmim * 1e15),
            ("c2_cmim_side_um", square_cmim_side(design.c2_cmim) * 1e6),
        ]
    return [
        ("l1_nh", design.l1 * 1e9),
        ("l2_nh", design.l2 * 1e9),
        ("c1_ff", design.c1 * 1e15),
        ("c2_ff", design.c2 * 1e15),
        *cmim,
        ("r_damp_ohm", design.r_damp),
        ("r_quad_ohm", design.r_quad),
        ("r_source_ohm", design.r_source),
        ("turns_ratio", design.turns_ratio),
        ("gain_24ghz_db", gain),
        ("gain_24ghz_db_worst", min(point[0] for point in spread)),
        ("droop_db", droop),
        ("droop_db_worst", max(point[1] for point in spread)),
        ("ripple_db_ideal", ripple_db(design.k, design.q)),
    ]


def _number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Size the ICR from the measured collector and quad input capacitances "
        "and print the lossy network's gain and droop."
    )
    parser.add_argument("--collector-cap", type=_number, required=True,
                        help="collector capacitance of Q1 with the drawn core's wiring in F "
                        "(bench core_collector)")
    parser.add_argument("--quad-input-cap", type=_number,
                        help="differential input capacitance of the held-on quad in F "
                        "(bench core_quad_input); with it the script sizes the cmim across "
                        "the secondary")
    parser.add_argument("--wiring-cap", type=_number, default=DEFAULT_WIRING_CAP,
                        help="wiring on the collector beyond the core in F (default 0)")
    parser.add_argument("--trim-cmim", type=_number, nargs=2, metavar=("W", "L"),
                        default=TRIM_CMIM,
                        help="width and length in m of the trim cmim on the collector "
                        "(default 1.2e-6 1.2e-6)")
    parser.add_argument("--k", type=_number, default=0.33, help="coupling (default 0.33)")
    parser.add_argument("--q", type=_number, default=4.85,
                        help="loaded Q of each resonator (default 4.85)")
    parser.add_argument("--load", type=_number, default=500.0,
                        help="R_L, differential quad input with the secondary's loss, in ohm (default 500)")
    parser.add_argument("--centre", type=_number, default=DEFAULT_CENTRE,
                        help=f"band centre omega_min / 2 pi in Hz (default {DEFAULT_CENTRE:g})")
    parser.add_argument("--c1", type=_number,
                        help="total C1 in F, in place of the collector, coil, damping rppd, "
                        "trim cmim and wiring")
    parser.add_argument("--collector-resistance", type=_number, default=math.inf,
                        help="output resistance of Q1 at RF in ohm (default infinite)")
    arguments = parser.parse_args(argv)
    try:
        trim_cap = cmim_capacitance(*arguments.trim_cmim)
        design = design_icr(
            collector_cap=arguments.collector_cap,
            wiring_cap=arguments.wiring_cap,
            k=arguments.k,
            q=arguments.q,
            load=arguments.load,
            centre=arguments.centre,
            c1=arguments.c1,
            collector_resistance=arguments.collector_resistance,
            trim_cap=trim_cap,
            quad_input_cap=arguments.quad_input_cap,
        )
    except DesignError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in summary(design):
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
