# Vettra loop bench
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_lib  # noqa: E402
import loop_measure as measure  # noqa: E402
import ngspice_run  # noqa: E402
import tdc_lib  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
REF_HZ = 50e6
REF_PERIOD = 1 / REF_HZ
RATIOS = (20, 21, 22)
STEP_LSB = 8
RUN_S = 1.5e-6
POWER_WINDOW_S = 0.5e-6
KPG_TARGET = 0.215
KI_SHIFT = 5
LOAD_FLOPS = 16
LOAD_WIRE_F = 100e-15
STEP_S = 25e-12
PRESET_PASSES = 3
FREQUENCY_WINDOW_S = 25e-9
ERROR_BITS = [f"err{bit}" for bit in range(6, -1, -1)]

# Reference edges: rst_n rises at 2 ns, the logic releases the divider on the
# third rising reference edge, and the fourth edge is the first one measured.
FIRST_EDGE_S = 5e-9
EDGE_S = 200e-12
RELEASE_EDGE = 3
MEASURED_EDGE = 4


def ratio():
    text = os.environ.get("VETTRA_N", "22")
    if not text.isdigit() or int(text) not in RATIOS:
        raise SystemExit(f"loop: N = {text} is not one of {RATIOS}")
    return int(text)


def gains(g):
    """M and E of KP = M 2^-E nearest KPG_TARGET / G, with M 16..31 and E 1..7."""
    wanted = KPG_TARGET / g
    choices = [(abs(m * 2.0 ** -e - wanted), m, e) for m in range(16, 32) for e in range(1, 8)]
    _, mant, exp = min(choices)
    return mant, exp


def loop_gain(gain_hz, frequency, tau):
    """G, the TDC LSBs of phase that one fine LSB moves in one reference cycle."""
    return gain_hz * REF_PERIOD / (frequency * tau)


def presets(n, band, fine, gain_hz, frequency, tau):
    mant, exp = gains(loop_gain(gain_hz, frequency, tau))
    return {"Ratio": n - 20, "BandPreset": band, "FinePreset": fine, "IntPreset": fine,
            "KpMant": mant, "KpExp": exp, "KiShift": KI_SHIFT}


def deck_gain(passes, fallback):
    """K from the last two passes of the whole deck, or the fallback when they can't give it.

    A step across a major carry of the binary DAC can read far off, so a
    figure outside a third to three times the fallback is not taken."""
    if len(passes) < 2 or passes[-1][0] == passes[-2][0]:
        return fallback
    (fine_a, ring_a), (fine_b, ring_b) = passes[-2:]
    gain = (ring_b - ring_a) / (fine_b - fine_a)
    return gain if fallback / 3 < gain < fallback * 3 else fallback


def build_logic(folder, settings):
    overrides = [f"-G{name}={value}" for name, value in settings.items()]
    ngspice_run.say(f"loop: building the logic with {' '.join(overrides)}")
    subprocess.run(["bash", str(ROOT / "scripts/build_cosim.sh"), str(folder), *overrides], check=True,
                   stdout=sys.stderr)
    library = folder / "vettra_cosim.so"
    if not library.is_file():
        raise ngspice_run.SimulationFailed(f"no library at {library}")
    return library


def reference_pwl(vdd, shift, stop):
    """Reference pulses with 200 ps edges; edges from the measured one on move by shift."""
    points = [(0.0, 0.0)]
    edge = 0
    while True:
        rise = FIRST_EDGE_S + edge * REF_PERIOD + (shift if edge + 1 >= MEASURED_EDGE else 0.0)
        if rise > stop:
            break
        fall = rise + REF_PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE_S, vdd), (fall, vdd), (fall + EDGE_S, 0.0)]
        edge += 1
    return "pwl(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")"


def serializer_load():
    """Switched capacitance of the serializer's 16 clock pins, from one rising edge.

    The loop deck loads ck_tx with this capacitance in place of the 16 flip-flops,
    which would add a third to the cost of every time step. The duty bench keeps
    the flip-flops themselves.
    """
    flops = "\n".join(f"Xpin{index} pins 0 0 0 vload vload q{index} sky130_fd_sc_hd__dfxtp_1"
                      for index in range(LOAD_FLOPS))
    period = 1 / (RATIOS[-1] * REF_HZ)
    body = f"""
Vload vload 0 {{vdd}}
Vclock pins 0 pulse(0 {{vdd}} 0.2n 80p 80p {period / 2 - 80e-12:.4e} {period:.4e})
{flops}
.control
set num_threads=1
tran 5p {0.2e-9 + 3 * period:.4e}
meas tran charge integ i(vclock) from={0.2e-9 + 2 * period:.4e} to={0.2e-9 + 2.5 * period:.4e}
echo "pin_charge = $&charge"
.endc
"""
    values = ngspice_run.run("serializer_load", body, standard_cells=True)
    charge = values.get("pin_charge")
    if charge is None or not charge < 0:
        raise ngspice_run.SimulationFailed(f"no charge into the clock pins ({charge})")
    return -charge / ngspice_run.corner()["vdd"]


