# ------------------------------------------------------------------------------
# __init__.py  bench post-processing
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path


def command_line(name, argv, data_file, figures, error):
    """Run one post script: read `data_file` in $SIGNOFF_DIR, or the path given, and
    print its figures as name = value. Exit 1 on `error` or no data, 2 on bad usage."""
    if len(argv) > 1:
        print(f"usage: python3 -m pegsize.measure.{name} [DATA_FILE]", file=sys.stderr)
        return 2
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / data_file
    else:
        print(f"{name}: SIGNOFF_DIR is not set and no data file was given", file=sys.stderr)
        return 1

    try:
        results = figures(path)
    except error as failure:
        print(f"{name}: {failure}", file=sys.stderr)
        return 1

    for figure, value in results.items():
        print(f"{figure} = {value:.4f}")
    return 0
