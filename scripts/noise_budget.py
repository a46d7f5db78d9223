# Vettra noise budget, which generates doc/phase_noise.png
import json
import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import dco_noise  # noqa: E402
import jitter  # noqa: E402
import model_lib  # noqa: E402

CONFIG = "signoff/vettra.toml"
BENCH = "model"
CORNER = "tt"
OUT = "build/budget"
PLOT = ROOT / "doc" / "phase_noise.png"
LOW_HZ = 10e3
HIGH_HZ = 25e6
GRID_LOW_HZ = 10e3
GRID_POINTS = 4000
AGREEMENT = 0.20
FINE_LIMIT_PS = 4.0
REFERENCE_EDGES = ("reference_s", "tdc_start_s")
DIVIDER_EDGES = ("prescaler_s", "retime_s", "tdc_stop_s")
NUMBERS = ("carrier_hz", "ref_hz", "ratio", "tau_s", "fine_hz_per_lsb", "effective_g", "kp", "ki",
           "old_share", "jitter_ps")
DECADES = ((10e3, 100e3), (100e3, 1e6), (1e6, 10e6), (10e6, 25e6))

DCO_CAUSE = "the model's generator departs from the DCO's estimated spectrum, or its loop gain from the trimmed G"
CAUSES = {
    "fine_quantization": "the sigma-delta's error in lock is tonal instead of white and shaped once",
    "tdc_quantization": "the TDC error in lock sits in a limit cycle over few codes instead of being white "
                        "tau^2 / 12",
}
EDGE_CAUSE = "the edge jitter reaches the model at another point than the linear loop assumes"


class BudgetError(RuntimeError):
    pass


def say(message):
    print(f"budget: {message}", file=sys.stderr, flush=True)


# model run

def run_model(out=OUT):
    """Run the model bench at tt into out; its output goes to stderr."""
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--out", str(out)]
    say("running " + " ".join(command))
    started = time.time()
    result = subprocess.run(command, cwd=ROOT, stdout=sys.stderr, stderr=sys.stderr)
    if result.returncode:
        say(f"signoff sim exited with {result.returncode}; the budget goes on only if the run left noise.json")
    return started


def find_noise(out, started):
    """noise.json of the run folder under out, written after started."""
    found = sorted(Path(out).glob(f"spec/{BENCH}/**/noise.json"))
    if not found:
        raise BudgetError(f"the model run left no noise.json under {out}/spec/{BENCH}")
    if len(found) > 1:
        raise BudgetError(f"{len(found)} noise.json files under {out}: " + ", ".join(map(str, found)))
    if found[0].stat().st_mtime < started:
        raise BudgetError(f"{found[0]} is older than this run")
    return found[0]


