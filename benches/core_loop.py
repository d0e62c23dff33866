#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# core_loop.py    Active-feedback phase margin of the amplifier core
# ------------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from cyclic_adc import RESET_CODE, spice                                    # noqa: E402
from cyclic_adc.loop import LoopError, double_injection, phase_margin      # noqa: E402
from cyclic_adc.netlist import NetlistError, rename_terminal               # noqa: E402
from cyclic_adc.residue import RELTOL_RETRY                                # noqa: E402
from cyclic_adc.state import OP_LIMIT_MV, read_columns                     # noqa: E402

AMPLIFY_NS = 395
BLOCKS = ("spice/adc_analog.sp", "spice/mdac.sp", "spice/capbank.sp", "spice/bias.sp", "spice/ladder.sp",
          "spice/phasegen.sp", "spice/comparator.sp")
STATIC_BLOCKS = ("spice/capbank.sp", "spice/bias.sp", "spice/ladder.sp", "spice/comparator.sp")

# node: (transient vector, static vector)
NODES = {
    "vop":  ("v(xadc.vop)", "op_vop"),
    "von":  ("v(xadc.von)", "op_von"),
    "vxp":  ("v(xadc.xmdac.vxp)", "op_vxp"),
    "vxn":  ("v(xadc.xmdac.vxn)", "op_vxn"),
    "sump": ("v(xadc.xmdac.sump)", "op_sump"),
    "sumn": ("v(xadc.xmdac.sumn)", "op_sumn"),
    "sp2":  ("v(xadc.xmdac.xcore.sp2)", "op_sp2"),
    "sn2":  ("v(xadc.xmdac.xcore.sn2)", "op_sn2"),
    "cmc1": ("v(xadc.xmdac.xcore.cmc1)", "op_cmc1"),
    "cmc2": ("v(xadc.xmdac.xcore.cmc2)", "op_cmc2"),
}
HELD = ("sump", "sumn", "sp2", "sn2", "cmc1", "cmc2")
DECISIONS = ("dec_hi", "dec_lo")
DECISION_PORTS = (14, 15)          # of xmdac in adc_analog

# amplify bank A with bank B on VO, the state that the static deck must reach
EXPECTED = {"top_a": 0, "amp_a": 1, "amp_a_b": 0, "top_b": 1, "rst": 0, "rst_b": 1, "mux_vo": 1}


def statements(text):
    """SPICE statements with their continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def phase_nets():
    """Nets of adc_analog that its phase generator drives, in phasegen's port order."""
    text = spice.read(os.path.join(spice.ROOT, "spice", "phasegen.sp"))
    headers = [line.split()[2:] for line in statements(text) if line.lower().startswith(".subckt phasegen ")]
    if len(headers) != 1 or "lv6" not in headers[0]:
        raise spice.BenchError("spice/phasegen.sp has no subckt phasegen with levels lv0 to lv6")
    ports = headers[0]
    for line in statements(spice.read(os.path.join(spice.ROOT, "spice", "adc_analog.sp"))):
        words = line.split(";")[0].split()
        if words and words[0].lower() == "xphase":
            nets = dict(zip(ports, words[1:-1]))
            start = ports.index("lv6") + 1
            return [nets[port] for port in ports[start:]]
    raise spice.BenchError("adc_analog has no instance xphase")


