# DCO band map and start-up helpers
import math
import re
from pathlib import Path

import ngspice_run

BANDS = 32
FINES = 128
BAND_BITS = 5
FINE_BITS = 7
RING_NODES = ["stage1_p", "stage1_n", "stage2_p", "stage2_n", "ckv_p", "ckv_n"]
PORT_NODES = ("ckv_p", "ckv_n")
BIAS_NODES = ("pmir", "bsrc", "ntail", "nfine", "vmid")

# Frequency guesses that size each transient; the slowest sits below the ss map and the fastest above the ff map
SLOWEST_TOP_HZ = 1.1e9
FASTEST_TOP_HZ = 2.4e9
BANK_RATIO = 2.9


def _has_cell(name):
    netlist = Path(ngspice_run.corner()["netlist"]).read_text(errors="replace")
    return re.search(rf"(?im)^\s*\.subckt\s+{name}\b", netlist) is not None


def real_loads():
    """Which next stages load the outputs as transistors, rather than as bench capacitors."""
    return {"prescaler": _has_cell("vettra_prescaler"), "dcc": _has_cell("vettra_dcc")}


def fixture(instance="xdco"):
    """Bias, DCO, next stages and code sources, with every code bit at 0."""
    lines = [
        "Vdd vdd 0 {vdd}",
        "Vdd_dco vdd_dco 0 {vdd}",
        "Vpd pd 0 0",
        "Xbias vdd 0 pd nbias pbias vettra_bias",
        "Ven en_src 0 {vdd}",
        "Ren en_src en 1k",
    ]
    ports = []
    for bit in range(BAND_BITS):
        lines += [f"Vband{bit} band{bit}_src 0 0", f"Rband{bit} band{bit}_src band{bit} 1k"]
        ports.append(f"band{bit}")
    for bit in range(FINE_BITS):
        lines += [f"Vfine{bit} fine{bit}_src 0 0", f"Rfine{bit} fine{bit}_src fine{bit} 1k"]
        ports.append(f"fine{bit}")
    lines.append(f"{instance} vdd_dco 0 en nbias {' '.join(ports)} ckv_p ckv_n vettra_dco")

    # next stages, or labelled stand-ins until they exist
    loads = real_loads()
    if loads["prescaler"]:
        lines += ["Vrst rst 0 0", "Vmc mc 0 0",
                  "Xpre vdd 0 en rst nbias ckv_p ckv_n mc ckp vettra_prescaler",
                  "Cwire_ckp ckp 0 10f"]
    else:
        lines += ["Cbench_prescaler_p ckv_p 0 15f", "Cbench_prescaler_n ckv_n 0 15f"]
    if loads["dcc"]:
        lines += ["Xdcc vdd 0 en nbias ckv_p ckv_n ckc ckc vettra_dcc",
                  "Cwire_ckc ckc 0 10f"]
    else:
        lines += ["Cbench_dcc_p ckv_p 0 15f", "Cbench_dcc_n ckv_n 0 15f"]
    lines += ["Cwire_ckv_p ckv_p 0 10f", "Cwire_ckv_n ckv_n 0 10f"]
    return "\n".join(lines) + "\n"


def kick(state=None, instance="xdco"):
    """Initial conditions that start the ring: a steady-state snapshot, or a plain differential kick."""
    if state is None:
        vdd = ngspice_run.corner()["vdd"]
        state = {f"{instance}.stage1_p": 0.0, f"{instance}.stage1_n": vdd,
                 f"{instance}.stage2_p": vdd, f"{instance}.stage2_n": 0.0}
    return ic_line(state)


def state_nodes():
    """Ring nodes first, then every other inner node of the DCO.

    The bias mirrors of the fine DAC hold about 20 pF and take about 1 us to
    settle, so a larger deck must start them at their running voltages too."""
    netlist = Path(ngspice_run.corner()["netlist"]).read_text(errors="replace")
    body = re.search(r"(?ims)^\s*\.subckt\s+vettra_dco\b(.*?)^\s*\.ends", netlist)
    if body is None:
        raise ngspice_run.SimulationFailed("vettra_dco is not in the netlist")
    lines = [line.split("$")[0].split() for line in body[1].splitlines()]
    ports = set(lines[0])
    inner = set()
    for words in lines[1:]:
        if not words or words[0].startswith("*") or words[0].startswith("+"):
            continue
        kind = words[0][0].lower()
        if kind == "x":
            for word in words[1:]:
                if "=" in word or word.lower().startswith("sky130"):
                    break
                inner.add(word)
        elif kind in "rc":
            inner.update(words[1:3])
    inner -= ports | {"0"}
    return RING_NODES + sorted(inner - set(RING_NODES))