def number(data, key, where="noise.json"):
    value = data.get(key) if isinstance(data, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BudgetError(f"{where} has no number {key}: {value!r}")
    return float(value)


def read_noise(path):
    """The model run's noise.json, checked key by key."""
    try:
        noise = json.loads(Path(path).read_text())
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise BudgetError(f"{path} is not JSON: {error}") from None
    return check_noise(noise, path)


def check_noise(noise, path="noise.json"):
    """The loop figures, sources and model spectrum of a noise dict, each checked."""
    if not isinstance(noise, dict):
        raise BudgetError(f"{path} holds no object")

    # check the loop figures
    values = {key: number(noise, key) for key in NUMBERS}
    wrong = [key for key in NUMBERS if key not in ("ki", "old_share") and values[key] <= 0]
    wrong += ["ki"] if values["ki"] < 0 else []
    wrong += ["old_share"] if not 0 <= values["old_share"] <= 1 else []
    if wrong:
        raise BudgetError(f"{path}: {', '.join(wrong)} out of range")
    if values["ref_hz"] != model_lib.REF_HZ:
        raise BudgetError(f"{path}: ref_hz {values['ref_hz']:g} is not the loop's {model_lib.REF_HZ:g}")
    if abs(values["carrier_hz"] / (values["ratio"] * values["ref_hz"]) - 1) > 0.01:
        raise BudgetError(f"{path}: carrier {values['carrier_hz']:g} Hz is not N = {values['ratio']:g} "
                          "times the reference")

    # check the sources
    dco = dco_spectrum(noise.get("dco"), path)
    edges = {key: number(noise.get("edges"), key, "noise.json edges") for key in REFERENCE_EDGES + DIVIDER_EDGES}
    if min(edges.values()) < 0:
        raise BudgetError(f"{path}: an edge's jitter is negative")

    # check the model's spectrum
    spectrum = noise.get("model_psd")
    try:
        frequency = np.asarray(spectrum["frequency_hz"], dtype=float)
        phase = np.asarray(spectrum["phase_rad2_per_hz"], dtype=float)
    except (TypeError, KeyError, ValueError):
        raise BudgetError(f"{path}: model_psd needs lists frequency_hz and phase_rad2_per_hz") from None
    if frequency.ndim != 1 or frequency.shape != phase.shape or len(frequency) < 2:
        raise BudgetError(f"{path}: model_psd lists are not one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(phase))) or np.any(np.diff(frequency) <= 0):
        raise BudgetError(f"{path}: model_psd holds NaN or unsorted frequencies")

    return dict(values, corner=noise.get("corner", "?"), dco=dco, edges=edges,
                model_frequency=frequency, model_phase=phase)


# transfer functions

def highpass(open_loop_gain):
    """|1 / (1 + L)|^2 scale for noise that enters at the DCO."""
    return np.abs(1 / (1 + np.asarray(open_loop_gain))) ** 2


def lowpass(open_loop_gain, ratio):
    """|N L / (1 + L)|^2 from the divider's phase to the output's phase."""
    gain = np.asarray(open_loop_gain)
    return np.abs(ratio * gain / (1 + gain)) ** 2


# free-running and input spectra

def dco_spectrum(dco, path="noise.json"):
    """The DCO estimate's frequency-noise spectrum by source, checked, as (frequency, {source: S_f})."""
    try:
        spectrum = dco["spectrum"]
        frequency = np.asarray(spectrum["frequency_hz"], dtype=float)
        sources = {name: np.asarray(psd, dtype=float) for name, psd in spectrum["frequency_noise_hz2"].items()}
    except (TypeError, KeyError, ValueError, AttributeError):
        raise BudgetError(f"{path}: dco needs a spectrum of frequency_hz and frequency_noise_hz2 by source") from None
    if frequency.ndim != 1 or len(frequency) < 2 or not sources:
        raise BudgetError(f"{path}: the DCO spectrum holds under two frequencies or no source")
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BudgetError(f"{path}: the DCO spectrum's frequencies must be positive and rise")
    for name, psd in sources.items():
        if psd.shape != frequency.shape or not np.all(np.isfinite(psd)) or np.any(psd < 0):
            raise BudgetError(f"{path}: the DCO source {name} is not one finite level at or above 0 a frequency")
    return frequency, sources


def dco_phase_psd(frequency, spectrum_hz, psd_hz2):
    """Free-running phase PSD (rad^2/Hz) of a frequency-noise PSD given at spectrum_hz.

    The estimate's points are joined by straight lines in log frequency and
    log level. A source at zero stays there, and a frequency outside the
    estimate's points fails."""
    frequency = np.asarray(frequency, dtype=float)
    floor = 1e-300
    try:
        level = dco_noise.log_interpolate(spectrum_hz, np.maximum(psd_hz2, floor), frequency)
    except dco_noise.EstimateFailed as error:
        raise BudgetError(f"DCO spectrum: {error}") from None
    return np.where(level <= floor * 1.001, 0.0, level) / frequency ** 2


def fine_phase_psd(frequency, hz_per_lsb, ref_hz):
    """Phase PSD (rad^2/Hz) of the fine code's rounding held for a reference cycle.

    The first-order sigma-delta leaves a white error of K^2 / 12 a cycle
    differenced once, so the one-sided frequency PSD is K^2 / (6 fr) times
    4 sin^2(pi f / fr), with the hold's sinc^2.
    """
    frequency = np.asarray(frequency, dtype=float)
    held = np.sinc(frequency / ref_hz) ** 2
    shaped = (2 * np.sin(math.pi * frequency / ref_hz)) ** 2
    return hz_per_lsb ** 2 / (6 * ref_hz) * shaped * held / frequency ** 2


def white_time_psd(rms_s, ref_hz):
    """One-sided PSD (s^2/Hz) of white time error rms_s a reference cycle."""
    return 2 * rms_s ** 2 / ref_hz


def tdc_time_psd(tau_s, ref_hz):
    """Time-error PSD (s^2/Hz) of a mid-rise quantizer of step tau, tau^2 / 12 a sample."""
    return white_time_psd(tau_s / math.sqrt(12), ref_hz)


def divider_phase_psd(time_psd, ref_hz):
    """Phase PSD (rad^2/Hz) at the divider of a time-error PSD at the reference rate."""
    return (2 * math.pi * ref_hz) ** 2 * time_psd


# budget

def grid():
    frequency = np.logspace(math.log10(GRID_LOW_HZ), math.log10(HIGH_HZ), GRID_POINTS)

    # pin the ends, which logspace misses by a rounding
    frequency[0], frequency[-1] = GRID_LOW_HZ, HIGH_HZ
    return frequency


def output_spectra(noise, frequency):
    """Output phase PSD (rad^2/Hz) of each source at frequency."""
    loop = model_lib.open_loop(frequency, noise["effective_g"], noise["kp"], noise["ki"], noise["old_share"])
    dco_side = highpass(loop)
    divider_side = lowpass(loop, noise["ratio"])
    ref_hz = noise["ref_hz"]
    dco = noise["dco"]

    # DCO sources through the high-pass
    spectrum_hz, sources = dco
    spectra = {"dco_" + name: dco_side * dco_phase_psd(frequency, spectrum_hz, psd) for name, psd in sources.items()}
    spectra["fine_quantization"] = dco_side * fine_phase_psd(frequency, noise["fine_hz_per_lsb"], ref_hz)

    # time errors at the TDC through the low-pass
    # A time error t at the TDC is a divider phase of 2 pi fr t, and the
    # low-pass multiplies the divider's phase by N to give the output's.
    spectra["tdc_quantization"] = divider_side * divider_phase_psd(tdc_time_psd(noise["tau_s"], ref_hz), ref_hz)
    for key in REFERENCE_EDGES + DIVIDER_EDGES:
        edge = divider_phase_psd(white_time_psd(noise["edges"][key], ref_hz), ref_hz)
        spectra["edge_" + key[:-2]] = divider_side * edge
    return spectra


def jitter_ps(frequency, phase, carrier_hz, low_hz=LOW_HZ, high_hz=HIGH_HZ):
    """Rms jitter (ps) of an output phase PSD over the band."""
    return 1e12 * jitter.rms_jitter_s(frequency, phase / (2 * math.pi * carrier_hz) ** 2, low_hz, high_hz)


def budget_table(noise, frequency=None):
    """Jitter (ps) of each source and their root sum of squares, with the spectra."""
    frequency = grid() if frequency is None else frequency
    spectra = output_spectra(noise, frequency)
    table = {name: jitter_ps(frequency, phase, noise["carrier_hz"]) for name, phase in spectra.items()}
    table["total"] = math.sqrt(sum(value ** 2 for value in table.values()))
    return table, spectra


def hertz(value):
    return f"{value / 1e6:g} MHz" if value >= 1e6 else f"{value / 1e3:g} kHz"


def likely_cause(noise, frequency, spectra):
    """A sentence on where the model and the budget part, and why that may be."""
    total = sum(spectra.values())
    model_frequency, model_phase = noise["model_frequency"], noise["model_phase"]
    worst = None
    for low, high in DECADES:
        if low < model_frequency[0] or high > model_frequency[-1]:
            continue
        budget = jitter_ps(frequency, total, noise["carrier_hz"], low, high) ** 2
        model = jitter_ps(model_frequency, model_phase, noise["carrier_hz"], low, high) ** 2
        if worst is None or abs(model - budget) > abs(worst[2] - worst[3]):
            worst = (low, high, model, budget)
    if worst is None:
        return "the model's spectrum does not span a whole decade of the band, so the cause cannot be placed"

    # name the budget's largest source in that decade
    low, high, model, budget = worst
    shares = {name: jitter_ps(frequency, phase, noise["carrier_hz"], low, high) for name, phase in spectra.items()}
    leader = max(shares, key=shares.get)
    side = "more" if model > budget else "less"
    return (f"between {hertz(low)} and {hertz(high)} the model holds {abs(model - budget):.2f} ps^2 {side} than "
            f"the budget, where {leader} leads the budget, so likely {CAUSES.get(leader, EDGE_CAUSE)}")


def compare(total_ps, model_ps):
    """Ratio of the budget to the model's jitter, and whether they agree."""
    ratio = total_ps / model_ps
    return ratio, abs(ratio - 1) <= AGREEMENT


# plot

def log_average(frequency, psd, per_decade=20):
    """Mean PSD in bins of equal width in log frequency, for drawing a raw periodogram."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    bins = np.floor(np.log10(frequency) * per_decade).astype(int)
    centres, means = [], []
    for index in np.unique(bins):
        inside = bins == index
        centres.append(math.exp(np.mean(np.log(frequency[inside]))))
        means.append(float(np.mean(psd[inside])))
    return np.array(centres), np.array(means)


def draw(frequency, spectra, noise, path=PLOT):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # group the edges into two sides
    shown = {name: phase for name, phase in spectra.items() if not name.startswith("edge_")}
    shown["reference edges"] = sum(spectra["edge_" + key[:-2]] for key in REFERENCE_EDGES)
    shown["divider edges"] = sum(spectra["edge_" + key[:-2]] for key in DIVIDER_EDGES)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, phase in shown.items():
        axes.semilogx(frequency, jitter.ssb_dbc(phase), linewidth=1, label=name.replace("_", " "))
    axes.semilogx(frequency, jitter.ssb_dbc(sum(spectra.values())), color="black", linewidth=2, label="budget total")
    model_frequency, model_phase = log_average(noise["model_frequency"], noise["model_phase"])
    inside = (model_frequency >= GRID_LOW_HZ) & (model_frequency <= HIGH_HZ)
    axes.semilogx(model_frequency[inside], jitter.ssb_dbc(model_phase[inside]), color="0.4", linestyle="--",
                  linewidth=1.5, label="model, measured")
    axes.set_xlim(GRID_LOW_HZ, HIGH_HZ)
    axes.set_ylim(-170, -60)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Vettra phase noise at {noise['corner']}, {noise['carrier_hz'] / 1e9:.2f} GHz")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def report(noise, path=PLOT):
    """Print the budget beside the model's jitter and draw the plot; returns the ratio."""
    frequency = grid()
    say("quantization is taken as white, tau^2 / 12 a sample, and the sigma-delta's K^2 / 12 a cycle as "
        "differenced once, so those rows are estimates")
    table, spectra = budget_table(noise, frequency)
    for name, value in table.items():
        print(f"{name}_ps = {value:.3f}")
    print(f"model_jitter_ps = {noise['jitter_ps']:.3f}")
    ratio, agree = compare(table["total"], noise["jitter_ps"])
    print(f"budget_to_model = {ratio:.3f}")
    if table["fine_quantization"] > FINE_LIMIT_PS:
        say(f"fine-code quantization is {table['fine_quantization']:.2f} ps, above {FINE_LIMIT_PS:g} ps")
    if agree:
        say(f"budget and model agree within {AGREEMENT:.0%} ({(ratio - 1) * 100:+.1f} %)")
    else:
        say(f"budget and model differ by {(ratio - 1) * 100:+.1f} % (more than {AGREEMENT:.0%}): "
            + likely_cause(noise, frequency, spectra))

    # draw the spectra
    say(f"drawing {path}")
    draw(frequency, spectra, noise, path)
    return ratio


def main():
    # find matplotlib before the model run, which takes minutes
    try:
        import matplotlib  # noqa: F401
    except ImportError as error:
        say(f"{error}; make budget installs matplotlib into build/python")
        return 1

    try:
        started = run_model()
        path = find_noise(ROOT / OUT, started)
        say(f"reading {path}")
        noise = read_noise(path)
        say(f"corner {noise['corner']}, G {noise['effective_g']:.4f}, KP {noise['kp']:.4f}, KI {noise['ki']:.5f}, "
            f"share {noise['old_share']:.3f}")
        report(noise)
    except (BudgetError, model_lib.ModelError, ValueError, OSError) as error:
        say(str(error))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
