import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from reference import nominal_reference  # noqa: E402

WRAPPER = ROOT / "benches" / "fsm_bench.sh"
TRIM_LOOP = ROOT / "model" / "trim_loop.sv"
FAULT = ROOT / "tests" / "faults" / "fsm_kept_bit_inverted.patch"

# Default trim loop: 8 x 4.95 uA per unit of the DAC against 2 x I_REF.
HARNESS = """`timescale 1ns / 1ps
module harness;
  logic [3:0] dac_code = 4'd7;
  logic half_on = 1'b1, replica_on = 1'b1, strobe = 1'b0, compare;
  real reference_current = 0.435e-3, lna_current;
  trim_loop #(.CurrentTable("TABLE")) loop (.*);
  initial begin
    #1 $display("codes %0d %0d %0d", loop.search_code(0.36975e-3), loop.search_code(0.435e-3),
                loop.search_code(0.50025e-3));
    $display("edges %0d %0d", loop.search_code(loop.threshold_reference(9) * 0.999),
             loop.search_code(loop.threshold_reference(9) * 1.001));
    $display("lna %.6e", lna_current);
    dac_code = 4'd7; half_on = 1'b0;
    #1 strobe = 1'b1;
    #1 $display("compare %b", compare);
    strobe = 1'b0; dac_code = 4'd8;
    #1 strobe = 1'b1;
    #1 $display("compare %b", compare);
    strobe = 1'b0; dac_code = 4'd7;
    #1 $display("held %b", compare);
    replica_on = 1'b0; dac_code = 4'd15;
    #1 strobe = 1'b1;
    #1 $display("off %b", compare);
    $finish;
  end
endmodule
"""


def run(command, **kwargs):
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, **kwargs)


def compile_bench(fsm, output, reference=True):
    sources = [fsm, TRIM_LOOP, ROOT / "benches" / "fsm" / "fsm_bench.sv"]
    command = ["iverilog", "-g2012", "-s", "fsm_bench", "-o", str(output)]
    if reference:
        command.append(f"-Pfsm_bench.NominalReference={nominal_reference():.12g}")
    result = run(command + [str(s) for s in sources])
    assert result.returncode == 0, result.stderr
    return output


def loop_output(tmp_path, table=None):
    harness = tmp_path / "harness.sv"
    harness.write_text(HARNESS.replace("TABLE", "" if table is None else str(table)))
    compiled = tmp_path / "harness.vvp"
    result = run(["iverilog", "-g2012", "-s", "harness", "-o", str(compiled), str(TRIM_LOOP), str(harness)])
    assert result.returncode == 0, result.stderr
    return run(["vvp", "-n", str(compiled)])


def test_loop_known_codes(tmp_path):
    result = loop_output(tmp_path)
    assert result.returncode == 0, result.stdout
    lines = result.stdout.splitlines()
    assert "codes 4 7 10" in lines
    assert "edges 8 9" in lines
    assert "lna 8.712000e-04" in lines
    # with the half unit off, code 7 drives 0.8514 mA and code 8 0.891 mA against 0.87 mA
    assert lines[3:7] == ["compare 0", "compare 1", "held 1", "off 0"]


def test_loop_table(tmp_path):
    # replica currents of 0.75 mA + 15 uA per code put the edge of 2 x 0.435 mA at code 8
    table = tmp_path / "table.txt"
    table.write_text("".join(f"{0.75e-3 + 15e-6 * code:.6e}\n" for code in range(16)) + "7.5e-6\n")
    result = loop_output(tmp_path, table)
    assert result.returncode == 0, result.stdout
    assert "codes 0 8 15" in result.stdout.splitlines()
    assert "lna 8.625000e-04" in result.stdout.splitlines()


@pytest.mark.parametrize(
    "text",
    [
        None,
        "1e-4\n" * 16,
        "1e-4\n" * 18,
        "1e-4\n" * 15 + "current\n1e-6\n",
        "1e-4\n" * 15 + "1e-4 2e-4\n1e-6\n",
    ],
    ids=["missing", "short", "long", "word", "two numbers"],
)
def test_loop_bad_table(tmp_path, text):
    table = tmp_path / "table.txt"
    if text is not None:
        table.write_text(text)
    result = loop_output(tmp_path, table)
    assert result.returncode != 0
    assert "codes" not in result.stdout


def test_bench_without_the_nominal_reference_fails(tmp_path):
    bare = compile_bench(ROOT / "rtl" / "trim_fsm.sv", tmp_path / "bare.vvp", reference=False)
    result = run(["bash", str(WRAPPER), str(bare)])
    assert result.returncode != 0
    assert "NominalReference" in result.stderr + result.stdout


def test_bench_passes_the_fsm_and_catches_the_fault(tmp_path):
    clean = compile_bench(ROOT / "rtl" / "trim_fsm.sv", tmp_path / "clean.vvp")
    result = run(["bash", str(WRAPPER), str(clean)])
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\n"

    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "trim_fsm.sv", copy / "rtl")
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout
    faulty = compile_bench(copy / "rtl" / "trim_fsm.sv", tmp_path / "faulty.vvp")
    result = run(["bash", str(WRAPPER), str(faulty)])
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("failures = ")
    assert int(result.stdout.split("=")[1]) > 0


@pytest.mark.parametrize(
    "body",
    [
        None,
        '$display("3 passed"); $finish_and_return(0);',
        '$display("12 passed, 0 failed"); $finish_and_return(1);',
        '$display("11 passed, 1 failed"); $finish_and_return(0);',
        '$display("0 passed, 0 failed"); $finish_and_return(0);',
    ],
    ids=["missing bench", "garbled summary", "failing status", "passing status", "no checks"],
)
def test_wrapper_refuses(tmp_path, body):
    compiled = tmp_path / "bench.vvp"
    if body is not None:
        source = tmp_path / "bench.sv"
        source.write_text(f"module bench; initial begin {body} end endmodule\n")
        assert run(["iverilog", "-g2012", "-o", str(compiled), str(source)]).returncode == 0
    result = run(["bash", str(WRAPPER), str(compiled)])
    assert result.returncode != 0
    assert "failures" not in result.stdout