def code_lines(band, fine):
    """Control lines that set the code sources."""
    if not (0 <= band < BANDS and 0 <= fine < FINES):
        raise ValueError(f"code out of range: band {band}, fine {fine}")
    vdd = ngspice_run.corner()["vdd"]
    lines = [f"alter vband{bit} dc = {vdd if band >> bit & 1 else 0:g}" for bit in range(BAND_BITS)]
    lines += [f"alter vfine{bit} dc = {vdd if fine >> bit & 1 else 0:g}" for bit in range(FINE_BITS)]
    return lines


def transient(band, cycles):
    """Largest step and stop time for one band: 50 steps a cycle at its fastest, enough cycles at its slowest."""
    share = band / (BANDS - 1)
    fastest = FASTEST_TOP_HZ / (1 + (BANK_RATIO - 1) * 0.6 * share)
    slowest = SLOWEST_TOP_HZ / (1 + (BANK_RATIO - 1) * share)
    return 1 / fastest / 50, (cycles + 4.5) / slowest


def _name(prefix, band, fine):
    return f"{prefix}_{band}_{fine}"


def frequencies(points, name="dco_freq", cycles=2, folder=None, detail=(), state=None):
    """{(band, fine): Hz} for every point, from one ngspice run (two without a state).

    Each point restarts the ring from the same kick, skips three cycles and
    averages the period over the next cycles. The restart is a snapshot of
    steady oscillation (ring_state at band 0, run first unless given),
    because the floating midpoints of the bank take about ten cycles to
    settle from a plain kick. Points run band by band, fine
    codes downwards, so each transient can be sized from the period just
    measured. Points in detail also get the swing, common mode and supply
    current of the DCO, returned as {"detail": {(band, fine): {...}}}."""
    if state is None:
        state, _ = ring_state(0, 64, name=f"{name}_start", folder=folder)
    points = sorted({tuple(point) for point in points}, key=lambda point: (point[0], -point[1]))
    control = ["set num_threads=1", "save v(ckv_p) v(ckv_n) i(vdd_dco)"]
    previous = None
    for band, fine in points:
        control += code_lines(band, fine)

        # size the run from the last period when the band is the same or the next one
        if previous is not None and band - previous <= 1:
            control += ["let step = $period / 52", f"let stop = $period * {cycles + 3.5} * 1.2"]
        else:
            step, stop = transient(band, cycles)
            control += [f"let step = {step:.4g}", f"let stop = {stop:.4g}"]
        previous = band

        label = _name("f", band, fine)
        control += [
            "tran $&step $&stop 0 $&step",
            "let vd = v(ckv_p) - v(ckv_n)",
            "meas tran t_first when vd=0 rise=4",
            f"meas tran t_last when vd=0 rise={4 + cycles}",
            f"let {label} = {cycles} / (t_last - t_first)",
            f"echo \"{label} = $&{label}\"",
            f"let measured = (t_last - t_first) / {cycles}",
            "set period = $&measured",
        ]
        if (band, fine) in detail:
            window = "from=$&t_first to=$&t_last"
            for key, kind, vector in (("hi", "max", "v(ckv_p)"), ("lo", "min", "v(ckv_p)"),
                                      ("hin", "max", "v(ckv_n)"), ("lon", "min", "v(ckv_n)"),
                                      ("cm", "avg", "v(ckv_p)"), ("cmn", "avg", "v(ckv_n)"),
                                      ("idd", "avg", "i(vdd_dco)")):
                name_here = _name(key, band, fine)
                control += [f"meas tran {name_here} {kind} {vector} {window}", f"echo \"{name_here} = $&{name_here}\""]
        control.append("destroy all")
    body = fixture() + kick(state) + ".control\n" + "\n".join(control) + "\n.endc\n"
    values = ngspice_run.run(name, body, folder=folder)

    found = {}
    for band, fine in points:
        value = values.get(_name("f", band, fine))
        if value is None or not math.isfinite(value) or value <= 0:
            raise ngspice_run.SimulationFailed(f"no frequency at band {band}, fine {fine}")
        found[(band, fine)] = value
    extra = {}
    for band, fine in detail:
        keys = ("hi", "lo", "hin", "lon", "cm", "cmn", "idd")
        got = {key: values.get(_name(key, band, fine)) for key in keys}
        if any(value is None or not math.isfinite(value) for value in got.values()):
            raise ngspice_run.SimulationFailed(f"missing swing or current at band {band}, fine {fine}")
        extra[(band, fine)] = {
            "high_v": min(got["hi"], got["hin"]),
            "low_v": max(got["lo"], got["lon"]),
            "cm_v": (got["cm"] + got["cmn"]) / 2,
            "current_ma": -got["idd"] * 1e3,
        }
    return found, {"detail": extra}


