import dataclasses
import importlib.util
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "design" / "icr.py"

spec = importlib.util.spec_from_file_location("icr", SCRIPT)
icr = importlib.util.module_from_spec(spec)
spec.loader.exec_module(icr)


def run(*arguments):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, cwd=ROOT
    )


def peaks(frequency, magnitude):
    inner = (magnitude[1:-1] > magnitude[:-2]) & (magnitude[1:-1] > magnitude[2:])
    return frequency[1:-1][inner]


def refined_peaks(network, start, stop):
    frequency = np.linspace(start, stop, 20001)
    found = []
    for peak in peaks(frequency, np.abs(icr.network_gain(frequency, network))):
        step = frequency[1] - frequency[0]
        for _ in range(3):
            local = np.linspace(peak - 2 * step, peak + 2 * step, 2001)
            peak = local[np.argmax(np.abs(icr.network_gain(local, network)))]
            step = local[1] - local[0]
        found.append(peak)
    return found


def test_ripple_is_zero_at_critical_kq():
    assert icr.ripple_db(0.25, 4.0) == pytest.approx(0.0, abs=1e-12)


def test_ripple_of_the_three_db_row_of_table_one():
    assert icr.ripple_db(0.3, 7.98) == pytest.approx(2.96, abs=0.02)


def test_minimum_ratio_matches_the_worked_example():
    # Li, Kuo and Kuo, Section III-C: omega_min at 25 GHz puts omega_o at 25.34 GHz
    assert 25e9 / icr.minimum_ratio(0.3, 7.98) == pytest.approx(25.34e9, abs=0.01e9)


def test_lossless_network_peaks_at_the_coupled_modes():
    design = icr.design_icr(collector_cap=25e-15)
    lossless = dataclasses.replace(
        design.network, r_coil1=0.0, r_coil2=0.0, r_damp=math.inf, r_quad=math.inf
    )
    omega_u = 1 / math.sqrt(design.l1 * design.c1)
    expected = [omega_u / math.sqrt(1 + design.k) / (2 * math.pi),
                omega_u / math.sqrt(1 - design.k) / (2 * math.pi)]
    assert icr.lossless_modes(design.l1, design.c1, design.k) == pytest.approx(expected, rel=1e-12)
    found = refined_peaks(lossless, 15e9, 40e9)
    assert found == pytest.approx(expected, rel=1e-5)


def test_lossy_network_against_hand_solution():
    network = icr.Network(l1=1.3e-9, l2=0.7e-9, k=0.33, c1=33e-15, c2=60e-15,
                          r_damp=1700.0, r_quad=900.0, r_coil1=20.0, r_coil2=11.0)
    z11, z21 = icr.network_impedances(25e9, network)
    # floating secondary, reflected impedance (omega M)^2 / (R2 + j omega L2 + Z_load)
    # into the primary, then the primary node equation, all at 25 GHz by calculator
    assert z11[0] == pytest.approx(270.4803 - 116.4636j, rel=1e-6)
    assert z21[0] == pytest.approx(20.5591 - 294.1744j, rel=1e-6)
    assert icr.network_gain(25e9, network)[0] == pytest.approx(z21[0] / 50, rel=1e-12)


def test_design_follows_the_conventions():
    design = icr.design_icr(collector_cap=25e-15)
    # collector with the LNA's wiring, coil terminal, trim cmim and damping rppd
    assert design.c1 == pytest.approx(32.832e-15, rel=1e-9, abs=0)
    assert design.l1 * design.c1 == pytest.approx(design.l2 * design.c2, rel=1e-12, abs=0)
    assert design.turns_ratio**2 == pytest.approx(design.r_source / design.load, rel=1e-12)
    omega_o = 1 / math.sqrt(design.l1 * design.c1 * (1 - design.k**2))
    assert design.r_source == pytest.approx(design.q / (omega_o * design.c1), rel=1e-12)
    primary = 1 / design.r_damp + 1 / icr.parallel_loss(design.l1)
    assert 1 / primary == pytest.approx(design.r_source, rel=1e-12)


def test_ideal_peak_gain_is_the_matched_transfer():
    design = icr.design_icr(collector_cap=25e-15)
    ideal = dataclasses.replace(
        design.network, r_coil1=0.0, r_coil2=0.0,
        r_damp=design.r_source, r_quad=design.load,
    )
    frequency = np.linspace(18e9, 32e9, 14001)
    peak = np.abs(icr.network_gain(frequency, ideal)).max()
    assert peak == pytest.approx(math.sqrt(design.r_source * design.load) / 100, rel=1e-3)


def test_cli_prints_every_figure():
    result = run("--collector-cap", "25e-15")
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    names = ["l1_nh", "l2_nh", "c1_ff", "c2_ff", "r_damp_ohm", "r_source_ohm", "turns_ratio",
             "gain_24ghz_db", "gain_24ghz_db_worst", "droop_db", "droop_db_worst",
             "ripple_db_ideal"]
    for name in names:
        assert math.isfinite(float(values[name])), name
    assert float(values["c1_ff"]) == pytest.approx(32.83)
    assert float(values["gain_24ghz_db_worst"]) < float(values["gain_24ghz_db"])
    assert float(values["droop_db_worst"]) > float(values["droop_db"])


