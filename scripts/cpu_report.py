# CPU time by bench
import re
import sys
from pathlib import Path

CPU = re.compile(r"^\s*cpu_min\s*=\s*([0-9.eE+-]+)\s*$", re.M)


def main(folder):
    runs = sorted(Path(folder).glob("spec/*/*/command.log"))
    if not runs:
        print(f"cpu_report: no bench runs under {folder}", file=sys.stderr)
        return 1
    total, missing = 0.0, 0
    print(f"{'bench':<12} {'run':<24} {'CPU min':>8}")
    for log in runs:
        bench, point = log.parts[-3], log.parts[-2]
        found = CPU.findall(log.read_text(errors="replace"))
        if found:
            minutes = float(found[-1])
            total += minutes
            print(f"{bench:<12} {point:<24} {minutes:>8.2f}")
        else:
            missing += 1
            print(f"{bench:<12} {point:<24} {'none':>8}  (the run printed no CPU time)")
    print(f"{'total':<37} {total:>8.2f}  over {len(runs)} runs, {missing} without a CPU time")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/vettra"))
