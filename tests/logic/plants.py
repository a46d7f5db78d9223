# Vettra logic bench plants
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import model_lib  # noqa: E402

BANDS = 32
CODES = model_lib.MAP_CODES
MIDDLE = 64
REF_PERIOD = model_lib.REF_PERIOD
AUX_UNIT_CODES = 16
FINE_BAND_HZ = 1.05e9
LOCK_STAGES = 8
REQUIRED = ("top_ghz", "bottom_ghz", "gain_per_lsb", "g", "prescaler_spare", "lag_ns", "slow_ns", "settle_share",
            "refbuf_delay_ns", "pend_rise_ns", "pend_delay_ns", "lead_delay_ns", "prescaler_delay_ns",
            "cold_start", "wake_start")


class PlantError(ValueError):
    pass


def load(path):
    """{name: plant figures}, each plant merged over its corner and the common figures."""
    try:
        data = json.loads(Path(path).read_text())
        common, corners, plants = data["common"], data["corners"], data["plants"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PlantError(f"cannot read the plants in {path}: {error}") from None
    found = {}
    for name, own in plants.items():
        if own.get("corner") not in corners:
            raise PlantError(f"plant {name} names no known corner")
        plant = {**common, **corners[own["corner"]], **own}
        missing = [key for key in REQUIRED if key not in plant]
        if missing:
            raise PlantError(f"plant {name} lacks " + ", ".join(missing))
        found[name] = plant
    if not found:
        raise PlantError(f"no plant in {path}")
    return found


def middles(plant):
    """Fine-64 frequency of each band, geometric from the two end codes."""
    top, bottom, gain = plant["top_ghz"] * 1e9, plant["bottom_ghz"] * 1e9, plant["gain_per_lsb"]
    if not (top > bottom > 0 and 0 < gain < 1 / 127):
        raise PlantError(f"map figures out of order: top {top}, bottom {bottom}, gain {gain}")
    first = top / (1 + (127 - MIDDLE) * gain)
    last = bottom / (1 - MIDDLE * gain)
    if not first > last:
        raise PlantError("band 0 must be faster than band 31 at fine 64")
    ratio = (last / first) ** (1 / (BANDS - 1))
    return [first * ratio ** band for band in range(BANDS)]


def tau_s(plant):
    """TDC stage delay that gives the plant's G, with G = (K / f) T_ref / tau."""
    if not plant["g"] > 0:
        raise PlantError(f"G must be positive: {plant['g']}")
    return plant["gain_per_lsb"] * REF_PERIOD / plant["g"]


def start(figures):
    times = [value * 1e-9 for value in figures["times_ns"]]
    return {"dead_s": figures["dead_ns"] * 1e-9, "times_s": times, "ratios": list(figures["ratios"]),
            "tail_s": figures["tail_ns"] * 1e-9}


def blocks(plant):
    """Block figures in the form that model_lib.fit_source takes.

    The fine DAC is binary and the map is linear in the fine code, so K / f
    at fine 64 is the plant's gain_per_lsb in every band. The aux unit is 16
    fine LSBs. The TDC's bins are tau wide on both sides, its flip sits eight
    stages behind the reference buffer's delay, as the fixed delay of its
    reference path puts it, and its dither steps are a quarter stage each."""
    bands = middles(plant)
    gain = plant["gain_per_lsb"]
    fine_band = min(range(BANDS), key=lambda band: abs(bands[band] - FINE_BAND_HZ))
    unit = gain * bands[fine_band]
    tau = tau_s(plant)
    found = {
        "map": {(band, code, 8): hz * (1 + gain * (code - MIDDLE)) for band, hz in enumerate(bands) for code in CODES},
        "fine_band": fine_band,
        "fine_bits_hz": [unit * 2 ** bit for bit in range(7)],
        "aux_unit_hz": AUX_UNIT_CODES * unit,
        "tau_s": tau,
        "flip_s": plant["refbuf_delay_ns"] * 1e-9 + LOCK_STAGES * tau,
        "lead_edges_s": [tau * k for k in range(1, model_lib.TAPS + 1)],
        "lag_edges_s": [tau * k for k in range(1, model_lib.TAPS + 1)],
        "dither_delays_s": [tau * state / 4 for state in range(4)],
        "refbuf_delay_s": plant["refbuf_delay_ns"] * 1e-9,
        "pend_rise_s": plant["pend_rise_ns"] * 1e-9,
        "pend_delay_s": plant["pend_delay_ns"] * 1e-9,
        "lead_delay_s": plant["lead_delay_ns"] * 1e-9,
        "prescaler_delay_s": plant["prescaler_delay_ns"] * 1e-9,
        "lag_s": plant["lag_ns"] * 1e-9,
        "slow_s": plant["slow_ns"] * 1e-9,
        "settle_share": plant["settle_share"],
        "cold_start": start(plant["cold_start"]),
        "wake_start": start(plant["wake_start"]),
    }

    found["lock_offset_s"] = model_lib.lock_offset(found)

    # a typed top stands; otherwise the map's fastest code with the spare
    if "prescaler_top_ghz" in plant:
        found["prescaler_top_hz"] = plant["prescaler_top_ghz"] * 1e9
    else:
        found["prescaler_top_hz"] = model_lib.map_top_hz(found) * plant["prescaler_spare"]
    return found


def code_hz(plant_blocks, band, fine, aux=8, scale=1.0):
    return model_lib.code_hz(plant_blocks, band, fine, aux, scale)


def scale_for(plant_blocks, target_hz, band, fine):
    """Map scale that puts one code of one band on the target."""
    return target_hz / code_hz(plant_blocks, band, fine)


def band_step(plant_blocks, target_hz):
    """Ratio of the two fine-64 frequencies that bracket the target."""
    table = model_lib.band_table(plant_blocks)
    for faster, slower in zip(range(BANDS - 1), range(1, BANDS)):
        if table[faster][1] >= target_hz > table[slower][1]:
            return table[faster][1] / table[slower][1]
    raise PlantError(f"no two bands bracket {target_hz / 1e9:.4f} GHz at fine 64")


def gap_scale(plant_blocks, target_hz):
    """Map scale that puts the target in the middle of the gap between two bands.

    The gap lies between the top of the slower band (fine 127) and the
    bottom of the faster one (fine 0), next to the target at fine 64. It
    fails where the fine span covers a band step, so no gap exists."""
    table = model_lib.band_table(plant_blocks)
    slower = min(range(1, BANDS), key=lambda band: abs(table[band][1] - target_hz))
    low, high = table[slower][2], table[slower - 1][0]
    if not high > low:
        raise PlantError(f"bands {slower - 1} and {slower} overlap, so no gap")
    return target_hz / math.sqrt(low * high)


def write_fit(plant, path):
    text = model_lib.fit_source(blocks(plant))
    Path(path).write_text(text)
    return path
