"""Settled bias lines from the detector alone, bankdrv's operating point, and the clamps that
start a run on them."""

from convclock import spice

WARM_DECK = "bench/loop_warm.sp"
WARM_STOP = 1.2e-6  # pu within 5 mV of its end by 0.78 us at ss (bench/loop_warm.sp)
WARM_NODES = {"vbp": "xbias.vbp", "vbn": "xbias.vbn", "vg": "xbias.vg", "ib_cp": "ib_cp",
              "ib_bleed": "ib_bleed", "pu": "xcp.pu"}
BIAS_NODES = ("vbp", "vbn", "vg")
CLAMP_OHMS = 100

# bankdrv at the loop's band with slow high: its unit gates, slope reference, levels and
# sense nodes, named as they sit below the top level
BANK_DECK = "bench/loop_bank.sp"
UNITS = 15
BANK_NODES = {f"u{k}": f"u{k}" for k in range(UNITS)}
BANK_NODES.update({name: f"xbank.{name}"
                   for name in ("nbias", "pbias", "fl", "vgb", "ta", "vt", "pt")})
BANK_NODES.update({f"r{k}": f"xbank.r{k}" for k in range(UNITS)})


def warm_state(setup, folder, vtune, temp=None):
    """The bias lines and the pump's up reference once settled, from the detector alone."""
    params = {"tstop": f"{WARM_STOP:.4g}", "vtune0": f"{vtune:.4f}"}
    result = spice.run(WARM_DECK, f"{folder}/warm", setup, params, temp, timeout=1800)
    missing = [name for name in WARM_NODES if f"warm_{name}" not in result.figures]
    if missing:
        raise spice.SimulationError(f"{result.folder}: no settled value for {', '.join(missing)}")
    return {name: result.figures[f"warm_{name}"] for name in WARM_NODES}


def bank_figures(result, band, vdd):
    """bankdrv's node levels and supply from its operating point. Every unit gate must sit
    within 10 % of vdd of the rail that the band asks for (unit k high when band > k)."""
    names = [f"bank_{name}" for name in BANK_NODES] + ["bank_supply_ua"]
    missing = [name for name in names if name not in result.figures]
    if missing:
        raise spice.SimulationError(f"{result.folder}: no {', '.join(missing)}")
    state = {name: result.figures[f"bank_{name}"] for name in BANK_NODES}
    for unit in range(UNITS):
        want = vdd if band > unit else 0.0
        level = state[f"u{unit}"]
        if abs(level - want) > 0.1 * vdd:
            raise spice.SimulationError(f"{result.folder}: unit {unit} at {level:.3f} V, "
                                        f"band {band} asks for {want:g} V")
    supply = result.figures["bank_supply_ua"]
    if not supply > 0:
        raise spice.SimulationError(f"{result.folder}: bankdrv draws {supply:g} uA")
    return state, supply


def bank_state(setup, folder, band):
    """bankdrv's operating point at the band with slow high, as the logic holds it in lock."""
    result = spice.run(BANK_DECK, f"{folder}/bank", setup, {"band": band}, timeout=600)
    return bank_figures(result, band, setup.vdd)


def clamp_lines(state, vdd, prefix, until, names=None, nodes=WARM_NODES, title="bias lines"):
    """Lines clamped through CLAMP_OHMS to their settled values, scaled with the supply as it
    ramps, and let go at `until`. A prefix of "" leaves the node names as they are."""
    lines = [f"* {title} clamped to their settled values until the run is up"]
    for name in names or nodes:
        node = f"{prefix}.{nodes[name]}" if prefix else nodes[name]
        lines.append(f"bclamp_{name} {node} 0 i=(1-rising(time-{until:.4g}))"
                     f"*(v({node})-{state[name] / vdd:.6f}*v(vdd))/{CLAMP_OHMS}")
    return lines
