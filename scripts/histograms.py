"""Draws the histograms of |H| of the full and the reduced net on common bins, one PNG a table."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_table(path):
    lines = path.read_text().split("\n")
    if lines[0].split() != ["full", "reduced"]:
        raise SystemExit(f"{path}:1: expected the header 'full reduced'")
    full, reduced = [], []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise SystemExit(f"{path}:{number}: expected two numbers")
        try:
            full.append(float(words[0]))
            reduced.append(float(words[1]))
        except ValueError:
            raise SystemExit(f"{path}:{number}: not a number")
    if len(full) < 2:
        raise SystemExit(f"{path}: fewer than two samples")
    return full, reduced


def draw(path, output_folder):
    full, reduced = read_table(path)
    low = min(full + reduced)
    high = max(full + reduced)
    if high == low:
        high = low + abs(low) * 1e-9 + 1e-300
    bins = [low + (high - low) * k / 30 for k in range(31)]

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.hist(full, bins=bins, histtype="stepfilled", alpha=0.4, label="full net")
    axes.hist(reduced, bins=bins, histtype="step", linewidth=1.5, label="reduced model")
    axes.set_xlabel("|H| at 1 MHz")
    axes.set_ylabel("samples")
    axes.set_title(path.stem.removeprefix("h_"), fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    target = output_folder / (path.stem + ".png")
    figure.savefig(target)
    plt.close(figure)
    print(f"histogram = {target}")


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: histograms.py OUTPUT_FOLDER TABLE...")
    output_folder = pathlib.Path(sys.argv[1])
    output_folder.mkdir(parents=True, exist_ok=True)
    for name in sys.argv[2:]:
        draw(pathlib.Path(name), output_folder)


if __name__ == "__main__":
    main()
