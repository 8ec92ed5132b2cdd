"""Minutes of each sign-off row's simulation runs, from the run folders that signoff run leaves.

A run's minutes are the time from its command file to the last file that it wrote. Each run is
one single-threaded simulator process, so on an idle core that is its CPU time, and under load it
also holds the time spent waiting for a core.
"""

import sys
import tomllib
from pathlib import Path


def read_config(path):
    """(rows, faults, corner names) of a configuration with its included limits file."""
    with open(path, "rb") as source:
        config = tomllib.load(source)
    rows = list(config.get("spec", []))
    faults = list(config.get("fault", []))
    corners = [corner["name"] for corner in config.get("corner", [])]
    if "include" in config:
        included_rows, included_faults, included_corners = read_config(Path(config["include"]))
        rows = included_rows + rows
        faults = included_faults + faults
        corners = corners or included_corners
    return rows, faults, corners


def folder_suffix(at):
    """The part of a run folder's name that signoff adds for a row's at values."""
    return "".join(f"_{name}_{float(value)}" for name, value in at.items())


def run_folders(row, corners):
    """Names of the run folders of one row, relative to its testbench's folder."""
    bench = row["figure"].split(".")[0]
    suffix = folder_suffix(row.get("at", {}))
    samples = int(row.get("samples", 0))
    if samples:
        names = [f"{corner}{suffix}_sample_{number}" for corner in row.get("corners", ["typ"])
                 for number in range(1, samples + 1)]
    else:
        names = [f"{corner}{suffix}" for corner in row.get("corners", corners)]
    return bench, names


def run_minutes(folder):
    """Minutes from a run's command file to the last file that it wrote."""
    files = [path for path in folder.rglob("*") if path.is_file()]
    starts = [path.stat().st_mtime for path in files if path.name.endswith(".cmd")]
    if not starts:
        raise ValueError(f"{folder}: no command file, so no run")
    return (max(path.stat().st_mtime for path in files) - min(starts)) / 60.0


def row_table(config_path, signoff_dir):
    """(row, runs, minutes) of each row whose testbench ran, and (fault, runs, minutes) of each
    fault, whose minutes hold its patch, build, checks and runs."""
    rows, faults, corners = read_config(config_path)
    base = signoff_dir / config_path.stem
    spec = base / "spec"
    table = []
    for row in rows:
        if "." not in row["figure"] or row["figure"].split(".")[0] not in {
                path.name for path in spec.iterdir() if path.is_dir()}:
            continue
        bench, names = run_folders(row, corners)
        missing = [name for name in names if not (spec / bench / name).is_dir()]
        if missing:
            raise ValueError(f"{row['name']}: no run folder {', '.join(missing)} in {spec / bench}")
        table.append((row["name"], len(names), sum(run_minutes(spec / bench / name) for name in names)))
    fault_table = []
    for fault in faults:
        name = Path(fault["patch"]).stem
        folder = base / "faults" / name
        if not folder.is_dir():
            raise ValueError(f"{folder}: the fault did not run")
        # a fault caught by LVS runs no simulation, and its minutes are those of its checks
        runs = [path for path in (folder / "run" / "spec").glob("*/*") if path.is_dir()]
        fault_table.append((name, len(runs), run_minutes(folder)))
    return table, fault_table


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: python3 -m dayring.runtimes SIGNOFF_DIR CONFIG.toml [CONFIG.toml ...]")
    signoff_dir = Path(argv[1])
    print("| Configuration | Row or fault | Runs | Run minutes |")
    print("|---|---|---|---|")
    try:
        for config in argv[2:]:
            table, fault_table = row_table(Path(config), signoff_dir)
            for name, runs, minutes in table:
                print(f"| {Path(config).stem} | {name} | {runs} | {minutes:.1f} |")
            for name, runs, minutes in fault_table:
                print(f"| {Path(config).stem} | fault {name} | {runs} | {minutes:.1f} |")
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"runtimes: {error}")


if __name__ == "__main__":
    main(sys.argv)
