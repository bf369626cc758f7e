"""Sequencer library for ngspice's d_cosim"""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "benches/sequencer_cosim.sv", ROOT / "rtl/sequencer.sv"]


class CosimError(RuntimeError):
    """The co-simulation library could not be built."""


def shim_sources():
    """The folder of ngspice's Verilator shim, beside the ngspice that is on the path."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise CosimError("ngspice is not on the path")
    folder = Path(ngspice).resolve().parent.parent / "share/ngspice/scripts/src"
    if not (folder / "verilator_shim.cpp").is_file():
        raise CosimError(f"ngspice's Verilator shim is not in {folder}")
    return folder


def port_headers(header_text, folder):
    """Write the port tables that the shim includes, in the order of the model's class."""
    for kind, name in (("VL_INOUT", "inouts.h"), ("VL_IN", "inputs.h"), ("VL_OUT", "outputs.h")):
        rows = [f"VL_DATA({m[1]},{m[2]},{m[3]},{m[4]})"
                for m in re.finditer(rf"\b{kind}(\d*)\(&(\w+),(\d+),(\d+)\);", header_text)]
        (folder / name).write_text("/* Generated code: do not edit. */\n" + "\n".join(rows) + "\n")


def build(folder, window, log):
    """Verilate the sequencer with its wrapper into folder/sequencer.so and return its path."""
    folder = Path(folder)
    objects = folder / "sequencer_obj"
    shutil.rmtree(objects, ignore_errors=True)
    shim = shim_sources()
    common = ["verilator", "--Mdir", str(objects), "--prefix", "Vlng", "--CFLAGS", "-fpic", "-Wno-fatal",
              "-Wno-lint", f"-GWINDOW={window}", "--top-module", "sequencer_cosim"]

    # verilate to find the ports, then build with the shim
    run(common + ["--cc", *map(str, SOURCES)], log)
    port_headers((objects / "Vlng.h").read_text(), objects)
    run(common + ["--CFLAGS", f"-I{shim}", "--cc", "--build", "--exe", str(shim / "verilator_main.cpp"),
                  str(shim / "verilator_shim.cpp"), *map(str, SOURCES)], log)
    library = folder / "sequencer.so"
    run(["g++", "--shared", str(objects / "verilator_shim.o"), str(objects / "verilated.o"),
         str(objects / "verilated_threads.o"), str(objects / "Vlng__ALL.a"), "-pthread", "-o", str(library)], log)
    return library


def run(command, log):
    with open(log, "a") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise CosimError(f"{command[0]} failed with exit {done.returncode}; see {log}")
