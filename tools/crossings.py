#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py    Shortest block benches at the corner crossings
# ------------------------------------------------------------------------------
"""Runs each block's shortest bench at the crossings of process, supply,
temperature and passives that the specification's ranges allow.

The sign-off corners are tt, ss_cold and ff_hot. The crossings pair the other
ends: slow and cold at the high supply, fast and hot at the low supply, slow at
the hot end, fast at the cold end, and the passives against the transistors.
They need corners that the locked limits do not hold, so the script writes a
scratch copy of the configuration under build/crossings, with the crossings
added to the sign-off corners, and never touches the committed one.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join("build", "crossings")
BENCHES = ("phasegen", "comparator", "loop", "residue")

# name, process, vdd, temp, passives
CROSSINGS = (
    ("ss_hv_cold", "ss", 1.32, -40, "wcs"),
    ("ff_lv_hot",  "ff", 1.08, 125, "bcs"),
    ("ss_lv_hot",  "ss", 1.08, 125, "wcs"),
    ("ff_hv_cold", "ff", 1.32, -40, "bcs"),
    ("ss_bcs",     "ss", 1.08, -40, "bcs"),
    ("ff_wcs",     "ff", 1.32, 125, "wcs"),
)


def corner_text():
    blocks = []
    for name, process, vdd, temp, passives in CROSSINGS:
        blocks.append(f'[[corner]]\nname    = "{name}"\nprocess = "{process}"\nvdd     = {vdd}\ntemp    = {temp}\n'
                      f'res     = "{passives}"\ncap     = "{passives}"\nhbt     = "{passives}"\n')
    return "\n".join(blocks)


def scratch_config():
    """A copy of signoff/adc.toml whose limits hold the crossings as corners."""
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    with open(os.path.join(ROOT, "signoff", "adc.limits.toml")) as handle:
        limits = handle.read()
    if "[[corner]]" not in limits:
        raise SystemExit("crossings: no [[corner]] table in signoff/adc.limits.toml")
    limits = limits.rstrip() + "\n\n" + corner_text()
    with open(os.path.join(ROOT, OUT, "adc.limits.toml"), "w") as handle:
        handle.write(limits)
    with open(os.path.join(ROOT, "signoff", "adc.toml")) as handle:
        config = handle.read()
    config, count = re.subn(r'^include\s*=\s*"signoff/adc\.limits\.toml"', f'include = "{OUT}/adc.limits.toml"',
                            config, flags=re.M)
    if count != 1:
        raise SystemExit("crossings: signoff/adc.toml does not include signoff/adc.limits.toml once")
    path = os.path.join(OUT, "adc.toml")
    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write(config)
    return path


def main(benches, cores):
    config = scratch_config()
    names = ",".join(name for name, *_ in CROSSINGS)
    failed = []
    for bench in benches:
        command = ["signoff", "sim", config, bench, "--corner", names, "--samples", "0",
                   "--out", os.path.join(OUT, bench), "-j", str(cores)]
        print("crossings:", " ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT)
        if result.returncode != 0:
            failed.append(bench)
    print("crossings: tables in " + ", ".join(os.path.join(OUT, bench, "spec", "table.md") for bench in benches))
    if failed:
        print("crossings: failed benches: " + ", ".join(failed))
        return 1
    return 0


if __name__ == "__main__":
    chosen = [name for name in sys.argv[1:] if not name.startswith("-j")] or list(BENCHES)
    jobs = next((int(arg[2:]) for arg in sys.argv[1:] if arg.startswith("-j")), 6)
    sys.exit(main(chosen, jobs))
