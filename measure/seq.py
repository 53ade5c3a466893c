"""Runs the sequencer's benches in Icarus and prints the failed checks and the unknown outputs."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
NETLIST = os.path.join("build", "seq", "seq_synth.v")
TIME_LIMIT = 300

# The kit's cell views are its functional models with FUNCTIONAL defined and its timing views without it.
# USE_POWER_PINS stays undefined, because the RTL instantiates the clock gate without supply pins.
BENCH = ("the bench around the model", "seq_tb", ["bench/seq_tb.sv", "model/bhima_model.sv", "model/bhima_clocks.sv", "rtl/seq.sv"],
         ["-DFUNCTIONAL"])
RESET_TESTS = [
    ("the reset test on the RTL", "seq_reset_tb", ["bench/seq_reset_tb.sv", "rtl/seq.sv"], ["-DFUNCTIONAL"]),
    ("the reset test on the netlist", "seq_reset_tb", ["bench/seq_reset_tb.sv", NETLIST], ["-DFUNCTIONAL"]),
    ("the reset test on the netlist with the kit's timing views", "seq_reset_tb",
     ["bench/seq_reset_tb.sv", NETLIST], []),
]


class SeqError(Exception):
    pass


def single(text, name, what):
    values = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
    if len(values) != 1:
        raise SeqError(f"{what} printed {len(values)} lines of {name}")
    return int(values[0])


def failures(text, what="the bench"):
    """Failed checks of the bench around the model, which must have run to its end."""
    if not re.search(r"^sequencer bench finished\s*$", text, re.M):
        raise SeqError(f"{what} did not run to its end")
    count = single(text, "failures", what)
    listed = len(re.findall(r"^FAIL at ", text, re.M))
    if listed != count:
        raise SeqError(f"{what} counts {count} failures but lists {listed}")
    return count


def unknown_outputs(text, what="the reset test"):
    """Unknown samples of RST and READY in one reset test, which must have run to its end."""
    if not re.search(r"^reset test finished\s*$", text, re.M):
        raise SeqError(f"{what} did not run to its end")
    count = single(text, "unknown_outputs", what)
    summary = re.search(r"^reset test: (\d+) unknown outputs in (\d+) checks\s*$", text, re.M)
    if not summary or int(summary[1]) != count or int(summary[2]) == 0:
        raise SeqError(f"{what} gives no count of its checks")
    return count


def simulate(folder, pdk_root, run, number):
    """Compile one bench with Icarus and return its output."""
    what, top, sources, defines = run
    kit = os.path.join(pdk_root, KIT)
    binary = os.path.join(folder, f"seq_{number}.vvp")
    files = [os.path.join(ROOT, source) for source in sources]
    files += [os.path.join(kit, "primitives.v"), os.path.join(kit, "sky130_fd_sc_hd.v")]
    for path in files:
        if not os.path.isfile(path):
            raise SeqError(f"{what}: {path} is missing")

    log = os.path.join(folder, f"seq_{number}.log")
    with open(log, "w") as out:
        for command in (["iverilog", "-g2012", *defines, "-s", top, "-o", binary, *files], ["vvp", "-n", binary]):
            out.write(" ".join(command) + "\n")
            out.flush()
            try:
                result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, timeout=TIME_LIMIT)
            except subprocess.TimeoutExpired:
                raise SeqError(f"{what}: {command[0]} ran past {TIME_LIMIT} s") from None
            out.write(result.stdout)
            if result.returncode != 0:
                raise SeqError(f"{what}: {command[0]} stopped with status {result.returncode}, see {log}")
    return result.stdout


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "seq_bench"))
    pdk_root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    os.makedirs(folder, exist_ok=True)
    try:
        failed = failures(simulate(folder, pdk_root, BENCH, 0), BENCH[0])
        print(f"{BENCH[0]}: {failed} failed checks")
        unknown = 0
        for number, run in enumerate(RESET_TESTS, 1):
            count = unknown_outputs(simulate(folder, pdk_root, run, number), run[0])
            print(f"{run[0]}: {count} unknown outputs")
            unknown += count
    except (OSError, SeqError) as error:
        print(f"seq failed: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failed}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
