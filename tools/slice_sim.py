import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import basic_cell  # noqa: E402

TOP = "x2_slice"
BENCH = "slice_bench"
KIT_VERILOG = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
# The kit's flip-flops are user primitives of the second file
KIT_FILES = ("sg13g2_stdcell.v", "sg13g2_udp.v")
DEFAULT_WORK = ROOT / "build" / "slice_sim"

# Well above the few tenths of a nanosecond of each cell's specify delays
SETTLE_NS = 10
TIMEOUT_SECONDS = 300
SHOWN_MISMATCHES = 8

SETUPS = ("X2B", "SetWout", "SetSout")
INPUTS = (basic_cell.SIGNALS
          + tuple(f"{setup}{bit}{sense}" for setup in SETUPS[:1] for bit in range(4) for sense in range(2))
          + ("X2BBS", "X2BOS", "X2BQE")
          + tuple(f"{setup}{bit}{sense}" for setup in SETUPS[1:] for bit in range(4) for sense in range(2))
          + ("ReadEN",))
OUTPUTS = ("X2", "Wout", "Sout")

MISMATCH = re.compile(r"^MISMATCH (\d+) (X2|Wout|Sout) (\S+) (\S+)$")
DONE = re.compile(r"^DONE (\d+)$")
BAD_VECTOR = re.compile(r"^BAD VECTOR (\d+)$")


class SliceSimError(Exception):
    pass


@dataclass(frozen=True)
class Configuration:
    x2_code: str
    invert: int
    sequential: int
    read_enable: int
    wout_code: str
    sout_code: str

    def describe(self):
        return (f"X2B {self.x2_code} X2BBS {self.invert} X2BQE {self.sequential} ReadEN {self.read_enable} "
                f"SetWout {self.wout_code} SetSout {self.sout_code}")


# VECTORS

def configurations():
    # ReadEN outermost and 5 and 3 prime to 16, so each Wout and Sout code meets both values of ReadEN
    result = []
    for read_enable in (1, 0):
        for sequential in (0, 1):
            for invert in (0, 1):
                for x2_code in basic_cell.CODES:
                    index = len(result)
                    wout_code = basic_cell.CODES[5 * index % 16]
                    sout_code = basic_cell.CODES[(3 * index + 7) % 16]
                    result.append(Configuration(x2_code, invert, sequential, read_enable, wout_code, sout_code))
    return result


def patterns():
    signals = basic_cell.SIGNALS
    result = [("all low", basic_cell.levels()), ("all high", basic_cell.levels(*signals))]
    for name in signals:
        result.append((f"only {name} high", basic_cell.levels(name)))
    for name in signals:
        result.append((f"only {name} low", basic_cell.levels(*(other for other in signals if other != name))))
    return result


def configuration_bits(configuration):
    bits = {"X2BBS": configuration.invert, "X2BOS": 1 - configuration.invert,
            "X2BQE": configuration.sequential, "ReadEN": configuration.read_enable}
    for setup, code in zip(SETUPS, (configuration.x2_code, configuration.wout_code, configuration.sout_code)):
        for bit, level in enumerate(code):
            bits[f"{setup}{bit}0"] = int(level)
            bits[f"{setup}{bit}1"] = 1 - int(level)
    return bits


def expected_outputs(configuration, signals):
    return {
        "X2": basic_cell.x2(configuration.x2_code, configuration.invert, configuration.sequential,
                            configuration.read_enable, signals),
        "Wout": basic_cell.redirection("Wout", configuration.wout_code, configuration.read_enable, signals),
        "Sout": basic_cell.redirection("Sout", configuration.sout_code, configuration.read_enable, signals),
    }


def vectors():
    result = []
    for configuration in configurations():
        for pattern, signals in patterns():
            levels = dict(signals, **configuration_bits(configuration))
            result.append((configuration, pattern, [levels[name] for name in INPUTS],
                           expected_outputs(configuration, signals)))
    return result


# BENCH

def bench_text(vector_path, count):
    width = len(INPUTS) + len(OUTPUTS)
    connections = ",\n".join(f"        .{name}(stimulus[{len(INPUTS) - 1 - index}])"
                              for index, name in enumerate(INPUTS))
    outputs = ",\n".join(f"        .{name}({name})" for name in OUTPUTS)
    checks = "\n".join(
        f"            if ({name} !== expected[{len(OUTPUTS) - 1 - index}])\n"
        f"                $display(\"MISMATCH %0d {name} %b %b\", index, {name}, expected[{len(OUTPUTS) - 1 - index}]);"
        for index, name in enumerate(OUTPUTS))
    return f"""`timescale 1ns/1ps
module {BENCH};
    reg [{width - 1}:0] vectors [0:{count - 1}];
    reg [{len(INPUTS) - 1}:0] stimulus;
    reg [{len(OUTPUTS) - 1}:0] expected;
    wire {", ".join(OUTPUTS)};
    integer index;

    {TOP} slice (
{connections},
{outputs}
    );

    initial begin
        $readmemb("{vector_path.as_posix()}", vectors);
        for (index = 0; index < {count}; index = index + 1) begin
            if (^vectors[index] === 1'bx)
                $display("BAD VECTOR %0d", index);
            {{stimulus, expected}} = vectors[index];
            #{SETTLE_NS};
{checks}
        end
        $display("DONE %0d", index);
        $finish;
    end
endmodule
"""


