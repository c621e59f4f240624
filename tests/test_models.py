import itertools
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from scolt import logic, spice, verilog

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ("0", "1", "x", "z")
SETTLE_NS = 10
UNCHECKED = re.compile(r"^\S+:\d+: warning: Timing checks are not supported\.\s*$")


def cell_names():
    return sorted(path.parent.name for path in (ROOT / "cells").glob("*/cell.toml"))


def cell_data(name):
    with open(ROOT / "cells" / name / "cell.toml", "rb") as stream:
        return tomllib.load(stream)


def combinational_names():
    return [name for name in cell_names() if "ff" not in cell_data(name)]


def flop_names():
    return [name for name in cell_names() if "ff" in cell_data(name)]


def functions(name):
    return {pin: logic.Function(str(entry["function"])) for pin, entry in cell_data(name).get("outputs", {}).items()}


def ports(path, name):
    """(inputs, outputs) of one module, as declared."""
    text = Path(path).read_text()
    body = re.search(rf"^module {re.escape(name)}\b(.*?)^endmodule", text, re.S | re.M)
    if not body:
        raise AssertionError(f"{path} has no module {name}")
    inputs = re.findall(r"^\s*input\s+(\w+)\s*;", body.group(1), re.M)
    outputs = re.findall(r"^\s*output\s+(\w+)\s*;", body.group(1), re.M)
    return inputs, outputs


def expected(function, levels):
    """The output that a cell drives: a level that every 0 or 1 in place of each x or z gives, else x."""
    unknown = [pin for pin in function.pins if levels[pin] not in "01"]
    values = set()
    for choice in itertools.product((0, 1), repeat=len(unknown)):
        known = {pin: int(level) for pin, level in levels.items() if level in "01"} | dict(zip(unknown, choice))
        values.add(function(known))
    return str(values.pop()) if len(values) == 1 else "x"


def bench_text(models):
    """A testbench that holds every vector of 0, 1, x and z on each model's inputs and prints its outputs."""
    declarations, steps = [], []
    for name, (inputs, outputs) in models.items():
        declarations += [f"  reg {name}_{pin};" for pin in inputs] + [f"  wire {name}_{pin};" for pin in outputs]
        connections = ", ".join(f".{pin}({name}_{pin})" for pin in inputs + outputs)
        declarations.append(f"  {name} dut_{name} ({connections});")
        for vector in itertools.product(LEVELS, repeat=len(inputs)):
            steps += [f"    {name}_{pin} = 1'b{level};" for pin, level in zip(inputs, vector)]
            shown = " ".join([f"{pin}={level}" for pin, level in zip(inputs, vector)] + [f"{pin}=%b" for pin in outputs])
            arguments = "".join(f", {name}_{pin}" for pin in outputs)
            steps.append(f'    #{SETTLE_NS} $display("check {name} {shown}"{arguments});')
    return "\n".join(["`timescale 1ns/1ps", "module models_tb;", *declarations, "  initial begin", *steps,
                      "    $display(\"done\");", "    $finish;", "  end", "endmodule", ""])


def simulate(folder, files, specify):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise AssertionError(f"{tool} is not on the PATH")
    options = ["-gspecify"] if specify else []
    compiled = subprocess.run(["iverilog", *options, "-o", str(folder / "models.vvp"), *map(str, files)],
                              capture_output=True, text=True)
    # Icarus parses $setup, $hold and $width and says that it does not run them; nothing else may be said
    said = [line for line in compiled.stderr.splitlines() if line.strip() and not UNCHECKED.search(line)]
    assert compiled.returncode == 0 and not said, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(folder / "models.vvp")], capture_output=True, text=True, cwd=folder)
    assert run.returncode == 0, run.stderr
    return run.stdout


def judge(output, models, cell_functions):
    """Every vector's line, exactly once, with each output at its expected level."""
    lines = [line.split() for line in output.splitlines() if line.startswith("check ")]
    assert "done" in output.splitlines(), "the testbench did not finish"
    seen, wrong = set(), []
    for words in lines:
        name, pairs = words[1], dict(word.split("=", 1) for word in words[2:])
        inputs, outputs = models[name]
        levels = {pin: pairs[pin] for pin in inputs}
        key = (name, tuple(levels.values()))
        assert key not in seen, f"{key} printed twice"
        seen.add(key)
        for pin in outputs:
            want = expected(cell_functions[name][pin], levels)
            if pairs[pin].lower() != want:
                wrong.append(f"{name} {levels} {pin}={pairs[pin]}, expected {want}")
    wanted = {(name, vector) for name, (inputs, _) in models.items() for vector in itertools.product(LEVELS, repeat=len(inputs))}
    assert seen == wanted, f"vectors missing from the output: {sorted(wanted - seen)[:5]}"
    assert not wrong, "\n".join(wrong)