def top_node(node):
    """The DCO's outputs are top-level nets of vettra_top; its inner nodes keep their path."""
    instance, _, name = node.rpartition(".")
    return name if name in ("ckv_p", "ckv_n") else node


def deck(library, load, state, shift, stop, saved, table):
    ic = " ".join(f"v(xtop.{top_node(node)})={value:.4f}" for node, value in state.items())
    return f"""
.include {ROOT}/spice/vettra_top.spice

* logic and its bridges
.model vettra_adc adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p)
.model vettra_cosim d_cosim(simulation="{library}" delay=0.5n)
.model vettra_dac dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 t_rise=100p t_fall=100p)
.model vettra_or d_or(rise_delay=1p fall_delay=1p)

* supplies
Vdd vdd 0 {{vdd}}

* reference through 50 ohm, reset released before the first edge
Vref ref_src 0 {reference_pwl(ngspice_run.corner()["vdd"], shift, stop)}
Rref ref_src ref_in 50
Vrst rst_n 0 pwl(0 0 2n 0 2.2n {{vdd}})
Vpor por 0 pwl(0 {{vdd}} 1n {{vdd}} 1.1n 0)

Xtop vdd 0 ref_in rst_n por ck_tx lock {' '.join(ERROR_BITS)} vettra_top

* serializer load, its 16 clock pins and wire
Cserializer_pins ck_tx 0 {load:.4e}
Cwire_ck_tx ck_tx 0 {LOAD_WIRE_F:.4e}

.ic {ic}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* XSPICE cuts trtol to 1 when it sees A devices, which doubles the time
* points. The bridges here only clock the logic, so the default 7 stays.
set xtrtol=7
option klu bypass=1
save {' '.join(saved)}
tran {STEP_S:.3g} {stop:.4g} 0 {STEP_S:.3g}
wrdata {table} {' '.join(saved)}
.endc
"""


def first_pair(table, vdd):
    """Times of the measured reference edge and of the first divider edge, at vdd/2."""
    time = table["time"]
    reference = measure.crossings(time, table["v(xtop.ckr)"], vdd / 2)
    divider = measure.crossings(time, table["v(xtop.ckd)"], vdd / 2)
    if len(reference) < MEASURED_EDGE or len(divider) < 1:
        raise measure.MeasurementError(
            f"{len(reference)} reference edges and {len(divider)} divider edges, too few for the first pair")
    return reference[MEASURED_EDGE - 1], divider[0]


