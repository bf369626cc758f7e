"""Solver settings of the whole-circuit run against an exact run"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
LIMIT_MV = 0.5
EXACT_STEP = "0.1n"


class CheckError(RuntimeError):
    """The two runs can't be compared."""


def largest_difference_mv(reference, candidate):
    """Largest change of the flash input at a strobe, in mV, while both runs decide alike.

    Each run is rows of (w at a strobe, code decided there). Once a code differs the loops
    follow different paths, so strobes after the first differing decision are not compared.
    """
    reference, candidate = np.atleast_2d(reference), np.atleast_2d(candidate)
    if reference.shape[1] != 2 or candidate.shape[1] != 2:
        raise CheckError("each run must give a flash input and a code at each strobe")
    if len(reference) == 0 or len(reference) != len(candidate):
        raise CheckError(f"the runs saw {len(reference)} and {len(candidate)} strobes")
    differ = np.flatnonzero(reference[:, 1] != candidate[:, 1])
    compared = len(reference) if len(differ) == 0 else differ[0] + 1
    return 1000 * float(np.max(np.abs(candidate[:compared, 0] - reference[:compared, 0]))), int(compared)


def simulate(corner, cycles, solver, max_step, keep):
    """One short modulator run; keep its flash inputs and log under the name given."""
    environment = dict(os.environ, VERNOTCH_CYCLES=str(cycles), VERNOTCH_SOLVER=solver, VERNOTCH_MAX_STEP=max_step)
    described = solver if solver else ("the configuration's" if solver == "" else "the bench's")
    print(f"solver check: {keep} run, options {described}, maximum step {max_step}", flush=True)
    done = subprocess.run(["signoff", "sim", "signoff/vernotch.toml", "modulator", "--corner", corner],
                          cwd=ROOT, env=environ_without_none(environment), capture_output=True, text=True)
    print(done.stdout, flush=True)
    folder = ROOT / f"build/signoff/vernotch.sim.modulator/spec/modulator/{corner}"
    source = folder / "flash_inputs.txt"
    # signoff sim exits non-zero for rows a short run can't give, so judge the bench's own output
    log = folder / "command.log"
    if not source.is_file() or not log.is_file() or "modulator bench failed" in log.read_text(errors="replace"):
        raise CheckError(f"the {keep} run failed; see {folder}")
    kept = ROOT / f"build/solver_check/{keep}"
    kept.mkdir(parents=True, exist_ok=True)
    for name in ("flash_inputs.txt", "ngspice.log", "command.log"):
        if (folder / name).is_file():
            shutil.copy(folder / name, kept / name)
    return np.loadtxt(kept / "flash_inputs.txt")


def environ_without_none(environment):
    return {key: value for key, value in environment.items() if value is not None}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cycles", type=int, default=10)
    parser.add_argument("--solver", default=None, help="options of the candidate (default: the bench's own)")
    parser.add_argument("--max-step", default="1n")
    parser.add_argument("--keep-exact", action="store_true", help="compare with the exact run kept from before")
    options = parser.parse_args(argv)

    # run exact first, then the candidate
    kept = ROOT / "build/solver_check/exact/flash_inputs.txt"
    if options.keep_exact and kept.is_file():
        print(f"solver check: exact run kept in {kept.parent}", flush=True)
        exact = np.loadtxt(kept)
    else:
        exact = simulate(options.corner, options.cycles, "", EXACT_STEP, "exact")
    candidate = simulate(options.corner, options.cycles, options.solver, options.max_step, "candidate")
    difference, compared = largest_difference_mv(exact, candidate)
    print(f"largest change of the flash input at a strobe: {difference:.3f} mV over the first {compared} of "
          f"{len(exact)} strobes ({'within' if difference < LIMIT_MV else 'over'} {LIMIT_MV} mV)")
    return 0 if difference < LIMIT_MV else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CheckError as error:
        print(f"solver check failed: {error}", file=sys.stderr)
        sys.exit(2)
