"""Statistics of a mismatch run: the calibrated code and the worst stage error of each
sample, read from the ngspice logs of the start-up or mismatch bench."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

FIGURES = ("code", "ic1", "ic2", "ic3", "ic4", "ic_error_pct")
MEASURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
TARGET = 5e-3


def read_log(text):
    """The bench's figures from one ngspice log; each must be there exactly once."""
    found = {}
    for name, value in MEASURE.findall(text):
        if name in FIGURES:
            if name in found:
                raise ValueError(f"{name} is measured twice in one log")
            found[name] = float(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the log (failed or missing measure)")
    if found["code"] != round(found["code"]) or not 0 <= found["code"] <= 63:
        raise ValueError(f"code {found['code']} is not a 6-bit code")
    return found


def statistics(samples):
    """Mean, standard deviation and worst of the worst stage error, mean plus three
    deviations, the codes, and each stage's own error spread, over {label: figures}."""
    if len(samples) < 2:
        raise ValueError("a mismatch run needs at least two samples")
    labels = list(samples)
    errors = np.array([samples[label]["ic_error_pct"] for label in labels])
    stages = np.array([[samples[label][f"ic{k}"] for k in range(1, 5)] for label in labels])
    stage_pct = (stages / TARGET - 1) * 100
    codes = [int(samples[label]["code"]) for label in labels]
    worst = int(np.argmax(errors))
    mean, deviation = errors.mean(), errors.std(ddof=1)
    return {
        "samples": len(labels),
        "error_mean_pct": mean,
        "error_sigma_pct": deviation,
        "error_worst_pct": errors[worst],
        "worst_sample": labels[worst],
        "error_mean_3sigma_pct": mean + 3 * deviation,
        "stage_sigma_pct": stage_pct.std(ddof=1),
        "stage_mean_pct": stage_pct.mean(),
        "code_min": min(codes),
        "code_max": max(codes),
        "codes": codes,
    }


def sample_key(path):
    numbers = re.findall(r"\d+", Path(path).parent.name)
    return (int(numbers[-1]) if numbers else -1, str(path))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("logs", nargs="+", help="ngspice logs, one a sample, named by their folders")
    args = parser.parse_args(argv)
    samples = {}
    for path in sorted(args.logs, key=sample_key):
        samples[Path(path).parent.name] = read_log(Path(path).read_text())
    for label, found in samples.items():
        print(f"{label}: code {int(found['code'])}, worst stage {found['ic_error_pct']:.3f} %")
    result = statistics(samples)
    for name, value in result.items():
        if name == "codes":
            print(f"codes: {' '.join(str(code) for code in value)}")
        elif name == "worst_sample":
            print(f"worst sample: {value}")
        else:
            print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    sys.exit(main())