@pytest.mark.parametrize(
    "arguments",
    [
        ["--collector-cap", "25e-15", "--k", "0.2", "--q", "5"],
        ["--collector-cap", "25e-15", "--k", "0.25", "--q", "4"],
        ["--collector-cap", "25e-15", "--c1", "29e-15"],
        ["--collector-cap", "25e-15", "--quad-input-cap", "0"],
        ["--collector-cap", "25e-15", "--quad-input-cap", "nan"],
        ["--collector-cap", "25e-15", "--quad-input-cap", "80e-15"],
        ["--collector-cap", "25e-15", "--trim-cmim", "1.2e-6"],
        ["--collector-cap", "25e-15", "--trim-cmim", "1.2e-6", "-1.2e-6"],
        [],
        ["--collector-cap"],
        ["--collector-cap", "25f"],
        ["--collector-cap", "nan"],
        ["--collector-cap=-25e-15"],
        ["--collector-cap", "0"],
        ["--collector-cap", "25e-15", "--load", "0"],
    ],
)
def test_cli_refuses(arguments):
    result = run(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""


def test_design_refuses_low_c1():
    with pytest.raises(icr.DesignError):
        icr.design_icr(collector_cap=25e-15, c1=29.9e-15)


def test_design_refuses_single_peak():
    with pytest.raises(icr.DesignError):
        icr.design_icr(collector_cap=25e-15, k=0.2, q=5.0)


# The netlist's parasitics, each from the source the netlist takes it from:
# benches core_collector and core_quad_input of the extracted core at tt.
NETLIST = ROOT / "spice" / "icr.spice"
COLLECTOR_CAP_TT = 29.586e-15
QUAD_INPUT_CAP_TT = 16.643e-15

SPICE_NUMBER = re.compile(
    r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE
)
SPICE_SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
               "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    pass


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text)
    if match is None:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1)) * SPICE_SCALE[match.group(2) and match.group(2).lower()]
    if not math.isfinite(value) or value <= 0:
        raise NetlistError(f"not a positive value: {text!r}")
    return value


