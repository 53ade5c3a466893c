"""Runs a test deck from tests/cases in a folder of its own with plain ngspice."""

import os
import shutil
import subprocess
import tempfile

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run(deck, changes=None):
    """The folder where ngspice ran the deck, with each (old, new) text change made to a copy of it first."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    folder = tempfile.mkdtemp(prefix="bhima-test-")
    with open(os.path.join(CASES, deck)) as stream:
        text = stream.read()
    for old, new in changes or ():
        if old not in text:
            raise RuntimeError(f"{deck} has no '{old}' to change")
        text = text.replace(old, new)
    with open(os.path.join(folder, deck), "w") as stream:
        stream.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"SPICE_USERINIT_DIR": folder})
    if done.returncode != 0 or "Error" in done.stdout + done.stderr:
        raise RuntimeError(f"ngspice failed on {deck}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return folder
