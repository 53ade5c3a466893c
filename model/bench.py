"""The model bench: block runs at signoff's corner, the model on the top sequence, and the transistors beside it."""

import os
import re
import subprocess
import sys
import time

from measure import boost, model, settle, top, waves
from measure.waves import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_VERILOG = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
MODEL_SOURCES = ("rtl/seq.sv", "model/bhima_model.sv", "model/bhima_clocks.sv", "model/top_tb.sv")

# The same start-up settings as signoff's own runs
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# deck, the table or log that its figures come from
DECKS = {
    "top": "bench/top.sp",
    "boost": "bench/boost.sp",
    "network": "bench/model_network.sp",
    "loads": "bench/model_ota.sp",
    "bias_start": "bench/bias_start.sp",
}
NETWORK_COLUMNS = ("time", "phi2", "ready", "vout", "en")
ERROR_LINE = re.compile(r"^\s*(error|.*\bfailed\b.*meas)", re.IGNORECASE)


def deck(name, header, netlist):
    """The bench's deck with signoff's header and netlist, and the project's own levels by full path."""
    with open(os.path.join(ROOT, DECKS[name])) as stream:
        title, *body = stream.read().splitlines()
    lines = [title, f".include {header}", f".include {netlist}"]
    for line in body:
        if line.lower().startswith(".include spice/"):
            line = f".include {os.path.join(ROOT, line.split(None, 1)[1])}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def start(name, folder, header, netlist):
    """Write a deck into a folder of its own and start ngspice on it."""
    run = os.path.join(folder, name)
    os.makedirs(run, exist_ok=True)
    with open(os.path.join(run, ".spiceinit"), "w") as stream:
        stream.write(SPICE_INIT)
    with open(os.path.join(run, "run.sp"), "w") as stream:
        stream.write(deck(name, header, netlist))
    log = open(os.path.join(run, "run.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    return process, log, time.monotonic()


def finish(name, folder, running):
    """Wait for a run and fail on a non-zero exit or an error line in its log."""
    process, log, started = running
    status = process.wait()
    log.close()
    path = os.path.join(folder, name, "run.log")
    with open(path) as stream:
        errors = [line.strip() for line in stream if ERROR_LINE.match(line)]
    if status or errors:
        raise MeasureError(f"{name} deck: exit status {status}" + (f", {errors[0]}" if errors else ""))
    print(f"{name} deck ran for {time.monotonic() - started:.0f} s", file=sys.stderr)
    return os.path.join(folder, name)


def model_defines(values):
    return "-DBHIMA_MODEL_PARAMETERS=" + ",".join(f".{name}({value:.6e})" for name, value in values.items())


def run_model(folder, values):
    """Compile and run the model on the top sequence in folder/model, and return its table."""
    run = os.path.join(folder, "model")
    os.makedirs(run, exist_ok=True)
    sources = [os.path.join(KIT_VERILOG, "primitives.v"), os.path.join(KIT_VERILOG, "sky130_fd_sc_hd.v")]
    sources += [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", model_defines(values), "-o", "model.vvp"]
    with open(os.path.join(run, "model.log"), "w") as log:
        for step in (command + sources, ["vvp", "-n", "model.vvp"]):
            if subprocess.run(step, cwd=run, stdout=log, stderr=subprocess.STDOUT).returncode:
                raise MeasureError(f"{step[0]} failed, see {run}/model.log")
    return waves.load(run, "model.dat", ("time", "phi2", "pd", "ready", "vout", "vcm", "en"))


def figures(folder, header, netlist, vdd):
    transistors = start("top", folder, header, netlist)
    try:
        # block runs, one at a time beside the top deck
        boost_folder = finish("boost", folder, start("boost", folder, header, netlist))
        network_folder = finish("network", folder, start("network", folder, header, netlist))
        loads_folder = finish("loads", folder, start("loads", folder, header, netlist))
        wake_folder = finish("bias_start", folder, start("bias_start", folder, header, netlist))

        booster = model.booster_parameters(boost.load(boost_folder))
        network = model.network_time_constants(waves.load(network_folder, "network.dat", NETWORK_COLUMNS))
        loads = model.printed(os.path.join(loads_folder, "run.log"), model.LOAD_FIGURES)
        wake = model.printed(os.path.join(wake_folder, "run.log"), ("bias_start_ns",))["bias_start_ns"]
        values = model.parameters(loads, booster, network, wake, vdd)
        behaviour = run_model(folder, values)
    except MeasureError:
        transistors[0].kill()
        transistors[0].wait()
        raise

    spice = top.load(finish("top", folder, transistors))
    found = model.agreement(model.step_settling(behaviour), model.step_settling(spice))
    found["model_wake_ns"] = top.wake(behaviour)
    found["spice_wake_ns"] = top.wake(spice)
    found.update(model.figures_of(values, loads, network))
    return found


def main():
    try:
        folder = waves.run_folder()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"model bench: {missing} is not set", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    try:
        waves.report(figures(folder, header, netlist, vdd))
    except MeasureError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