def written_models(folder):
    """Models written by scolt/verilog.py from the committed typical Liberty."""
    typical = next(corner for corner in spice.Config(ROOT / "signoff" / "central.toml", ROOT).corners if corner.process == "tt")
    (folder / "lib").mkdir(parents=True)
    shutil.copy(ROOT / "lib" / f"scolt_{typical.name}.lib", folder / "lib")
    assert verilog.main(["--config", str(ROOT / "signoff" / "central.toml"), "--build", str(folder), *cell_names()]) == 0
    return folder / "verilog"


@pytest.mark.parametrize("specify", [False, True], ids=["zero_delay", "specify"])
@pytest.mark.parametrize("source", ["committed", "written"])
def test_every_model_drives_x_for_x_and_z_inputs(tmp_path, source, specify):
    folder = ROOT / "verilog" if source == "committed" else written_models(tmp_path / "build")
    names = combinational_names()
    assert names, "no cells/*/cell.toml found"
    files = [folder / f"{name}.v" for name in names]
    missing = [str(path) for path in files if not path.exists()]
    assert not missing, f"cells without a model: {missing}"
    models = {name: ports(path, name) for name, path in zip(names, files)}
    cell_functions = {name: functions(name) for name in names}
    for name, (inputs, outputs) in models.items():
        assert sorted(outputs) == sorted(cell_functions[name]), f"{name}: the model's outputs differ from cell.toml"
        for pin, function in cell_functions[name].items():
            assert set(function.pins) <= set(inputs), f"{name}: the model does not declare every input of {pin}"
    (tmp_path / "tb.v").write_text(bench_text(models))
    judge(simulate(tmp_path, [tmp_path / "tb.v", *files], specify), models, cell_functions)


def test_a_model_that_passes_z_through_fails(tmp_path):
    (tmp_path / "pass_case.v").write_text("`timescale 1ns/1ps\nmodule pass_case (A, X);\n  input A;\n  output X;\n\n"
                                          "  assign X = A;\nendmodule\n")
    models = {"pass_case": (["A"], ["X"])}
    (tmp_path / "tb.v").write_text(bench_text(models))
    output = simulate(tmp_path, [tmp_path / "tb.v", tmp_path / "pass_case.v"], False)
    with pytest.raises(AssertionError, match="X=z, expected x"):
        judge(output, models, {"pass_case": {"X": logic.Function("A")}})


def test_expected_levels_of_a_nand_with_unknown_inputs():
    nand = logic.Function("!(A&B)")
    assert expected(nand, {"A": "0", "B": "x"}) == "1"
    assert expected(nand, {"A": "x", "B": "0"}) == "1"
    assert expected(nand, {"A": "1", "B": "z"}) == "x"
    assert expected(nand, {"A": "1", "B": "1"}) == "0"


def test_missing_or_repeated_vectors_fail():
    models = {"buf_case": (["A"], ["X"])}
    known = {"buf_case": {"X": logic.Function("A")}}
    lines = [f"check buf_case A={level} X={'x' if level in 'xz' else level}" for level in LEVELS]
    judge("\n".join(lines + ["done"]), models, known)
    with pytest.raises(AssertionError, match="missing"):
        judge("\n".join(lines[:-1] + ["done"]), models, known)
    with pytest.raises(AssertionError, match="twice"):
        judge("\n".join(lines + lines[:1] + ["done"]), models, known)
    with pytest.raises(AssertionError, match="did not finish"):
        judge("\n".join(lines), models, known)


# flip-flops: the model's state against a reference that reads z as x, as a UDP does

def flop_steps(clock="CK", data="D"):
    """[(pin, level)] from a stored 0 and a stored 1, through every change of the clock between 0, 1, x and z with each
    level of D set while the clock stands at the first."""
    steps = []
    for stored in "01":
        for before, after in itertools.permutations(LEVELS, 2):
            for level in LEVELS:
                steps += [(clock, "0"), (data, stored), (clock, "1"), (clock, "0"), (clock, before), (data, level), (clock, after)]
    return steps


def flop_expected(steps, clock="CK", data="D"):
    """Q after each step: a rising clock edge takes D (x for an unknown D), a falling one or a data change holds, and
    any other clock change gives x."""
    levels, stored, found = {clock: "x", data: "x"}, "x", []
    for pin, level in steps:
        old = levels[pin]
        levels[pin] = level
        if pin == clock:
            old, new = ("x" if value == "z" else value for value in (old, level))
            if old != new and new != "0":
                stored = levels[data] if (old, new) == ("0", "1") and levels[data] in "01" else "x"
        found.append(stored)
    return found