def read_icr(text):
    """L1, L2 and the trim and secondary cmims of the icr subcircuit."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "icr"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and line.startswith("+") and lines:
            lines[-1].extend(line[1:].split())
        elif inside:
            lines.append(words)

    def instances(model):
        found = []
        for words in lines:
            positional = [word for word in words if "=" not in word]
            if positional[-1] != model:
                continue
            parameters = {}
            for word in words:
                if "=" in word:
                    key, _, value = word.partition("=")
                    parameters[key.lower()] = value
            found.append((positional[1:-1], parameters))
        return found

    def value(parameters, key, where):
        if key not in parameters:
            raise NetlistError(f"{where} has no {key}")
        return spice_number(parameters[key])

    def one(found, what):
        if len(found) != 1:
            raise NetlistError(f"expected one {what}, found {len(found)}")
        return found[0]

    _, coils = one(instances("coupled_coils"), "coupled_coils")
    cmims = instances("cap_cmim")
    _, trim = one([c for c in cmims if c[0] == ["collector", "vss"]], "trim cmim on the collector")
    _, across = one([c for c in cmims if sorted(c[0]) == ["secondary_n", "secondary_p"]],
                    "cmim across the secondary")
    return {
        "l1": value(coils, "l1", "coupled_coils"),
        "l2": value(coils, "l2", "coupled_coils"),
        "trim": (value(trim, "w", "trim cmim"), value(trim, "l", "trim cmim")),
        "c2_cmim": (value(across, "w", "secondary cmim"), value(across, "l", "secondary cmim")),
    }


def printed(*arguments):
    result = run(*arguments)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


def test_script_reproduces_the_netlist():
    netlist = read_icr(NETLIST.read_text())
    values = printed("--collector-cap", repr(COLLECTOR_CAP_TT),
                     "--quad-input-cap", repr(QUAD_INPUT_CAP_TT),
                     "--trim-cmim", *(repr(size) for size in netlist["trim"]))
    # totals as the netlist holds them: C1 on the collector node, C2 across the secondary
    c1 = (COLLECTOR_CAP_TT + icr.COIL_TERMINAL_CAP + icr.DAMPING_CAP
          + icr.cmim_capacitance(*netlist["trim"]))
    c2 = icr.cmim_capacitance(*netlist["c2_cmim"]) + QUAD_INPUT_CAP_TT + icr.COIL_TERMINAL_CAP / 2
    assert values["l1_nh"] == pytest.approx(netlist["l1"] * 1e9, rel=0.02)
    assert values["l2_nh"] == pytest.approx(netlist["l2"] * 1e9, rel=0.02)
    assert values["c1_ff"] == pytest.approx(c1 * 1e15, rel=0.02)
    assert values["c2_ff"] == pytest.approx(c2 * 1e15, rel=0.02)


SAMPLE_ICR = """* comment
.subckt icr supply collector secondary_p centre secondary_n vss
xcoils supply collector secondary_p centre secondary_n coupled_coils l1=1.2n
+ l2=700p k=0.33 $ l1=9n in a comment
xrdamp supply collector vss rppd w=1u l=6u
xctrim1 collector vss cap_cmim w=1.2u l=1.5u
xc2 secondary_n secondary_p cap_cmim w=5e-6 l=5.1U
.ends icr
"""


def test_netlist_reader_takes_the_values():
    netlist = read_icr(SAMPLE_ICR)
    assert netlist["l1"] * 1e9 == pytest.approx(1.2)
    assert netlist["l2"] * 1e9 == pytest.approx(0.7)
    assert [size * 1e6 for size in netlist["trim"]] == pytest.approx([1.2, 1.5])
    assert [size * 1e6 for size in netlist["c2_cmim"]] == pytest.approx([5.0, 5.1])
    # the script's default trim is the netlist's
    netlist = read_icr(NETLIST.read_text())
    assert netlist["trim"] == pytest.approx(icr.TRIM_CMIM, rel=1e-12, abs=0)


@pytest.mark.parametrize(
    "old, new",
    [
        ("l1=1.2n", "l1=1.2x"),
        ("l1=1.2n", "l1=abc"),
        ("l1=1.2n", "l1="),
        ("l1=1.2n", "l1=-1.2n"),
        ("l1=1.2n", ""),
        ("l2=700p", "l2=7.0.0p"),
        ("l2=700p", ""),
        ("w=1.2u l=1.5u", "w=1.2u"),
        ("w=1.2u l=1.5u", "w=1.2u l=1.5uu"),
        ("w=5e-6 l=5.1U", "l=5.1U"),
        ("secondary_p cap_cmim", "secondary_p cap_cmom"),
        ("xctrim1 collector vss cap_cmim w=1.2u l=1.5u",
         "xctrim1 collector vss cap_cmim w=1.2u l=1.5u\nxctrim2 collector vss cap_cmim w=1u l=1u"),
        ("coupled_coils", "coils"),
        (".subckt icr ", ".subckt icr_old "),
    ],
)
def test_netlist_reader_refuses_garbled_or_missing_values(old, new):
    assert old in SAMPLE_ICR
    with pytest.raises(NetlistError):
        read_icr(SAMPLE_ICR.replace(old, new, 1))


def test_cmim_follows_the_kit_model():
    # ngspice AC at 24 GHz of the kit's cap_cmim at tt
    assert icr.cmim_capacitance(1.2e-6, 1.2e-6) * 1e15 == pytest.approx(2.352, rel=1e-3)
    assert icr.cmim_capacitance(5.1e-6, 5.1e-6) * 1e15 == pytest.approx(39.831, rel=1e-3)
    side = icr.square_cmim_side(40e-15)
    assert icr.cmim_capacitance(side, side) * 1e15 == pytest.approx(40.0, rel=1e-9)


def test_parasitics_come_from_the_netlist_sources():
    coils = (ROOT / "spice" / "coils.spice").read_text()
    cterm = re.search(r"^\.subckt coupled_coils .*\bcterm=(\S+)", coils, re.MULTILINE)
    assert spice_number(cterm.group(1)) * 1e15 == pytest.approx(icr.COIL_TERMINAL_CAP * 1e15)
    # both benches hold the drawn core, whose extraction brings the wiring, so
    # the block netlists carry no wiring estimates of their own
    for bench in ("core_collector.sp", "core_quad_input.sp"):
        text = (ROOT / "benches" / bench).read_text()
        assert re.search(r"^xcore .* ondrx24_core$", text, re.MULTILINE)
    for block in ("lna.spice", "quad.spice", "ondrx24_core.spice", "vbe_bias_core.spice", "quad_bias.spice",
                  "comparator.spice"):
        assert not re.search(r"^cwire", (ROOT / "spice" / block).read_text(), re.MULTILINE)
    core = (ROOT / "signoff" / "ondrx24_core.toml").read_text()
    assert 'layout = "build/layout/{cell}.gds"' in core
    assert icr.DEFAULT_WIRING_CAP == 0


def test_cmim_constants_match_the_kit():
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / \
        "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        pytest.skip("the IHP SG13G2 kit is not under $PDK_ROOT")
    model = re.search(r"^\.model cmim_core C \((.*)\)", (models / "capacitors_mod.lib").read_text(),
                      re.MULTILINE).group(1)
    assert "CJ=cap_carea" in model.split()
    perimeter = re.search(r"\bCJSW=(\S+)", model).group(1)
    corners = (models / "cornerCAP.lib").read_text()
    typical = re.search(r"^\.LIB cap_typ$(.*?)^\.ENDL", corners,
                        re.MULTILINE | re.DOTALL | re.IGNORECASE).group(1)
    area = re.search(r"^\.param cap_carea = (\S+)$", typical, re.MULTILINE).group(1)
    # per square and per micrometre in the kit, per square metre and metre here
    assert float(area) * 1e12 == pytest.approx(icr.CMIM_AREA_CAP, rel=1e-12)
    assert float(perimeter) * 1e6 == pytest.approx(icr.CMIM_PERIMETER_CAP, rel=1e-12)
