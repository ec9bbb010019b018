# Run times of a sign-off run

import argparse
import sys
import tomllib
from pathlib import Path

STARTS = ("run.log.cmd", "command.log.cmd")

# A slow machine runs 2.5 times longer, and each time-out must hold three such runs.
SLOW_MACHINE = 2.5
MARGIN = 3


def run_seconds(folder):
    """Seconds from a run's command line to the last file it wrote."""
    folder = Path(folder)
    starts = [folder / name for name in STARTS if (folder / name).is_file()]
    if not starts:
        raise ValueError(f"{folder}: no command line of a run")
    start = min(path.stat().st_mtime for path in starts)
    return max(path.stat().st_mtime for path in folder.iterdir() if path.is_file()) - start


def deck_seconds(folder):
    """Seconds of each ngspice deck in a run folder, from the deck to the last write of its log."""
    folder = Path(folder)
    return {deck.stem: (deck.with_suffix(".log").stat().st_mtime - deck.stat().st_mtime)
            for deck in folder.glob("*.sp") if deck.with_suffix(".log").is_file()}


def bench_times(spec):
    """Runs, longest run, summed seconds and longest deck of every bench under a spec folder."""
    rows = {}
    for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir()):
        runs = [run for run in sorted(bench.iterdir()) if run.is_dir()]

        # An empty run folder is a run that signoff refused before it started, as it does
        # for a netlist it can't read; signoff reports that item itself
        started = [run for run in runs if any(run.iterdir())]
        if len(started) < len(runs):
            rows[bench.name] = (len(runs) - len(started), None, 0.0, None)
        runs = started
        if not runs:
            continue
        seconds = [run_seconds(run) for run in runs]
        decks = [time for run in runs for time in deck_seconds(run).values()]
        rows[bench.name] = (len(runs), max(seconds), sum(seconds), max(decks, default=max(seconds)))
    return rows


def bench_minutes(config):
    """Time-out in minutes of every bench of a configuration, None where it states none."""
    with open(config, "rb") as handle:
        benches = tomllib.load(handle).get("bench", [])
    return {bench["name"]: bench.get("minutes") for bench in benches}


def time_out_flag(longest, minutes):
    if minutes is None:
        return "no time-out stated"
    if longest * SLOW_MACHINE * MARGIN > 60 * minutes:
        return f"short: {minutes} min < {SLOW_MACHINE * MARGIN:g} x longest"
    return ""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lunba.runtimes")
    parser.add_argument("run", help="folder of a signoff run, such as build/signoff/lunba")
    parser.add_argument("--config", help="the run's configuration, whose bench time-outs are checked")
    arguments = parser.parse_args(argv)
    root = Path(arguments.run)
    if not (root / "spec").is_dir():
        print(f"error: {root} holds no spec folder", file=sys.stderr)
        return 1

    # every bench of the run, then of each planted fault
    parts = [("", root / "spec")]
    parts += [(f"fault {fault.name}: ", fault / "run" / "spec")
              for fault in sorted((root / "faults").glob("*")) if (fault / "run" / "spec").is_dir()]
    minutes = bench_minutes(arguments.config) if arguments.config else {}
    total = 0.0
    flagged = 0
    print(f"{'bench':40s} {'runs':>5s} {'longest s':>10s} {'summed min':>11s} {'longest deck s':>15s}"
          f" {'time-out':>9s}")
    for label, spec in parts:
        for bench, (runs, longest, summed, deck) in bench_times(spec).items():
            if longest is None:
                print(f"{label + bench:40s} {runs:5d} {'not started':>10s}")
                continue
            total += summed
            line = f"{label + bench:40s} {runs:5d} {longest:10.1f} {summed / 60:11.2f} {deck:15.1f}"
            if arguments.config:
                limit = minutes.get(bench)
                flag = time_out_flag(longest, limit)
                flagged += bool(flag)
                line += f" {'-' if limit is None else f'{limit} min':>9s} {flag}"
            print(line)
    print(f"{'all runs':40s} {'':5s} {'':10s} {total / 60:11.2f}")
    if flagged:
        print(f"{flagged} benches have a time-out under {SLOW_MACHINE * MARGIN:g} times their longest run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
