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


# d_cosim can't take back a timestep, and the shim sends an output only when it differs from
# the last one it sent. An output sent during a step that ngspice then rejects is lost, and the
# DAC control stays wrong until the bit changes again (one element stuck at plus for 44 cycles
# at ff_hot). After a rejected step d_cosim passes the same input again, so the shim marks every
# output unsent when an input arrives that the model already holds, or when time goes back.
# d_cosim then schedules only the outputs that differ from what the analog side holds.
RESEND_PATCHES = [
    ("static unsigned char previous_output[outs + inouts];\n",
     "static unsigned char previous_output[outs + inouts];\nstatic int resend;\nstatic double latest;\n"),
    ("  } else if (msb == 0 && lsb == 0) {       \\\n    topp->name = val ? 1 : 0;              \\\n    return;",
     "  } else if (msb == 0 && lsb == 0) {       \\\n    resend |= (topp->name ? 1 : 0) == (val ? 1 : 0); \\\n"
     "    topp->name = val ? 1 : 0;              \\\n    return;"),
    ("  } else {                                 \\\n    if (val)                               \\\n"
     "      topp->name |= (1 << (msb - index));  \\",
     "  } else {                                 \\\n"
     "    resend |= ((topp->name >> (msb - index)) & 1) == (val ? 1u : 0u); \\\n"
     "    if (val)                               \\\n      topp->name |= (1 << (msb - index));  \\"),
    ("    topp = (Vlng *)pinfo->handle;\n    topp->eval();\n",
     "    topp = (Vlng *)pinfo->handle;\n    topp->eval();\n"
     "    if (resend || pinfo->vtime < latest)\n        memset(previous_output, 2, sizeof previous_output);\n"
     "    resend = 0;\n    latest = pinfo->vtime;\n"),
]


def resend_after_rejection(text):
    """ngspice's Verilator shim, made to send its outputs again after a rejected timestep."""
    for old, new in RESEND_PATCHES:
        if text.count(old) != 1:
            raise CosimError(f"ngspice's Verilator shim has changed: '{old.splitlines()[0].strip()}' is not found once")
        text = text.replace(old, new)
    return "#include <cstring>\n" + text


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
    patched = objects / "verilator_shim_resend.cpp"
    patched.write_text(resend_after_rejection((shim / "verilator_shim.cpp").read_text()))
    run(common + ["--CFLAGS", f"-I{shim}", "--cc", "--build", "--exe", str(shim / "verilator_main.cpp"),
                  str(patched), *map(str, SOURCES)], log)
    library = folder / "sequencer.so"
    run(["g++", "--shared", str(objects / "verilator_shim_resend.o"), str(objects / "verilated.o"),
         str(objects / "verilated_threads.o"), str(objects / "Vlng__ALL.a"), "-pthread", "-o", str(library)], log)
    return library


def run(command, log):
    with open(log, "a") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise CosimError(f"{command[0]} failed with exit {done.returncode}; see {log}")
