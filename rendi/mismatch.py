# ---------------------------------------------------------------------------
# mismatch.py  statistics of the channel over mismatch samples
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np

from rendi.measure import MeasureError

RESIDUAL_LIMIT = 2.0
FIGURE = re.compile(r"^(\w+) = (\S+)")
ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\) = (\S+)")


def read_figures(path):
    """Figures that a post script printed as 'name = value'."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        found = FIGURE.match(line)
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise MeasureError(f"{path}: unreadable value in '{line}'") from None
    return figures


def collect(folder):
    """Per corner, the figures of each sample run (None where the run gave none) and the CPU seconds."""
    runs = sorted(Path(folder).glob("*_sample_*"))
    if not runs:
        raise MeasureError(f"{folder}: no sample runs")
    corners = {}
    for run in runs:
        corner, index = run.name.rsplit("_sample_", 1)
        entry = corners.setdefault(corner, {"samples": {}, "cpu_s": 0.0})
        post = run / "post.log"
        figures = read_figures(post) if post.is_file() else {}
        entry["samples"][int(index)] = figures if "residual_signed_pct" in figures else None
        log = run / "run.log"
        if log.is_file():
            for found in ANALYSIS_TIME.finditer(log.read_text()):
                entry["cpu_s"] += float(found.group(1))
    return corners


def summary(samples):
    """Statistics of the signed residual and of the spread before trim over the samples that ran."""
    ran = {index: figures for index, figures in samples.items() if figures is not None}
    if len(ran) < 2:
        raise MeasureError(f"{len(ran)} samples gave a residual; statistics need 2")
    residual = np.array([figures["residual_signed_pct"] for figures in ran.values()])
    untrimmed = np.array([figures["untrimmed_signed_pct"] for figures in ran.values()])
    magnitude = np.abs(residual)
    return {
        "samples": len(samples),
        "no_result": sorted(index for index, figures in samples.items() if figures is None),
        "over_limit": sorted(index for index, figures in ran.items()
                             if abs(figures["residual_signed_pct"]) > RESIDUAL_LIMIT),
        "mean": float(np.mean(residual)),
        "sigma": float(np.std(residual, ddof=1)),
        "worst": float(residual[np.argmax(magnitude)]),
        "magnitude_3sigma": float(np.mean(magnitude) + 3 * np.std(magnitude, ddof=1)),
        "untrimmed_mean": float(np.mean(untrimmed)),
        "untrimmed_sigma": float(np.std(untrimmed, ddof=1)),
        "untrimmed_low": float(np.min(untrimmed)),
        "untrimmed_high": float(np.max(untrimmed)),
        "codes": sorted({int(figures["code"]) for figures in ran.values()}),
    }


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m rendi.mismatch RUN_FOLDER (the bench's folder under spec/)")
    try:
        corners = collect(argv[1])
        print(f"{'corner':8} {'runs':>4} {'mean %':>8} {'sigma %':>8} {'worst %':>8} {'|r|+3s %':>9} "
              f"{'untrimmed %':>20} {'codes':>8} {'cpu s':>7}  failures")
        for corner, entry in corners.items():
            result = summary(entry["samples"])
            failures = [f"sample {index}: no result" for index in result["no_result"]]
            failures += [f"sample {index}: over {RESIDUAL_LIMIT}%" for index in result["over_limit"]]
            print(f"{corner:8} {result['samples']:4d} {result['mean']:8.3f} {result['sigma']:8.3f} "
                  f"{result['worst']:8.3f} {result['magnitude_3sigma']:9.3f} "
                  f"{result['untrimmed_mean']:6.2f} +- {result['untrimmed_sigma']:4.2f} "
                  f"({result['untrimmed_low']:.2f} to {result['untrimmed_high']:.2f}) "
                  f"{min(result['codes'])}-{max(result['codes'])} {entry['cpu_s']:7.0f}  "
                  f"{', '.join(failures) or 'none'}")
    except MeasureError as error:
        sys.exit(f"mismatch: {error}")


if __name__ == "__main__":
    main(sys.argv)
