#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESET_TESTBENCH = ROOT / "benches" / "logic" / "reset_tb.sv"


class BenchError(Exception):
    pass


def rtl_sources(folder):
    sources = sorted(Path(folder).glob("*.sv"))
    if not sources:
        raise BenchError(f"no SystemVerilog sources in {folder}")
    return sources


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed or not on PATH")
    return path


def parse_unknown(text):
    """Number of unknown output bits from the reset testbench's log."""
    values = re.findall(r"^unknown_bits\s+(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one unknown_bits line in the reset test's output, found {len(values)}")
    if not values[0].isdigit():
        raise BenchError(f"unknown_bits is not a count: {values[0]!r}")
    return int(values[0])


def run_reset_test(sources, folder):
    """Compiles and runs the reset testbench around the given sources; returns its log."""
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    image = Path(folder) / "reset_tb.vvp"
    compile_run = subprocess.run(
        [iverilog, "-g2012", "-s", "reset_tb", "-o", str(image), *map(str, sources), str(RESET_TESTBENCH)],
        capture_output=True, text=True)
    if compile_run.returncode != 0 or not image.exists():
        raise BenchError("iverilog failed:\n" + compile_run.stdout + compile_run.stderr)

    simulation = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True)
    log = simulation.stdout + simulation.stderr
    (Path(folder) / "reset_tb.log").write_text(log)
    if simulation.returncode != 0:
        raise BenchError("vvp failed:\n" + log)
    if "$finish called" not in log:
        raise BenchError("the reset test did not reach its end:\n" + log)
    return log


def main():
    parser = argparse.ArgumentParser(description="Icarus reset test of pll_ctrl")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the RTL sources")
    parser.add_argument("--sources", nargs="+", help="explicit source files in place of --rtl")
    arguments = parser.parse_args()

    try:
        sources = [Path(source) for source in arguments.sources] if arguments.sources else rtl_sources(arguments.rtl)
        for source in sources:
            if not source.is_file():
                raise BenchError(f"missing source {source}")
        folder = os.environ.get("SIGNOFF_DIR")
        if folder:
            log = run_reset_test(sources, folder)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_reset_") as scratch:
                log = run_reset_test(sources, scratch)
        for line in log.splitlines():
            if line.startswith("unknown output bit"):
                print(line)
        unknown = parse_unknown(log)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"reset_unknown = {unknown}")


if __name__ == "__main__":
    main()
