#!/usr/bin/env python3
# DCO helper check
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import dco_lib  # noqa: E402
import ngspice_run  # noqa: E402
from ngspice_run import say  # noqa: E402

TARGET_HZ = 1.05e9


def main():
    # find the code nearest the target
    band, fine, frequency = dco_lib.nearest_code(TARGET_HZ)
    say(f"dco_lib: band {band}, fine {fine} gives {frequency / 1e9:.5f} GHz")

    # check it against a fresh batch run and a ring state
    found, _ = dco_lib.frequencies([(band, fine), (band, min(fine + 1, 127))], name="dco_check")
    state, state_frequency = dco_lib.ring_state(band, fine)
    say("dco_lib: " + dco_lib.ic_line(state).strip())

    print(f"search_error_ppm = {(frequency - TARGET_HZ) / TARGET_HZ * 1e6:.1f}")
    print(f"repeat_error_ppm = {(found[(band, fine)] - frequency) / frequency * 1e6:.1f}")
    print(f"state_error_ppm = {(state_frequency - frequency) / frequency * 1e6:.1f}")
    print(f"lsb_mhz = {(found[(band, min(fine + 1, 127))] - found[(band, fine)]) / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice_run.SimulationFailed, RuntimeError) as error:
        say(f"dco_lib: {error}")
        sys.exit(1)
