# ---------------------------------------------------------------------------
# plot_margin.py  read margin over the eight ripple phases
# ---------------------------------------------------------------------------
"""Reads the margins.dat record of every read-bench run under a sign-off
run folder and plots the worst margin of each datum at each ripple phase
and corner. Usage: python3 doc/plot_margin.py RUN_FOLDER [PNG]

RUN_FOLDER is the folder that holds read/CORNER_sample_N (for example
build/signoff/gamet/spec). Each record line is the cycle, the group, 1 for
a stored 1 and the signed margin in volts, less the die's offset.
"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import stimulus  # noqa: E402

PNG = "doc/gamet_margin_phases.png"
CORNERS = ("tt", "ss", "ff", "sf", "fs")


class RecordError(Exception):
    pass


def read_record(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if data.shape[0] == 0 or data.shape[1] != 4:
        raise RecordError(f"{path}: expected 4 columns, got {data.shape}")
    return data


def worst_by_phase(records):
    """Worst margin in mV of each datum at each phase over all records."""
    worst = np.full((2, stimulus.RIPPLE_PHASES), np.inf)
    for data in records:
        for cycle, _, one, margin in data:
            read = int(cycle) - stimulus.RIPPLE_FIRST_CYCLE
            if not 0 <= read < stimulus.RIPPLE_READS:
                raise RecordError(f"cycle {int(cycle)} is not a ripple read")
            datum = int(round(one))
            if datum not in (0, 1) or datum != read % 2:
                raise RecordError(f"cycle {int(cycle)} holds the wrong datum")
            phase = read // 2
            worst[datum, phase] = min(worst[datum, phase], margin * 1e3)
    if np.isinf(worst).any():
        raise RecordError("a phase or datum has no read")
    return worst


def corner_records(folder, corner):
    paths = sorted(pathlib.Path(folder, "read").glob(f"{corner}_sample_*/margins.dat"))
    if not paths:
        paths = sorted(pathlib.Path(folder, "read").glob(f"{corner}/margins.dat"))
    if not paths:
        raise RecordError(f"no read record for {corner} under {folder}")
    return [read_record(path) for path in paths]


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    png = argv[2] if len(argv) == 3 else PNG
    try:
        worst = {corner: worst_by_phase(corner_records(argv[1], corner)) for corner in CORNERS}
    except RecordError as error:
        print(f"plot_margin: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    phases = np.arange(stimulus.RIPPLE_PHASES) * stimulus.RIPPLE_PERIOD / stimulus.RIPPLE_PHASES
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        line, = axes.plot(phases * 1e9, worst[corner][0], marker="o", label=f"{corner}, stored 0")
        axes.plot(phases * 1e9, worst[corner][1], marker="s", linestyle="--",
                  color=line.get_color(), label=f"{corner}, stored 1")
    axes.axhline(60, color="black", linewidth=1)
    axes.set_xlabel("ripple phase against the precharge (ns)")
    axes.set_ylabel("worst margin less offset (mV)")
    axes.set_ylim(0, 1000)
    axes.legend(fontsize=6, ncol=5, loc="lower center")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
