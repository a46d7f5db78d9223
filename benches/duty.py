# Vettra duty bench
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_lib  # noqa: E402
import ngspice_run  # noqa: E402

STEPS_PER_CYCLE = 50
RAW_NS = 10.0
SETTLE_NS = 58.0
WINDOW = 8
SETTLED_PCT = 0.4
SETTLE_BAND_PCT = 0.5
TARGETS_HZ = (1.00e9, 1.10e9)
MAP_BANDS = (0, 16, 31)
STAND_IN_HZ = 1.10e9
STAND_IN_DUTIES = (0.45, 0.55)


class MeasurementFailed(RuntimeError):
    pass


def crossings(time, volts, level):
    """Times where volts crosses level, by linear interpolation, and whether each one rises."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise MeasurementFailed("waveform is empty or its columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise MeasurementFailed("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasurementFailed("waveform time does not increase")
    above = volts > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index]), above[index + 1]


def cycle_duties(time, volts, level, start, stop):
    """Start, duty (%) and period of each whole cycle, rising edge to rising edge, within start..stop."""
    edges, rising = crossings(time, volts, level)
    keep = (edges >= start) & (edges <= stop)
    edges, rising = edges[keep], rising[keep]
    if len(edges) and not rising[0]:
        edges, rising = edges[1:], rising[1:]
    if len(edges) < 3:
        raise MeasurementFailed(f"fewer than one whole cycle between {start:.3g} s and {stop:.3g} s")
    count = (len(edges) - 1) // 2
    rises = edges[0:2 * count + 1:2]
    falls = edges[1:2 * count:2]
    periods = np.diff(rises)
    return rises[:-1], 100.0 * (falls - rises[:-1]) / periods, periods


def window_duty(time, volts, level, stop, cycles):
    """Mean duty (%) and period over the last whole cycles that end by stop."""
    _, duties, periods = cycle_duties(time, volts, level, 0.0, stop)
    if len(duties) < cycles:
        raise MeasurementFailed(f"only {len(duties)} whole cycles before {stop:.3g} s, {cycles} needed")
    return float(np.mean(duties[-cycles:])), float(np.mean(periods[-cycles:]))


def worst(duties):
    """The duty furthest from 50 %."""
    values = list(duties)
    if not values or not all(np.isfinite(values)):
        raise MeasurementFailed("no duty to judge")
    return max(values, key=lambda duty: abs(duty - 50.0))


def settling_time(starts, duties, final, enable, band):
    """Time from enable after which every cycle stays within band of final."""
    outside = np.nonzero(np.abs(duties - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] + 1 >= len(starts):
        raise MeasurementFailed("duty never settles within the run")
    return float(starts[outside[-1] + 1] - enable)


def read_table(path, columns):
    """Time and the value columns of an ngspice wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementFailed(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasurementFailed(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def has_cell(name):
    netlist = Path(ngspice_run.corner()["netlist"]).read_text(errors="replace")
    return re.search(rf"(?im)^\s*\.subckt\s+{name}\b", netlist) is not None


def bias_lines():
    if has_cell("vettra_bias"):
        return ["Vbias vdd_bias 0 {vdd}", "Vpd pd 0 0", "Xbias vdd_bias 0 pd nbias pbias vettra_bias"]

    # stand-in for vettra_bias until it exists
    return ["Vbias vdd_bias 0 {vdd}", "Ibench_bias vdd_bias nbias 20u",
            "XMbench_bias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58"]


def load_lines():
    """Output buffer into the serializer's clock pins and wire, the flip-flops on their own supply."""
    lines = ["Vbuf vdd_buf 0 {vdd}", "Vload vdd_load 0 {vdd}",
             "Xbuf vdd_buf 0 ckc ck_tx vettra_outbuf",
             "Cwire_ck_tx ck_tx 0 100f"]
    for index in range(16):
        lines.append(f"Xserializer{index} ck_tx 0 0 0 vdd_load vdd_load q{index} sky130_fd_sc_hd__dfxtp_1")
    return lines


def dcc_lines(enable):
    vdd = ngspice_run.corner()["vdd"]
    return ["Vdcc vdd_dcc 0 {vdd}",
            f"Ven en 0 pwl(0 0 {enable:.6g} 0 {enable + 100e-12:.6g} {vdd:g})",
            "Xdcc vdd_dcc 0 en nbias ckv_p ckv_n ck_tx ckc vettra_dcc",
            "Cwire_ckv_p ckv_p 0 10f", "Cwire_ckv_n ckv_n 0 10f"]


def stand_in_lines(frequency, duty):
    """Differential pulse pair, 0.4 V to 1.4 V, 80 ps edges through 200 ohm."""
    period = 1.0 / frequency
    width = duty * period - 80e-12
    return [f"Vsource_p source_p 0 pulse(0.4 1.4 0.2n 80p 80p {width:.6g} {period:.6g})",
            f"Vsource_n source_n 0 pulse(1.4 0.4 0.2n 80p 80p {width:.6g} {period:.6g})",
            "Rsource_p source_p ckv_p 200", "Rsource_n source_n ckv_n 200"]


def dco_lines():
    """The shared DCO fixture without bias and corrector, and the prescaler's load on ckv."""
    fixture = dco_lib.fixture("Xdco", enable="en_dco", next_stages="prescaler", bias=False, wires=False)
    return fixture.splitlines() + [dco_lib.kick(instance="xdco").strip()]


def pick_bands(targets):
    """Band at fine 64 nearest each target, from a coarse map with the period interpolated between bands."""
    found, _ = dco_lib.frequencies([(band, 64) for band in MAP_BANDS], name="duty_map")
    periods = np.array([1.0 / found[(band, 64)] for band in MAP_BANDS])
    if np.any(np.diff(periods) <= 0):
        raise MeasurementFailed("DCO period does not rise with the band code")
    ngspice_run.say("duty: DCO map at fine 64: " + ", ".join(
        f"band {band} {1e-9 / period:.3f} GHz" for band, period in zip(MAP_BANDS, periods)))
    chosen = []
    for target in targets:
        if not periods[0] <= 1.0 / target <= periods[-1]:
            raise MeasurementFailed(f"{target / 1e9:.2f} GHz lies outside the DCO's map at fine 64")
        chosen.append(int(round(float(np.interp(1.0 / target, periods, MAP_BANDS)))))
    return chosen


def transient_lines(label, period, stop):
    """Control lines for one transient, its supply currents and its waveform file."""
    step = period / STEPS_PER_CYCLE
    start = stop - WINDOW * period
    return [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
            f"meas tran dcc_amps avg i(Vdcc) from={start:.6g} to={stop:.6g}",
            f"meas tran buf_amps avg i(Vbuf) from={start:.6g} to={stop:.6g}",
            f"echo \"{label}_dcc_amps = $&dcc_amps\"",
            f"echo \"{label}_buf_amps = $&buf_amps\"",
            f"wrdata {label}.txt v(ck_tx) v(xdcc.vctl)",
            "destroy all"]


def analyse(label, values, period, stop, enable):
    """Raw and corrected duty, settling time and currents of one transient."""
    for key in ("dcc_amps", "buf_amps"):
        value = values.get(f"{label}_{key}")
        if value is None or not np.isfinite(value):
            raise MeasurementFailed(f"{label}: {key} missing")
    time, (clock, control) = read_table(Path(ngspice_run.corner()["dir"]) / f"{label}.txt", 2)

    # duty at vdd/2 before and after enable
    level = ngspice_run.corner()["vdd"] / 2
    raw, _ = window_duty(time, clock, level, enable, WINDOW)
    corrected, corrected_period = window_duty(time, clock, level, stop, WINDOW)
    before, _ = window_duty(time, clock, level, stop - WINDOW * period, WINDOW)
    if abs(corrected - before) > SETTLED_PCT:
        raise MeasurementFailed(f"{label}: duty still moving, {before:.2f} % then {corrected:.2f} %")
    starts, duties, _ = cycle_duties(time, clock, level, enable, stop)
    settle = settling_time(starts, duties, corrected, enable, SETTLE_BAND_PCT)

    result = {"raw": raw, "corrected": corrected}
    ngspice_run.say(f"duty: {label}: {1e-9 / corrected_period:.3f} GHz, raw {raw:.2f} %, corrected {corrected:.2f} %, "
                    f"within {SETTLE_BAND_PCT} % {settle * 1e9:.1f} ns after enable, vctl {control[-1]:.3f} V, "
                    f"DCC {-values[f'{label}_dcc_amps'] * 1e6:.0f} uA, outbuf {-values[f'{label}_buf_amps'] * 1e6:.0f} uA")
    return result


def session(name, source, runs):
    """One ngspice run with a transient for each (label, period, control lines before it)."""
    enable = RAW_NS * 1e-9
    stop = enable + SETTLE_NS * 1e-9
    control = ["set num_threads=1"]
    for label, period, setup in runs:
        control += setup + transient_lines(label, period, stop)
    body = "\n".join(bias_lines() + source + dcc_lines(enable) + load_lines())
    body += "\n.options method=trap\n.control\n" + "\n".join(control) + "\n.endc\n"
    values = ngspice_run.run(name, body, standard_cells=True)
    ngspice_run.say(f"duty: {name} done, ngspice CPU so far {child_cpu():.1f} s")
    return [analyse(label, values, period, stop, enable) for label, period, _ in runs]


def child_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def mismatch_sample():
    header = Path(ngspice_run.corner()["header"]).read_text(errors="replace")
    return re.search(r"(?im)^\s*\.param\s+MC_MM_SWITCH\s*=\s*1\b", header) is not None


def main():
    results = []
    targets = TARGETS_HZ

    # A mismatch sample runs 1.10 GHz alone to stay within a minute of CPU.
    if mismatch_sample():
        targets = TARGETS_HZ[-1:]
        ngspice_run.say("duty: mismatch sample, so 1.10 GHz only")

    if has_cell("vettra_dco"):
        bands = pick_bands(targets)
        ngspice_run.say(f"duty: DCO map done, ngspice CPU so far {child_cpu():.1f} s")
        runs = [(f"dco_band{band}", 1.0 / target, dco_lib.code_lines(band, 64))
                for band, target in zip(bands, targets)]
        ngspice_run.say("duty: driven by the transistor DCO at bands " + ", ".join(map(str, bands)) + ", fine 64")
        results += session("duty_dco", dco_lines(), runs)
    else:
        for duty in STAND_IN_DUTIES:
            label = f"stand_in_{round(duty * 100)}"
            ngspice_run.say(f"duty: pulse pair at {STAND_IN_HZ / 1e9:.2f} GHz with {duty:.0%} duty "
                            "(stand-in for the DCO)")
            results += session(label, stand_in_lines(STAND_IN_HZ, duty), [(label, 1.0 / STAND_IN_HZ, [])])

    ngspice_run.say(f"duty: ngspice CPU {child_cpu():.1f} s")
    print(f"duty_pct = {worst(result['corrected'] for result in results):.3f}")
    print(f"raw_pct = {worst(result['raw'] for result in results):.3f}")
    print(f"cpu_min = {ngspice_run.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice_run.SimulationFailed, MeasurementFailed) as error:
        ngspice_run.say(f"duty: {error}")
        sys.exit(1)
