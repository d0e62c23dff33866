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
scratch copy of each configuration it uses under build/crossings, with the
crossings added to the sign-off corners, and never touches the committed ones.
The residue gain of the capacitor banks and the amplifier comes from the
mdac_residue deck at the reset code, and the core's loop from core_loop.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join("build", "crossings")
# each block's shortest bench and the configuration that holds it
BENCHES = {"phasegen": "adc", "comparator": "adc", "mdac_residue": "adc", "core_loop": "core"}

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


def scratch_config(name):
    """A copy of signoff/NAME.toml whose limits hold the crossings as corners."""
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    with open(os.path.join(ROOT, "signoff", f"{name}.limits.toml")) as handle:
        limits = handle.read()
    if "[[corner]]" not in limits:
        raise SystemExit(f"crossings: no [[corner]] table in signoff/{name}.limits.toml")
    limits = limits.rstrip() + "\n\n" + corner_text()
    with open(os.path.join(ROOT, OUT, f"{name}.limits.toml"), "w") as handle:
        handle.write(limits)
    with open(os.path.join(ROOT, "signoff", f"{name}.toml")) as handle:
        config = handle.read()
    config, count = re.subn(rf'^include\s*=\s*"signoff/{name}\.limits\.toml"',
                            f'include = "{OUT}/{name}.limits.toml"', config, flags=re.M)
    if count != 1:
        raise SystemExit(f"crossings: signoff/{name}.toml does not include signoff/{name}.limits.toml once")
    path = os.path.join(OUT, f"{name}.toml")
    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write(config)
    return path


def main(benches, cores):
    unknown = [bench for bench in benches if bench not in BENCHES]
    if unknown:
        raise SystemExit("crossings: no bench " + ", ".join(unknown))
    configs = {name: scratch_config(name) for name in sorted(set(BENCHES[bench] for bench in benches))}
    names = ",".join(name for name, *_ in CROSSINGS)
    failed = []
    for bench in benches:
        command = ["signoff", "sim", configs[BENCHES[bench]], bench, "--corner", names, "--samples", "0",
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
