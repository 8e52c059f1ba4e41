"""Settled bias lines from the detector alone, and the clamps that start a run on them."""

from convclock import spice

WARM_DECK = "bench/loop_warm.sp"
WARM_STOP = 1.2e-6  # pu within 5 mV of its end by 0.78 us at ss (bench/loop_warm.sp)
WARM_NODES = {"vbp": "xbias.vbp", "vbn": "xbias.vbn", "vg": "xbias.vg", "ib_cp": "ib_cp",
              "ib_bleed": "ib_bleed", "pu": "xcp.pu"}
BIAS_NODES = ("vbp", "vbn", "vg")
CLAMP_OHMS = 100


def warm_state(setup, folder, vtune, temp=None):
    """The bias lines and the pump's up reference once settled, from the detector alone."""
    params = {"tstop": f"{WARM_STOP:.4g}", "vtune0": f"{vtune:.4f}"}
    result = spice.run(WARM_DECK, f"{folder}/warm", setup, params, temp, timeout=1800)
    missing = [name for name in WARM_NODES if f"warm_{name}" not in result.figures]
    if missing:
        raise spice.SimulationError(f"{result.folder}: no settled value for {', '.join(missing)}")
    return {name: result.figures[f"warm_{name}"] for name in WARM_NODES}


def clamp_lines(state, vdd, prefix, until, names=None):
    """Lines clamped through CLAMP_OHMS to their settled values, scaled with the supply as it
    ramps, and let go at `until`. A prefix of "" leaves the node names as they are."""
    lines = ["* bias lines clamped to their settled values until the run is up"]
    for name in names or WARM_NODES:
        node = f"{prefix}.{WARM_NODES[name]}" if prefix else WARM_NODES[name]
        lines.append(f"bclamp_{name} {node} 0 i=(1-rising(time-{until:.4g}))"
                     f"*(v({node})-{state[name] / vdd:.6f}*v(vdd))/{CLAMP_OHMS}")
    return lines
