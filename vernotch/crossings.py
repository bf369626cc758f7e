"""Block benches at the crossings of the specification's ranges"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"

# Each crossing starts from the deck that signoff writes at the nearest corner, with the
# process, passives, temperature and supply replaced.
CROSSINGS = {
    "ss_cold_bcs": {"base": "ss_cold", "process": "ss", "passives": "bcs", "temp": -40, "vdd": 1.08},
    "ff_hot_low": {"base": "ff_hot", "process": "ff", "passives": "bcs", "temp": 85, "vdd": 1.08},
    "ff_hot_wcs": {"base": "ff_hot", "process": "ff", "passives": "wcs", "temp": 85, "vdd": 1.32},
}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class CrossingError(RuntimeError):
    """A crossing run that gave no figures."""


def rewrite(deck, crossing):
    """The deck of a corner turned into the deck of a crossing."""
    process, passives = crossing["process"], crossing["passives"]
    rules = [
        (r"(cornerMOS[lh]v\.lib)\s+mos_\w+", rf"\1 mos_{process}"),
        (r"(cornerDIO\.lib)\s+dio_\w+", rf"\1 dio_{process}"),
        (r"(cornerRES\.lib)\s+res_\w+", rf"\1 res_{passives}"),
        (r"(cornerCAP\.lib)\s+cap_\w+", rf"\1 cap_{passives}"),
        (r"(?m)^\.temp\s+\S+", f".temp {crossing['temp']}"),
        (r"(?m)^\.param vdd=\S+", f".param vdd={crossing['vdd']}"),
        (r"(?m)^\.param vddd=\S+", f".param vddd={crossing['vdd']}"),
    ]
    for pattern, replacement in rules:
        deck, count = re.subn(pattern, replacement, deck)
        if count == 0:
            raise CrossingError(f"the deck has no line for '{pattern}'")
    return deck


def figures(log_text):
    """Every 'name = number' line of a run, in order."""
    found = []
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.append((match[1], float(match[2])))
    return found


def nominal_decks(decks, base):
    """The decks that signoff wrote at a base corner, one for each combination of its 'at' keys."""
    folders = sorted(decks.glob(f"{base}*"))
    if not folders:
        raise CrossingError(f"signoff wrote no deck at {base} in {decks}")
    for folder in folders:
        if "_sample_" in folder.name:
            raise CrossingError(f"signoff wrote a mismatch sample in {folder}, where a nominal deck was asked for")
        if not (folder / "run.sp").is_file():
            raise CrossingError(f"signoff wrote no deck in {folder}")
    return folders


def run_bench(bench, names):
    """Run one bench at the base corners it needs, then at each crossing."""
    results = {}
    for base in sorted({CROSSINGS[name]["base"] for name in names}):
        print(f"crossings: {bench} at {base}, for its deck", flush=True)
        # a crossing is a nominal run, so the base corner is run without mismatch samples
        subprocess.run(["signoff", "sim", "signoff/vernotch.toml", bench, "--corner", base, "--samples", "0"],
                       cwd=ROOT, capture_output=True, text=True)
        decks = ROOT / f"build/signoff/vernotch.sim.{bench}/spec/{bench}"
        spiceinit = ROOT / f"build/signoff/vernotch.sim.{bench}/spice/.spiceinit"
        for folder in nominal_decks(decks, base):
            for name in names:
                if CROSSINGS[name]["base"] != base:
                    continue
                target = ROOT / "build/crossings" / bench / (name + folder.name[len(base):])
                shutil.rmtree(target, ignore_errors=True)
                shutil.copytree(folder, target, ignore=shutil.ignore_patterns("*.raw", "run.log*"))
                shutil.copy(spiceinit, target / ".spiceinit")
                (target / "run.sp").write_text(rewrite((folder / "run.sp").read_text(), CROSSINGS[name]))
                print(f"crossings: {bench} at {target.name}", flush=True)
                done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, capture_output=True, text=True)
                (target / "run.log").write_text(done.stdout + done.stderr)
                found = figures(done.stdout)
                if done.returncode != 0 or not found:
                    raise CrossingError(f"{bench} at {target.name} gave no figures; see {target / 'run.log'}")
                results[target.name] = found
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS))
    options = parser.parse_args(argv)
    names = options.crossing or sorted(CROSSINGS)
    failed = False
    for bench in options.benches:
        try:
            for where, found in run_bench(bench, names).items():
                print(f"{bench} {where}: " + ", ".join(f"{name}={value:.5g}" for name, value in found), flush=True)
        except CrossingError as error:
            print(f"crossings: {error}", file=sys.stderr, flush=True)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
