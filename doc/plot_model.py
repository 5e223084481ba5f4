# ---------------------------------------------------------------------------
# plot_model.py  datasheet plots from a model bench run
# ---------------------------------------------------------------------------
"""Usage: plot_model.py RUN_FOLDER [OUTPUT_FOLDER]

Reads sn_decay.csv and trim_dies.csv of one model bench run and writes
model_retention.png and model_trim.png, by default into the run folder.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_csv(path):
    if not path.exists():
        raise SystemExit(f"plot_model: {path} is missing")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size == 0:
        raise SystemExit(f"plot_model: {path} holds no rows")
    return np.atleast_1d(data)


def plot_retention(run, output):
    decay = read_csv(run / "sn_decay.csv")
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(decay["time_us"], decay["sn_v"], label="SN of the worst cell")
    axes.plot(decay["time_us"], decay["threshold_v"], "--", label="read threshold")
    axes.set_xlabel("time after the write (us)")
    axes.set_ylabel("V")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output / "model_retention.png", dpi=120)
    plt.close(figure)


def plot_trim(run, output):
    dies = read_csv(run / "trim_dies.csv")
    codes = np.arange(17) - 0.5
    figure, axes = plt.subplots(1, 3, figsize=(9, 3), sharey=True)
    for axis, name, title in zip(axes, ("h0", "l1", "code"),
                                 ("search A, h0", "search B, l1", "trimmed code")):
        axis.hist(dies[name], bins=codes)
        axis.set_title(title)
        axis.set_xlabel("code")
        axis.set_xlim(-0.5, 15.5)
    axes[0].set_ylabel(f"dies of {dies.size}")
    figure.tight_layout()
    figure.savefig(output / "model_trim.png", dpi=120)
    plt.close(figure)


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    run = pathlib.Path(argv[1])
    output = pathlib.Path(argv[2]) if len(argv) == 3 else run
    output.mkdir(parents=True, exist_ok=True)
    plot_retention(run, output)
    plot_trim(run, output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
