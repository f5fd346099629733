import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .raw import RawFileError, read  # noqa: E402

LOGIC = [("v(xdut.phi)", "phi"), ("v(ready)", "ready")]
ANALOG = [("v(xdut.ca)", "ca"), ("v(xdut.cb)", "cb"), ("v(xdut.v_hi)", "v_hi"), ("v(xdut.v_lo)", "v_lo")]


def draw(raw_path, png_path):
    plot = read(raw_path)
    time_us = plot.time * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(9, 6), dpi=100,
                                          gridspec_kw={"height_ratios": [1, 2]})

    drawn = 0
    for axes, group in ((upper, LOGIC), (lower, ANALOG)):
        for name, label in group:
            if name in plot:
                axes.plot(time_us, plot[name].real, linewidth=0.8, label=label)
                drawn += 1
        axes.set_ylabel("V")
        axes.grid(True, linewidth=0.3)
        if axes.lines:
            axes.legend(loc="upper right", fontsize=8, ncol=len(axes.lines))
    if not drawn:
        plt.close(figure)
        raise RawFileError(f"{raw_path}: none of the osc vectors is present")

    lower.set_xlabel("time (us)")
    upper.set_title(str(raw_path), fontsize=9)
    figure.tight_layout()
    figure.savefig(png_path, dpi=100)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m lasosc.plot RAW PNG", file=sys.stderr)
        return 2
    try:
        draw(argv[0], argv[1])
    except RawFileError as error:
        print(f"lasosc.plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
