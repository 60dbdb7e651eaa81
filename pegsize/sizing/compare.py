# ------------------------------------------------------------------------------
# compare.py  two sizer runs, include by include and figure by figure
# ------------------------------------------------------------------------------
import argparse
import json
import math
import sys
from pathlib import Path

from pegsize.params import ParamError, read as read_params

# run times, which differ from run to run
TIMED = ("seconds", "stages")
TOLERANCE = 1e-3


class CompareError(RuntimeError):
    pass


def _record(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no sizing record at {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CompareError(f"{path} is garbled: {error}") from error


def _includes(folder):
    folder = Path(folder)
    paths = sorted(folder.glob("*.spice"))
    if not paths:
        raise CompareError(f"no parameter include in {folder}")
    found = {}
    for path in paths:
        try:
            found[path.name] = read_params(path)
        except ParamError as error:
            raise CompareError(str(error)) from error
    return found


def _named(items):
    names = [item.get("name") for item in items if isinstance(item, dict)]
    return bool(items) and len(names) == len(items) and None not in names and len(set(names)) == len(names)


def differences(old, new, where=""):
    """Every leaf of two JSON values that differs, as (place, old, new, relative
    difference); numbers differ by their relative difference, and anything else,
    or a leaf that one side lacks, by infinity."""
    if isinstance(old, dict) and isinstance(new, dict):
        found = []
        for key in list(old) + [key for key in new if key not in old]:
            place = f"{where}/{key}"
            if key in TIMED:
                continue
            if key not in old or key not in new:
                found.append((place, old.get(key), new.get(key), math.inf))
                continue
            found += differences(old[key], new[key], place)
        return found
    if isinstance(old, list) and isinstance(new, list):
        if _named(old) and _named(new):
            # ranked lists such as the largest contributors, whose twins of equal
            # share may trade places, are compared name by name
            return differences({item["name"]: item for item in old}, {item["name"]: item for item in new}, where)
        if len(old) != len(new):
            return [(where, f"{len(old)} items", f"{len(new)} items", math.inf)]
        found = []
        for index, (first, second) in enumerate(zip(old, new)):
            found += differences(first, second, f"{where}[{index}]")
        return found
    numbers = all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in (old, new))
    if numbers:
        if old == new:
            return []
        if isinstance(old, int) and isinstance(new, int):
            return [(where, old, new, math.inf)]
        scale = max(abs(old), abs(new))
        relative = abs(old - new) / scale if math.isfinite(scale) else math.inf
        return [(where, old, new, relative)]
    return [] if old == new else [(where, old, new, math.inf)]


def compare(old_build, new_build, kit, tolerance=TOLERANCE):
    """Lines of the comparison of one kit's parameter includes and sizing record,
    and whether both runs agree: every include value equal, and every figure of
    the record within `tolerance` of its old value."""
    old_build, new_build = Path(old_build), Path(new_build)
    lines = [f"{kit}: {old_build} against {new_build}"]
    agree = True

    old_params, new_params = (_includes(build / "params" / kit) for build in (old_build, new_build))
    moved = differences(old_params, new_params)
    count = sum(len(values) for values in old_params.values())
    lines.append(f"  parameter includes: {len(old_params)} files, {count} values, {len(moved)} differ")
    for place, before, after, _ in moved:
        lines.append(f"    {place}: {before!r} -> {after!r}")
        agree = False

    old_record, new_record = (_record(build / "sizing" / f"{kit}.json") for build in (old_build, new_build))
    moved = differences(old_record, new_record)
    over = [item for item in moved if not item[3] <= tolerance]
    lines.append(f"  sizing record: {len(moved)} figures differ, {len(over)} by more than {tolerance:g}")
    if moved:
        worst = max(moved, key=lambda item: item[3])
        lines.append(f"    largest: {worst[0]}: {worst[1]!r} -> {worst[2]!r} ({worst[3]:.3g})")
    for place, before, after, relative in over:
        lines.append(f"    {place}: {before!r} -> {after!r} ({relative:.3g})")
        agree = False
    lines.append(f"  {'same' if agree else 'DIFFERENT'}")
    return lines, agree


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pegsize.sizing.compare",
                                     description="Compare the parameter includes and sizing records of two "
                                                 "build folders.")
    parser.add_argument("old", help="build folder of the earlier run")
    parser.add_argument("new", help="build folder of the later run")
    parser.add_argument("--kit", action="append", required=True, help="kit to compare (repeatable)")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE,
                        help=f"largest relative difference of a figure (default: {TOLERANCE:g})")
    args = parser.parse_args(argv)

    status = 0
    for kit in args.kit:
        try:
            lines, agree = compare(args.old, args.new, kit, args.tolerance)
        except CompareError as error:
            print(f"compare: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        status |= not agree
    return status


if __name__ == "__main__":
    sys.exit(main())