def vector_line(inputs, outputs):
    return "".join(str(level) for level in inputs) + "".join(str(outputs[name]) for name in OUTPUTS)


# SOURCES

def source_files(netlist):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SliceSimError("PDK_ROOT is not set; the kit's sg13g2_stdcell.v is found under it")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SliceSimError(f"netlist {netlist} does not exist")
    cells = sorted((ROOT / "cells").glob("ib_*.v"))
    if not cells:
        raise SliceSimError(f"no cell models ib_*.v in {ROOT / 'cells'}")
    kit = [Path(root) / KIT_VERILOG / name for name in KIT_FILES]
    for path in kit:
        if not path.is_file():
            raise SliceSimError(f"kit model {path} does not exist (PDK_ROOT is {root})")
    return [netlist, *cells, *kit]


def run(command, what, cwd):
    try:
        return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    except FileNotFoundError:
        raise SliceSimError(f"{command[0]} is not on PATH; {what} cannot run")
    except subprocess.TimeoutExpired:
        raise SliceSimError(f"{what} ran longer than {TIMEOUT_SECONDS} s")


# SIMULATION

def simulate(netlist, work):
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    sources = source_files(netlist)
    cases = vectors()

    vector_path = work / "vectors.txt"
    vector_path.write_text("".join(vector_line(inputs, outputs) + "\n" for _, _, inputs, outputs in cases))
    bench_path = work / f"{BENCH}.v"
    bench_path.write_text(bench_text(vector_path, len(cases)))
    program = work / f"{BENCH}.vvp"
    program.unlink(missing_ok=True)

    compiled = run(["iverilog", "-gspecify", "-s", BENCH, "-o", str(program), str(bench_path),
                    *(str(Path(path).resolve()) for path in sources)], "iverilog", work)
    if compiled.returncode != 0 or not program.is_file():
        errors = [line for line in compiled.stderr.splitlines() if "sorry: ifnone" not in line]
        raise SliceSimError(f"iverilog failed on {netlist} with exit {compiled.returncode}:\n" + "\n".join(errors[:20]))

    simulated = run(["vvp", "-n", str(program)], "vvp", work)
    (work / "vvp.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise SliceSimError(f"vvp failed with exit {simulated.returncode}:\n{simulated.stderr.strip()[:2000]}")

    mismatches, done, bad = [], None, []
    for line in simulated.stdout.splitlines():
        line = line.strip()
        if match := MISMATCH.match(line):
            mismatches.append((int(match[1]), match[2], match[3], match[4]))
        elif match := DONE.match(line):
            done = int(match[1])
        elif match := BAD_VECTOR.match(line):
            bad.append(int(match[1]))
    if done is None:
        raise SliceSimError(f"vvp printed no DONE line; see {work / 'vvp.log'}")
    if done != len(cases):
        raise SliceSimError(f"vvp ran {done} vectors of {len(cases)}")
    if bad:
        raise SliceSimError(f"{len(bad)} vectors read back with unknown bits, the first {bad[0]}")
    if any(index >= len(cases) for index, *_ in mismatches):
        raise SliceSimError("vvp reported a mismatch outside the vector range")
    return cases, mismatches


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="slice_sim.py",
        description=f"Simulate {TOP} with Icarus Verilog against the basic-cell model of tools/basic_cell.py.",
    )
    parser.add_argument("netlist", metavar="NETLIST", help=f"RTL or gate netlist of top module {TOP}")
    parser.add_argument("--work", metavar="DIR", default=str(DEFAULT_WORK),
                        help="folder for the bench, vectors and logs (default: build/slice_sim)")
    args = parser.parse_args(argv)

    try:
        cases, mismatches = simulate(args.netlist, args.work)
    except SliceSimError as error:
        print(f"slice_sim: error: {error}", file=sys.stderr)
        return 2

    print(f"{args.netlist}: {len(cases)} vectors, {len(mismatches)} mismatches")
    for output in OUTPUTS:
        count = sum(1 for _, name, _, _ in mismatches if name == output)
        if count:
            print(f"  {output}: {count} mismatches")
    for index, output, got, expected in mismatches[:SHOWN_MISMATCHES]:
        configuration, pattern, _, _ = cases[index]
        print(f"  vector {index}: {output} is {got}, model {expected}; {configuration.describe()}; {pattern}")
    return 1 if mismatches else 0


if __name__ == "__main__":
    sys.exit(main())
