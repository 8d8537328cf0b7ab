#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic"
COUNTER = ROOT / "rtl" / "huitone_count.sv"
MODEL = ROOT / "model" / "huitone.sv"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def figure(text, name, kind=float):
    """The value printed once as 'name = value' by a simulation."""
    values = re.findall(rf"(?m)^{name} = (.*)$", text)
    if len(values) != 1:
        raise BenchError(f"{name} is printed {len(values)} times, not once")
    pattern = r"\d+" if kind is int else NUMBER
    if not re.fullmatch(pattern, values[0].strip()):
        raise BenchError(f"{name} is not a number: {values[0].strip()}")
    return kind(values[0])


def finished(text, source):
    """A bench must reach its own $finish, or its figures are not complete."""
    if not re.search(rf"{re.escape(source)}:\d+: (\$finish called|Verilog \$finish)", text):
        raise BenchError(f"{source} did not reach its $finish")


def run(command, cwd, what):
    result = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise BenchError(f"{what} failed (exit {result.returncode}):\n{output[-3000:]}")
    return output


def icarus(sources, top, work, name, defines=()):
    image = work / f"{name}.vvp"
    run(["iverilog", "-g2012", "-I", BENCH, "-s", top, *defines, "-o", image, *sources], work, f"iverilog {name}")
    return run(["vvp", "-n", image], work, f"vvp {name}")


def verilator(sources, top, work, parameters):
    objects = work / f"{top}_obj"
    shutil.rmtree(objects, ignore_errors=True)
    # an asynchronous reset held from time zero fires only on an emulated initial edge
    run(["verilator", "--binary", "--timing", "--x-initial-edge", "-Wno-fatal", "-j", "2", f"-I{BENCH}",
         "--top-module", top, "-Mdir", objects, *[f"-G{key}={value}" for key, value in parameters.items()],
         *sources], work, f"verilator {top}")
    return run([objects / f"V{top}"], work, f"{top} in Verilator")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("work", nargs="?", help="run folder; default $SIGNOFF_DIR, else build/logic")
    parser.add_argument("--model", default=str(MODEL), help="model source")
    parser.add_argument("--simulator", choices=["verilator", "icarus"], default="verilator",
                        help="simulator of the self-checking bench; the reset test always runs in Icarus")
    options = parser.parse_args()

    work = Path(options.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    model = Path(options.model).resolve()

    try:
        tools = ["iverilog", "vvp"] + (["verilator"] if options.simulator == "verilator" else [])
        missing = [tool for tool in tools if shutil.which(tool) is None]
        if missing:
            raise BenchError(f"missing tool: {', '.join(missing)}")
        for source in (model, COUNTER):
            if not source.is_file():
                raise BenchError(f"missing source: {source}")

        probe = icarus([BENCH / "probe_tb.sv", model, COUNTER], "probe_tb", work, "probe")
        finished(probe, "probe_tb.sv")
        nominal = figure(probe, "nominal_hz")
        if not 1.0e9 < nominal < 5.0e9:
            raise BenchError(f"the model runs at {nominal:.4g} Hz at its own inductance")

        sources = [BENCH / "count_tb.sv", model, COUNTER]
        if options.simulator == "verilator":
            count = verilator(sources, "count_tb", work, {"NOMINAL_HZ": f"{nominal:.6e}"})
        else:
            count = icarus(sources, "count_tb", work, "count", [f"-Pcount_tb.NOMINAL_HZ={nominal:.6e}"])
        (work / "count.log").write_text(count)
        finished(count, "count_tb.sv")
        failures = figure(count, "failures", int)

        reset = icarus([BENCH / "reset_tb.sv", COUNTER], "reset_tb", work, "reset")
        (work / "reset.log").write_text(reset)
        finished(reset, "reset_tb.sv")
        if figure(reset, "reset_checks", int) == 0:
            raise BenchError("the reset test checked nothing")
        unknowns = figure(reset, "reset_unknowns", int)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for line in count.splitlines():
        if line.startswith("fail:"):
            print(line, file=sys.stderr)
    print(f"nominal_ghz = {nominal / 1e9:.4f}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
