import argparse
import signal
import sys
from pathlib import Path

from .errors import Interrupted, MeasurementError, SimulationError, UfcError

RAW = Path("build/raw")
RUN = Path("build/run")
LIBERTY = Path("liberty")
MERGED = Path("build/lib")
MISSES = Path("reports/misses.csv")


def cell_arguments(parser):
    parser.add_argument("--library", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("cell")


def run_characterise(args):
    from .bench import session
    raw = args.raw / args.library / args.corner / args.cell
    run = args.run / args.library / args.corner / args.cell
    written = args.liberty / args.corner / args.library / f"{args.cell}.lib"
    # Only benches that ran and then failed or missed take the committed library out. Input errors, a
    # missing tool, a busy run folder and signals leave it as it was.
    try:
        _, misses = session.characterise_cell(Path.cwd(), args.cell, args.library, args.corner, raw, run)
    except (SimulationError, MeasurementError):
        remove(written)
        raise
    if misses:
        remove(written)
        print(f"{args.cell} of {args.library} at {args.corner} misses the refinement bound at {len(misses)} points "
              f"after the last pass, worst {misses[0].describe()}", file=sys.stderr)
    print(f"characterised {args.cell} of {args.library} at {args.corner} into {raw}")


def remove(written):
    if written.exists():
        written.unlink()
        print(f"removed {written}; list the cell in reports/misses.csv and signoff/pending", file=sys.stderr)


def run_write(args):
    from .liberty import writer
    out, misses = writer.write_cell(Path.cwd(), args.cell, args.library, args.corner, args.raw, args.out, args.misses)
    if out is None:
        print(f"left out {args.cell}, a listed miss: {misses[0]}")
    else:
        print(f"wrote {out}")


def run_merge(args):
    from .liberty import merge
    out = merge.merge_library(args.library, args.corner, args.liberty, args.out, args.misses)
    print(f"merged {out}")


def run_convergence(args):
    from .qa import convergence
    convergence.run(Path.cwd(), args.cell, args.library, args.corner, args.run, " ".join(sys.argv[1:]))


def run_fixed_points(args):
    from .qa import fixed_points
    run = args.run or RUN / "fixed-points" / args.library / args.corner / args.cell
    comparisons = fixed_points.check(Path.cwd(), args.cell, args.library, args.corner, args.liberty, run)
    for comparison in comparisons:
        print(fixed_points.describe(comparison))
    print(fixed_points.summary(comparisons))
    return 0 if all(comparison.passed for comparison in comparisons) else 1


def run_speed(args):
    from .qa import speed
    speed.run(Path.cwd(), " ".join(sys.argv[1:]), args.core)


def run_short_circuit_report(args):
    from .qa import short_circuit_report
    short_circuit_report.run(Path.cwd(), " ".join(sys.argv[1:]), args.raw)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ufcellpower")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("characterise", help="run the benches of one cell into raw results")
    cell_arguments(command)
    command.add_argument("--raw", type=Path, default=RAW)
    command.add_argument("--run", type=Path, default=RUN)
    command.add_argument("--liberty", type=Path, default=LIBERTY)
    command.set_defaults(action=run_characterise)

    command = commands.add_parser("write", help="write one cell's library from its raw results")
    cell_arguments(command)
    command.add_argument("--raw", type=Path, default=RAW)
    command.add_argument("--out", type=Path, default=LIBERTY)
    command.add_argument("--misses", type=Path, default=MISSES)
    command.set_defaults(action=run_write)

    command = commands.add_parser("merge", help="merge the per-cell libraries of a library and corner")
    command.add_argument("--library", required=True)
    command.add_argument("--corner", required=True)
    command.add_argument("--liberty", type=Path, default=LIBERTY)
    command.add_argument("--out", type=Path, default=MERGED)
    command.add_argument("--misses", type=Path, default=MISSES)
    command.set_defaults(action=run_merge)

    command = commands.add_parser("convergence", help="pick the transient settings every bench uses")
    command.add_argument("--library", default="hd-plain")
    command.add_argument("--corner", default="nominal-bench")
    command.add_argument("--run", type=Path, default=RUN / "convergence")
    command.add_argument("cell", nargs="?", default="sky130_fd_sc_hd__inv_4")
    command.set_defaults(action=run_convergence)

    command = commands.add_parser("fixed-points", help="run one cell's fixed check points against its written tables")
    cell_arguments(command)
    command.add_argument("--liberty", type=Path, default=LIBERTY)
    command.add_argument("--run", type=Path, default=None)
    command.set_defaults(action=run_fixed_points)

    command = commands.add_parser("speed", help="time one session per cell against one ngspice start per grid point")
    command.add_argument("--core", type=int, default=None, help="the core to pin to (default the highest allowed)")
    command.set_defaults(action=run_speed)

    command = commands.add_parser("short-circuit-report",
                                  help="report the short-circuit share of internal energy of the CI sample")
    command.add_argument("--raw", type=Path, default=RAW)
    command.set_defaults(action=run_short_circuit_report)

    args = parser.parse_args(argv)
    previous = signal.signal(signal.SIGTERM, interrupt)
    try:
        status = args.action(args)
    except UfcError as error:
        print(f"ufcellpower {args.command}: {error}", file=sys.stderr)
        return 1
    except (KeyboardInterrupt, Interrupted) as stop:
        number = getattr(stop, "signal_number", signal.SIGINT)
        print(f"ufcellpower {args.command}: stopped by {signal.Signals(number).name}; ngspice was ended "
              "and no committed file was changed", file=sys.stderr)
        return 128 + number
    finally:
        signal.signal(signal.SIGTERM, previous)
    return status or 0


def interrupt(number, frame):
    raise Interrupted(number)


if __name__ == "__main__":
    sys.exit(main())