def flop_bench(name, steps, clock="CK", data="D", output="Q", held=(), others=()):
    """A testbench that makes the steps on clock and data and prints output after each; the held data pins stand at 0
    and the other outputs are left open."""
    connections = ", ".join(f".{pin}({pin})" for pin in [data, *held, clock, output, *others])
    lines = ["`timescale 1ns/1ps", "module flop_tb;", f"  reg {', '.join([clock, data, *held])};", f"  wire {', '.join([output, *others])};",
             f"  {name} dut ({connections});", "  initial begin", *[f"    {pin} = 1'b0;" for pin in held]]
    for index, (pin, level) in enumerate(steps):
        lines += [f"    {pin} = 1'b{level};", f'    #{SETTLE_NS} $display("step {index} {pin}={level} Q=%b", {output});']
    return "\n".join(lines + ['    $display("done");', "    $finish;", "  end", "endmodule", ""])


def flop_judge(output, steps, clock="CK", data="D"):
    lines = [line.split() for line in output.splitlines() if line.startswith("step ")]
    assert "done" in output.splitlines(), "the testbench did not finish"
    assert [int(words[1]) for words in lines] == list(range(len(steps))), "steps are missing or repeated"
    wrong = [f"step {words[1]} {words[2]}: {words[3]}, expected Q={want}" for words, want in zip(lines, flop_expected(steps, clock, data))
             if words[3].split("=")[1].lower() != want]
    assert not wrong, "\n".join(wrong[:10])


@pytest.mark.parametrize("specify", [False, True], ids=["zero_delay", "specify"])
@pytest.mark.parametrize("source", ["committed", "written"])
def test_every_flip_flop_model_follows_x_and_z_on_each_input(tmp_path, source, specify):
    folder = ROOT / "verilog" if source == "committed" else written_models(tmp_path / "build")
    names = flop_names()
    assert names, "no flip-flop in cells/*/cell.toml"
    for name in names:
        clock, bits = flop_bits(name)
        inputs, outputs = ports(folder / f"{name}.v", name)
        assert sorted(inputs) == sorted([clock, *(data for data, _ in bits)]) and sorted(outputs) == sorted(out for _, out in bits)
        for data, output in bits:
            held = [other for other, _ in bits if other != data]
            steps = flop_steps(clock, data)
            (tmp_path / "tb.v").write_text(flop_bench(name, steps, clock, data, output, held, [out for out in outputs if out != output]))
            flop_judge(simulate(tmp_path, [tmp_path / "tb.v", folder / f"{name}.v"], specify), steps, clock, data)


def flop_bits(name):
    """(clock, [(data pin, output)]) of a flip-flop's cell.toml, whose every output shows one bit as stored."""
    table = cell_data(name)["ff"]
    next_state = table["next_state"] if isinstance(table["next_state"], dict) else {"IQ": table["next_state"]}
    shown = {str(entry["function"]): pin for pin, entry in cell_data(name)["outputs"].items()}
    return table["clocked_on"], [(data, shown[state]) for state, data in next_state.items()]


def test_flop_reference_reads_the_clock_and_data():
    steps = [("CK", "0"), ("D", "1"), ("CK", "1"), ("D", "0"), ("CK", "0"), ("CK", "z"), ("CK", "0"), ("CK", "1"), ("D", "z"),
             ("CK", "0"), ("CK", "1")]
    assert flop_expected(steps) == ["x", "x", "1", "1", "1", "x", "x", "0", "0", "0", "x"]


def test_a_flip_flop_model_that_keeps_its_state_on_an_unknown_clock_fails(tmp_path):
    (tmp_path / "keep_case.v").write_text("`timescale 1ns/1ps\nmodule keep_case (D, CK, Q);\n  input D, CK;\n  output reg Q;\n"
                                          "  always @(posedge CK) Q <= D;\nendmodule\n")
    steps = flop_steps()
    (tmp_path / "tb.v").write_text(flop_bench("keep_case", steps))
    output = simulate(tmp_path, [tmp_path / "tb.v", tmp_path / "keep_case.v"], False)
    with pytest.raises(AssertionError, match="expected Q=x"):
        flop_judge(output, steps)


@pytest.mark.xfail(strict=True, reason="Icarus Verilog 13 parses $setup, $hold and $width but does not run them "
                                       "(pending row char:verilog_timing_checks)")
def test_setup_violation_of_the_flip_flop_model_is_reported(tmp_path):
    bench = tmp_path / "violation_tb.v"
    # D falls 1 ps before CK rises, inside the 41 ps setup that the model gives a falling D
    bench.write_text("\n".join(["`timescale 1ns/1ps", "module violation_tb;", "  reg D = 1, CK = 0;", "  wire Q;",
                                "  dff_x1 flop (.D(D), .CK(CK), .Q(Q));",
                                "  initial begin", "    #5 CK = 1;", "    #5 CK = 0;", "    #4.999 D = 0;", "    #0.001 CK = 1;",
                                "    #5 $display(\"done\");", "    $finish;", "  end", "endmodule", ""]))
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "tb.vvp"), str(bench),
                               str(ROOT / "verilog" / "dff_x1.v")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True, cwd=tmp_path)
    assert "done" in run.stdout
    assert re.search(r"\b(setup|timing) violation", run.stdout + run.stderr, re.I), run.stdout