def main():
    here = ngspice_run.corner()
    vdd = here["vdd"]
    folder = Path(here["dir"])
    n = ratio()
    target = n * REF_HZ
    ngspice_run.say(f"loop: corner {here['corner']}, N = {n}, target {target / 1e9:.3f} GHz")

    # find the preset code and the fine gain
    band, fine, frequency = dco_lib.nearest_code(target, folder=folder / "dco")
    lower, upper = max(fine - 8, 0), min(fine + 8, dco_lib.FINES - 1)
    span, _ = dco_lib.frequencies([(band, lower), (band, upper)], name="dco_gain", folder=folder / "dco")
    gain_hz = (span[(band, upper)] - span[(band, lower)]) / (upper - lower)
    if not gain_hz > 0:
        raise ngspice_run.SimulationFailed(f"fine gain {gain_hz:.4g} Hz per LSB is not positive")
    state, _ = dco_lib.ring_state(band, fine, folder=folder / "dco")
    ngspice_run.say(f"loop: band {band}, fine {fine}, {frequency / 1e9:.4f} GHz, K {gain_hz / 1e6:.3f} MHz")

    tau = tdc_lib.tau(folder=folder / "tdc")
    load = serializer_load()
    ngspice_run.say(f"loop: tau {tau * 1e12:.1f} ps, serializer clock pins {load * 1e15:.1f} fF")

    # Correct the fine code in the whole deck, where the ring runs a little
    # slower than alone, and take K from two passes there when they differ.
    # The filter first acts after the probe's end, so the gains don't move the
    # first divider edge.
    probe_stop = FIRST_EDGE_S + (MEASURED_EDGE - 1) * REF_PERIOD + 6e-9
    saved = ["v(xtop.ckr)", "v(xtop.ckd)", "v(xtop.ckv_p)", "v(xtop.ckv_n)"]
    passes = []
    for attempt in range(1, PRESET_PASSES + 1):
        library = build_logic(folder / "cosim", presets(n, band, fine, gain_hz, frequency, tau))
        ngspice_run.run("loop_first_edge", deck(library, load, state, 0.0, probe_stop, saved, "first_edge.txt"),
                        folder=folder)
        table = measure.read_table(folder / "first_edge.txt", saved)
        ring = measure.frequency(table["time"], table["v(xtop.ckv_p)"] - table["v(xtop.ckv_n)"],
                                 probe_stop - FREQUENCY_WINDOW_S, probe_stop)
        ngspice_run.say(f"loop: pass {attempt} at fine {fine}: the ring runs at {ring / 1e9:.5f} GHz in the whole deck")
        passes.append((fine, ring))
        gain_hz = deck_gain(passes, gain_hz)
        step = round((target - ring) / gain_hz)
        if step == 0 or not 0 <= fine + step < dco_lib.FINES or attempt == PRESET_PASSES:
            break
        fine += step
        state, _ = dco_lib.ring_state(band, fine, folder=folder / "dco")

    settings = presets(n, band, fine, gain_hz, ring, tau)
    library = build_logic(folder / "cosim", settings)
    g = loop_gain(gain_hz, ring, tau)

    reference, divider = first_pair(table, vdd)
    shift = divider - STEP_LSB * tau - reference
    ngspice_run.say(f"loop: first divider edge {(divider - reference) * 1e9:.3f} ns after its reference edge; "
                    f"later reference edges move by {shift * 1e9:.3f} ns")

    # run the whole loop
    saved = ["v(xtop.ckr)", "v(xtop.ckd)", "v(lock)", *[f"v({bit})" for bit in ERROR_BITS],
             *[f"v(xtop.fine{bit})" for bit in range(7)], "i(vdd)", "v(vdd)"]
    ngspice_run.say(f"loop: running {RUN_S * 1e6:.1f} us on transistors")
    ngspice_run.run("loop", deck(library, load, state, shift, RUN_S, saved, "loop.txt"),
                    folder=folder, timeout=3 * 3600)
    table = measure.read_table(folder / "loop.txt", saved)

    reference, divider = first_pair(table, vdd)
    first_lsb = (divider - reference) / tau
    edges, flag, error = measure.lock_record(table, vdd, "v(xtop.ckr)", "v(lock)", [f"v({bit})" for bit in ERROR_BITS])
    locked = measure.locked(flag, error)
    rises = np.nonzero(np.diff(flag) == 1)[0]
    lock_us = edges[rises[-1] + 1] * 1e6 if len(rises) else float("nan")
    power = measure.mean_power_mw(table["time"], table["v(vdd)"], table["i(vdd)"], POWER_WINDOW_S)
    ngspice_run.say("loop: e by reference cycle: " + " ".join(str(value) for value in error))

    print(f"locked = {locked}")
    print(f"power_mw = {power:.4f}")
    print(f"first_error_lsb = {first_lsb:.3f}")
    print(f"first_e = {error[MEASURED_EDGE]}")
    if np.isfinite(lock_us):
        print(f"lock_flag_us = {lock_us:.4f}")
    print(f"tau_ps = {tau * 1e12:.3f}")
    print(f"serializer_pins_ff = {load * 1e15:.2f}")
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine}")
    print(f"ring_ghz = {ring / 1e9:.5f}")
    print(f"fine_gain_mhz = {gain_hz / 1e6:.4f}")
    print(f"loop_gain_g = {g:.4f}")
    print(f"kp_mant = {settings['KpMant']}")
    print(f"kp_exp = {settings['KpExp']}")
    print(f"cpu_min = {ngspice_run.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice_run.SimulationFailed, measure.MeasurementError, subprocess.CalledProcessError,
            RuntimeError) as error:
        print(f"loop: {error}", file=sys.stderr)
        print(f"cpu_min = {ngspice_run.cpu_minutes():.2f}")
        sys.exit(1)
