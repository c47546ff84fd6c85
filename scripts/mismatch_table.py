# ============================================================================
# mismatch_table.py
# Ratio spread of each mismatch group, as CSV
# ============================================================================
# Reads the master-to-section ratio of every sample of the mismatch bench from
# the runs of `make mismatch-contributors` and prints each run's sigma/mean
# beside the whole (the first run, every device's mismatch drawn), then the
# root sum of squares of the groups. sigma is the sample standard deviation
# (n - 1), as the sign-off command takes it. A sample without a ratio fails.
#
#   mismatch_table.py --samples N --command TEXT --core TEXT RUNDIR WHOLE GROUP...
import argparse
import math
import re
import sys
from pathlib import Path

RATIO = re.compile(r"^ratio = ([-+0-9.eE]+)\s*$", re.M)
SAMPLE = re.compile(r"^tt_sample_(\d+)$")


def ratio(log):
    """The ratio that one sample's log prints, once."""
    if not log.is_file():
        raise ValueError(f"{log}: no log")
    found = RATIO.findall(log.read_text(errors="replace"))
    if len(found) != 1:
        raise ValueError(f"{log}: {len(found)} ratios printed, not one")
    value = float(found[0])
    if not 0.1 < value < 10:
        raise ValueError(f"{log}: ratio {value} is no frequency ratio")
    return value


def ratios(run, samples):
    """The ratios of samples 1 to N of one run of the bench at tt."""
    folder = run / "spec" / "mismatch"
    if not folder.is_dir():
        raise ValueError(f"{run}: no mismatch runs")
    found = sorted(int(m[1]) for m in (SAMPLE.match(p.name) for p in folder.iterdir()) if m)
    if found != list(range(1, samples + 1)):
        raise ValueError(f"{run}: samples {found}, not 1 to {samples}")
    return [ratio(folder / f"tt_sample_{k}" / "run.log") for k in found]


def spread(values):
    """Mean and sigma/mean, sigma with n - 1."""
    if len(values) < 2:
        raise ValueError("sigma needs two samples or more")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, sigma / mean


def table(rundir, whole, groups, samples):
    rows = []
    mean, rel = spread(ratios(rundir / whole, samples))
    rows.append((whole, mean, rel))
    for group in groups:
        mean_g, rel_g = spread(ratios(rundir / group, samples))
        rows.append((group, mean_g, rel_g))
    rss = math.sqrt(sum(r[2] ** 2 for r in rows[1:]))
    return rows, rss


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--core", required=True)
    parser.add_argument("rundir", type=Path)
    parser.add_argument("whole")
    parser.add_argument("groups", nargs="+")
    args = parser.parse_args(argv)
    try:
        rows, rss = table(args.rundir, args.whole, args.groups, args.samples)
    except ValueError as error:
        raise SystemExit(f"mismatch table: {error}")
    whole = rows[0][2]
    print(f"# made by {args.command} (scripts/mismatch_table.py), {args.samples} samples at tt, "
          f"{args.core}")
    print("run,mismatch drawn in,samples,mean ratio,sigma/mean %,share of the whole's variance %")
    for name, mean, rel in rows:
        drawn = "every device" if name == args.whole else name
        print(f"{name},{drawn},{args.samples},{mean:.5f},{100 * rel:.3f},{100 * (rel / whole) ** 2:.1f}")
    print(f"rss of groups,{'+'.join(args.groups)},{args.samples},,{100 * rss:.3f},"
          f"{100 * (rss / whole) ** 2:.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
