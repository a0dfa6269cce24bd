"""Running a cell's Verilog model (cells/<cell>/<cell>.v) under Icarus Verilog
against a list of input steps, and its readers (iverilog -g2005 -Wall, Yosys
read_verilog and read_slang), shared by tests/test_dlatch_model.py and
tests/test_mux2_model.py.

A Runner writes a testbench that sets the model's inputs at each step, waits
10 ps and prints the inputs and the outputs; run() compiles it with the
model and returns the outputs of each step ('QQN', ...). A missing model, a
compile error and a printout that is cut short or does not echo the inputs
asked for are EtileError.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from etile import REPO, EtileError, flow, kit


def need(tool: str) -> None:
    """A check whose tool is not on PATH cannot run: it fails."""
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} not on PATH: the check cannot run")


class Runner:
    """The testbench of `module` with the inputs and outputs named (in port
    order); steps: the default input steps, each a tuple of '0', '1', 'x', 'z'."""

    def __init__(self, module: str, inputs: tuple[str, ...], outputs: tuple[str, ...], steps: list, tb: str):
        self.module, self.inputs, self.outputs, self.steps, self.tb = module, inputs, outputs, steps, tb
        self.row = re.compile(rf"[01xz]{{{len(inputs)}}} [01xz]{{{len(outputs)}}}")

    def testbench(self, steps=None) -> str:
        steps = self.steps if steps is None else steps
        ins = [p.lower() for p in self.inputs]
        outs = [p.lower() for p in self.outputs]
        conns = ", ".join(f".{p}({p.lower()})" for p in self.inputs + self.outputs)
        fmt = "%b" * len(ins) + " " + "%b" * len(outs)
        lines = ["`timescale 1ps/1fs", f"module {self.tb};", f"  reg {', '.join(ins)};",
                 f"  wire {', '.join(outs)};", f"  {self.module} dut ({conns});", "  initial begin"]
        for s in steps:
            lines.append("    " + " ".join(f"{p} = 1'b{v};" for p, v in zip(ins, s)))
            lines.append(f'    #10 $display("{fmt}", {", ".join(ins + outs)});')
        lines += ["    $finish(0);", "  end", "endmodule", ""]
        return "\n".join(lines)

    def run(self, model: Path, run: Path, steps=None) -> list[str]:
        """iverilog + vvp of the testbench on `model`: the outputs after each step."""
        steps = self.steps if steps is None else steps
        need("iverilog")
        need("vvp")
        model = Path(model)
        if not model.is_file():
            raise EtileError(f"model missing: {model}")
        run = Path(run)
        run.mkdir(parents=True, exist_ok=True)
        (run / "tb.v").write_text(self.testbench(steps))
        c = subprocess.run(["iverilog", "-g2005", "-s", self.tb, "-o", str(run / "tb.vvp"),
                            str(run / "tb.v"), str(model)], env=kit.env(), capture_output=True, text=True,
                           timeout=60)
        if c.returncode != 0:
            raise EtileError(f"model {model} does not compile: {(c.stdout + c.stderr).strip()[:300]}")
        r = subprocess.run(["vvp", "-n", str(run / "tb.vvp")], env=kit.env(), capture_output=True, text=True,
                           timeout=120)
        return self.parse(r.stdout, steps)

    def parse(self, text: str, steps=None) -> list[str]:
        steps = self.steps if steps is None else steps
        rows = [ln.split() for ln in text.splitlines() if self.row.fullmatch(ln.strip())]
        if len(rows) != len(steps):
            raise EtileError(f"testbench printed {len(rows)} steps, {len(steps)} expected")
        for (ins, _), s in zip(rows, steps):
            if ins != "".join(s):
                raise EtileError(f"testbench printed inputs {ins}, {''.join(s)} expected")
        return [o for _, o in rows]


# ------------------------------------------------------------------ readers

READERS = ("iverilog", "yosys read_verilog", "yosys read_slang")


def check_reader(reader: str, model: Path, module: str, tmp_path: Path) -> None:
    """One of READERS reads the model without a warning."""
    if reader == "iverilog":
        check_iverilog(model, tmp_path)
    elif reader == "yosys read_verilog":
        check_yosys_read_verilog(model, module)
    elif reader == "yosys read_slang":
        check_yosys_read_slang(model)
    else:
        raise ValueError(f"no reader {reader!r}")


def check_iverilog(model: Path, tmp_path: Path) -> None:
    """iverilog -g2005 -Wall reads the model with no message at all."""
    need("iverilog")
    p = subprocess.run(["iverilog", "-g2005", "-Wall", "-o", str(tmp_path / "m.vvp"), str(model)],
                       env=kit.env(), capture_output=True, text=True, timeout=120)
    assert p.returncode == 0 and not (p.stdout + p.stderr).strip(), p.stdout + p.stderr


def check_yosys_read_verilog(model: Path, module: str) -> None:
    """Yosys read_verilog makes the module, with no warning or error."""
    need("yosys")
    p = subprocess.run(["yosys", "-p", f"read_verilog {model}"], env=kit.env(), capture_output=True, text=True,
                       timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out[-2000:]
    assert "warning" not in out.lower() and "error" not in out.lower(), out[-2000:]
    assert re.search(rf"Generating RTLIL representation for module `\\{module}'", out), out[-2000:]


def check_yosys_read_slang(model: Path) -> None:
    """Yosys read_slang (built into this Yosys) reads the model: 0 errors, 0 warnings, no other such line."""
    need("yosys")
    p = subprocess.run(["yosys", "-p", f"read_slang {model}"], env=kit.env(), capture_output=True, text=True,
                       timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out[-2000:]
    # slang's summary line names its (zero) warnings; no other line may
    assert re.search(r"Build succeeded: 0 errors, 0 warnings", out), out[-2000:]
    others = [ln for ln in out.splitlines() if re.search(r"warning|error", ln, re.I)
              and not re.search(r"Build succeeded: 0 errors, 0 warnings", ln)]
    assert not others, others


def yosys_port_directions(model: Path, module: str, tmp_path: Path) -> dict[str, str]:
    """{port: INPUT | OUTPUT | INOUT} of the module as Yosys reads it
    (read_verilog, proc, then write_json: each port's direction)."""
    import json
    need("yosys")
    out = Path(tmp_path) / f"{module}.json"
    p = subprocess.run(["yosys", "-q", "-p", f"read_verilog {model}; proc; write_json {out}"], env=kit.env(),
                       capture_output=True, text=True, timeout=120)
    assert p.returncode == 0 and out.is_file(), (p.stdout + p.stderr)[-2000:]
    ports = json.loads(out.read_text())["modules"][module]["ports"]
    return {name: port["direction"].upper() for name, port in ports.items()}


# ------------------------------------------------------------------ planted models

def model_patches(cell: str) -> list[Path]:
    """Every planted patch of the cell (tests/cases/<cell>/*.patch) that changes its model."""
    out = []
    for p in sorted((REPO / "tests" / "cases" / cell).glob("*.patch")):
        if re.search(rf"^\+\+\+ b/{cell}/{cell}\.v\s*$", p.read_text(), re.M):
            out.append(p)
    return out


def check_patches_there(cell: str, names) -> None:
    """Each of the named planted model patches of the cell is there."""
    have = {p.name for p in model_patches(cell)}
    assert set(names) <= have, sorted(set(names) - have)


def check_planted(runner: Runner, cell: str, patch: Path, tmp_path: Path, reference: list[str]) -> None:
    """The planted model (the patch applied to a copy of the cell; its first
    line says it is a deliberate test bug) compiles and fails the testbench:
    its outputs differ from the reference."""
    first = patch.read_text().splitlines()[0]
    assert first.startswith("#") and "DELIBERATE TEST BUG" in first
    root = flow.patched_copy(cell, patch, tmp_path / "copy")
    got = runner.run(root / cell / f"{cell}.v", tmp_path / "run")          # it compiles ...
    assert got != reference, f"{patch.name}: the planted model passes the testbench"   # ... and fails


def model_tests(runner: Runner, cell: str, model: Path, reference, planted: tuple[str, ...]) -> tuple:
    """The tests every model test file has, for a test module to bind to its
    own names: each reader reads the model without a warning (parametrized
    over READERS); the planted model patches named in `planted` are there;
    every planted model patch of the cell compiles and fails the testbench
    against reference() (parametrized over model_patches(cell))."""

    @pytest.mark.parametrize("reader", READERS)
    def read_without_warnings(reader, tmp_path):
        check_reader(reader, model, cell, tmp_path)

    def own_patches_are_there():
        check_patches_there(cell, planted)

    @pytest.mark.parametrize("patch", model_patches(cell), ids=lambda p: p.stem)
    def planted_model_fails(patch, tmp_path):
        check_planted(runner, cell, patch, tmp_path, reference())

    return read_without_warnings, own_patches_are_there, planted_model_fails


def check_errors(runner: Runner, model: Path, tmp_path: Path, reference: list[str]) -> None:
    """A missing model, one that does not compile, and a printout cut short
    or not echoing its inputs are errors."""
    with pytest.raises(EtileError, match="missing"):
        runner.run(tmp_path / "none.v", tmp_path / "run")
    bad = tmp_path / model.name
    bad.write_text(model.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(EtileError, match="does not compile"):
        runner.run(bad, tmp_path / "run")
    text = "\n".join(f"{''.join(s)} {o}" for s, o in zip(runner.steps, reference))
    assert runner.parse(text) == reference
    with pytest.raises(EtileError, match="steps"):
        runner.parse("\n".join(text.splitlines()[:-1]))
    first = text.splitlines()[0]
    flipped = first[0].translate(str.maketrans("01xz", "10zx")) + first[1:]
    with pytest.raises(EtileError, match="inputs"):
        runner.parse(text.replace(first, flipped, 1))