def static_analog(folder, nets):
    """A copy of adc_analog without phasegen, its phases and held decisions on ports."""
    text = spice.read(os.path.join(spice.ROOT, "spice", "adc_analog.sp"))
    for port, name in zip(DECISION_PORTS, DECISIONS):
        text = rename_terminal(text, "adc_analog", "xmdac", port, f"{name}_held", expect=name)
    out, ports = [], None
    for line in statements(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == "xphase":
            continue
        if head == ".subckt" and words[1].lower() == "adc_analog":
            ports = words[2:]
            line = " ".join([".subckt adc_static"] + ports + nets + [f"{name}_held" for name in DECISIONS])
        if head == ".ends":
            line = ".ends adc_static"
        out.append(line)
    if ports is None:
        raise spice.BenchError("spice/adc_analog.sp has no subckt adc_analog")
    path = os.path.join(folder, "adc_static.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")
    # same top-level nets as core_loop_tran.sp, the clock and levels tied low
    fixed = {"vss": "0", "clk": "0"}
    fixed.update({f"lv{index}": "0" for index in range(7)})
    instance = ["XADC"] + [fixed.get(port, port) for port in ports] + [f"ph_{net}" for net in nets] \
        + [f"{name}_held" for name in DECISIONS] + ["adc_static"]
    return path, " ".join(instance)


def steady_state(header, netlist, folder, phases):
    """Node voltages and phase levels of the clocked transient in the amplify phase."""
    probes = {name: vector for name, (vector, _) in NODES.items()}
    probes.update({name: f"v(xadc.{name})" for name in phases})
    probes.update({name: f"v({name})" for name in DECISIONS})
    overrides = [f".param code={RESET_CODE} vin=0", ".save " + " ".join(probes.values())]
    meas = []
    for name, vector in probes.items():
        meas += [f"meas tran t_{name} find {vector} at={AMPLIFY_NS}n", f'echo "t_{name} = $&t_{name}"']
    deck = spice.read(os.path.join(spice.ROOT, "benches", "core_loop_tran.sp"))
    expect = [f"t_{name}" for name in probes]
    # PSP stops now and then on a timestep too small at the amplify edge (ss,
    # 1.32 V, -40 C), so such a run is repeated once at the fixture's tighter reltol.
    figures = spice.run("core_tran", deck, folder, header, netlist, includes=BLOCKS, overrides=overrides,
                        control=meas, expect=expect, tighter=[f".option reltol={RELTOL_RETRY}"])
    supply = float(os.environ["SIGNOFF_VDD"])
    levels = {}
    for name in phases + list(DECISIONS):
        level = figures[f"t_{name}"] / supply
        if 0.1 < level < 0.9:
            raise spice.BenchError(f"{name} is between levels at {AMPLIFY_NS} ns ({level:.2f} of VDD)")
        levels[name] = int(level > 0.5)
    wrong = [name for name, level in EXPECTED.items() if levels[name] != level]
    if wrong:
        raise spice.BenchError("not in the amplify phase at the sampling time: " + ", ".join(wrong))
    return {name: figures[f"t_{name}"] for name in NODES}, levels


def probed_mdac(folder):
    """A copy of mdac with the VX wires split between the core and the banks."""
    text = spice.read(os.path.join(spice.ROOT, "spice", "mdac.sp"))
    text = rename_terminal(text, "mdac", "xcore", 6, "vxp_drv", expect="vxp")
    text = rename_terminal(text, "mdac", "xcore", 7, "vxn_drv", expect="vxn")
    path = os.path.join(folder, "mdac_probed.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def main():
    header_file, netlist, folder = spice.environment()
    header = spice.read(header_file)

    phases = phase_nets()
    voltages, levels = steady_state(header, netlist, folder, phases)

    static, instance = static_analog(folder, phases)
    overrides = [f".param code={RESET_CODE} vin=0",
                 ".param " + " ".join(f"h_{name}={voltages[name]:.6f}" for name in HELD), instance]
    overrides += [f"VPH_{net} ph_{net} 0 {{{levels[net]}*vdd}}" for net in phases]
    overrides += [f"VPH_{name} {name}_held 0 {{{levels[name]}*vdd}}" for name in DECISIONS]
    includes = STATIC_BLOCKS + (probed_mdac(folder), static)
    figures = spice.run("core_ac", spice.read(os.path.join(spice.ROOT, "benches", "core_loop_ac.sp")), folder,
                        header, netlist, includes=includes, overrides=overrides,
                        expect=[op_name for _, op_name in NODES.values()])
    op_error = max(abs(figures[op_name] - voltages[name]) for name, (_, op_name) in NODES.items()) * 1e3

    freq, columns = read_columns(os.path.join(folder, "main_v.txt"))
    _, current = read_columns(os.path.join(folder, "main_i.txt"))
    driver = current["id"]
    loop = double_injection(columns["va"], columns["vb"], driver, 2.0 - driver)
    margin, unity = phase_margin(freq, loop)

    print(f"phase_margin_deg = {margin:.2f}")
    print(f"unity_mhz = {unity / 1e6:.1f}")
    print(f"loop_gain_db = {20 * np.log10(abs(loop[0])):.2f}")
    print(f"vo_cm_mv = {(voltages['vop'] + voltages['von']) / 2 * 1e3:.1f}")
    print(f"op_error_mv = {op_error:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    if op_error > OP_LIMIT_MV:
        raise spice.BenchError(f"operating point {op_error:.1f} mV from the transient "
                               f"(limit {OP_LIMIT_MV} mV)")


if __name__ == "__main__":
    spice.bench_main("core_loop", main, (LoopError, NetlistError))