def nearest_code(target_hz, name="dco_search", folder=None, limit=14):
    """(band, fine, Hz) nearest the target: band bisection at fine 64, then fine bisection.

    Higher codes of either kind lower the frequency for band and raise it for fine.
    At most limit single-point runs are made."""
    runs = 0
    state, _ = ring_state(0, 64, name=f"{name}_start", folder=folder)

    def measure(band, fine):
        nonlocal runs
        runs += 1
        if runs > limit:
            raise RuntimeError(f"code search gave up after {limit} runs")
        found, _ = frequencies([(band, fine)], name=f"{name}_{runs}", folder=folder, state=state)
        return found[(band, fine)]

    # band bisection: a higher band is slower
    low, high = 0, BANDS - 1
    seen = {}
    while low < high:
        middle = (low + high) // 2
        seen[middle] = measure(middle, 64)
        if seen[middle] > target_hz:
            low = middle + 1
        else:
            high = middle
    band = low
    if band not in seen:
        seen[band] = measure(band, 64)
    if band > 0 and seen[band] < target_hz:
        faster = band - 1
        if faster not in seen:
            seen[faster] = measure(faster, 64)
        if abs(seen[faster] - target_hz) < abs(seen[band] - target_hz):
            band = faster

    # fine bisection: a higher fine code is faster
    low, high = 0, FINES - 1
    best = (64, seen[band])
    while low <= high:
        fine = (low + high) // 2
        frequency = measure(band, fine) if fine != 64 else seen[band]
        if abs(frequency - target_hz) < abs(best[1] - target_hz):
            best = (fine, frequency)
        if frequency < target_hz:
            low = fine + 1
        else:
            high = fine - 1
    return band, best[0], best[1]


def ring_state(band, fine, instance="xdco", name="dco_state", folder=None, cycles=10, start=None):
    """Node voltages of the DCO at a rising zero crossing of ckv_p - ckv_n in steady oscillation.

    Returns ({"xdco.stage1_p": volts, ...}, Hz). The last stage drives the
    ports, so its nodes carry the outer names ckv_p and ckv_n. The ring nodes come first,
    then the bank midpoints and the ring's rails, so that an .ic line made
    from it (ic_line) starts a larger deck without the slow settling of a
    plain kick."""
    step, stop = transient(band, cycles)
    nodes = state_nodes()
    names = [node if node in PORT_NODES else f"{instance}.{node}" for node in nodes]
    probes = " ".join(f"v({name})" for name in names)
    control = ["set num_threads=1", f"save v(ckv_p) v(ckv_n) {probes}"]
    control += code_lines(band, fine)
    control += [
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        "let vd = v(ckv_p) - v(ckv_n)",
        f"meas tran t_first when vd=0 rise={cycles - 2}",
        f"meas tran t_last when vd=0 rise={cycles}",
        "let state_f = 2 / (t_last - t_first)",
        "echo \"state_f = $&state_f\"",
    ]
    # Bias mirrors hold their operating point in steady oscillation, but the
    # start-up kick moves them for a few hundred ns, so take them at time 0.
    for index, (node, name) in enumerate(zip(nodes, names)):
        instant = "0" if node in BIAS_NODES else "$&t_last"
        control += [f"meas tran state_{index} find v({name}) at={instant}",
                    f"echo \"state_{index} = $&state_{index}\""]
    body = fixture(instance) + kick(start, instance) + ".control\n" + "\n".join(control) + "\n.endc\n"
    values = ngspice_run.run(name, body, folder=folder)
    state = {}
    for index, name in enumerate(names):
        value = values.get(f"state_{index}")
        if value is None or not math.isfinite(value):
            raise ngspice_run.SimulationFailed(f"no voltage for {name}")
        state[name] = value
    frequency = values.get("state_f")
    if frequency is None or not frequency > 0:
        raise ngspice_run.SimulationFailed("no frequency in the state run")
    return state, frequency


def ic_line(state):
    """An .ic line from ring_state's voltages."""
    return ".ic " + " ".join(f"v({node})={value:.4f}" for node, value in state.items()) + "\n"
