"""Common size, caption and output of the datasheet plots."""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

from bench_table import TableError  # noqa: E402

SOURCE = "schematic with stage 1 as extracted layout"


def new(rows=1):
    figure, axes = pyplot.subplots(rows, 1, figsize=(8, 5), dpi=100, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, path, caption, script):
    figure.text(0.01, 0.01, caption, fontsize=8, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": None, "Description": f"made by make datasheet ({script})"})
    pyplot.close(figure)


def run(main):
    """Runs a plot's main and turns a bad table into a one-line error and exit status 1."""
    try:
        main()
    except TableError as error:
        sys.exit(f"{pathlib.Path(sys.argv[0]).name}: {error}")
