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
    from .qa.records import record_path
    # The proof record goes with its file, since the record check refuses a record without one
    record = record_path(written)
    if record.exists():
        record.unlink()
        print(f"removed {record}", file=sys.stderr)
    if written.exists():
        written.unlink()
        print(f"removed {written}; list the cell in reports/misses.csv and signoff/pending", file=sys.stderr)


def run_write(args):
    from .liberty import writer
    out, misses = writer.write_cell(Path.cwd(), args.cell, args.library, args.corner, args.raw, args.out, args.misses)
    if out is None:
        remove(args.out / args.corner / args.library / f"{args.cell}.lib")
        print(f"left out {args.cell}, a listed miss: {misses[0]}")
    else:
        print(f"wrote {out}")


def run_prove(args):
    from .qa import records
    run = args.run or RUN / "proof" / args.library / args.corner / args.cell
    path, record = records.prove(Path.cwd(), args.cell, args.library, args.corner, args.liberty, run, args.record)
    for name, part in record["proofs"].items():
        print(f"{args.cell} {name}: {part['verdict']}, worst share {part['worst_share']:.3g} of the bound over "
              f"{part['comparisons']} comparisons, {part['worst']}")
    print(f"wrote {path} with verdict {record['verdict']}")
    return 0 if record["verdict"] == records.PASS else 1


def run_merge(args):
    from .liberty import merge
    out = merge.merge_library(args.library, args.corner, args.liberty, args.out, args.misses, Path.cwd())
    print(f"merged {out}")


def run_convergence(args):
    from .qa import convergence
    path, study = convergence.run(Path.cwd(), args.cell, args.library, args.corner, args.out, args.run,
                                  " ".join(["ufcellpower", *args.argv]))
    print(f"studied {args.cell} of {args.library} at {args.corner} in {study.seconds:.0f} s into {path}")


def run_join_convergence(args):
    from .qa import convergence
    chosen, verdicts, studies = convergence.join(Path.cwd(), args.files, args.transient, args.report,
                                                 " ".join(["ufcellpower", *args.argv]))
    if chosen is None:
        for line in convergence.misses(studies, verdicts):
            print(f"ufcellpower join-convergence: {line}", file=sys.stderr)
        print(f"ufcellpower join-convergence: no candidate lies inside at every point; wrote {args.report} "
              f"and left {args.transient} as it was", file=sys.stderr)
        return 1
    print(f"chose maximum step {chosen.step:g} s, share {chosen.step_per_ramp:g}, reltol {chosen.reltol:g} "
          f"into {args.transient} and {args.report}")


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


def run_playback(args):
    from .device import playback
    models = args.models or playback.fitter.MODELS
    found = playback.run(Path.cwd(), " ".join(sys.argv[1:]), models, args.corner, args.run, args.out)
    for failure in found:
        print(f"ufcellpower playback: {failure}", file=sys.stderr)
    return 1 if found else 0


def run_fit(args):
    from .device import fitter
    done = fitter.fit_corner(Path.cwd(), args.corner, args.device, args.out)
    for row in done.rows:
        print(f"{row.device} ({row.flavour}) at {row.corner}: alpha {row.alpha:.4g}, IDO {row.ido_a_per_um:.4g} A/um, "
              f"VDO {row.vdo_v:.4g} V, VTH {row.vth_v:.4g} V, RMS {row.rms_pct:.2f}%, worst {row.worst_pct:.1f}%")
    for miss in done.misses:
        print(f"ufcellpower fit: {miss.describe()}; list it in signoff/pending", file=sys.stderr)
    for row in done.study_rows or ():
        print(f"study set {row.flavour} {row.role} ({row.device}) at {row.corner}: alpha {row.alpha:.4g}, "
              f"IDO {row.ido_a_per_um:.4g} A/um, VDO {row.vdo_v:.4g} V, VTH {row.vth_v:.4g} V, RMS "
              f"{row.trajectory_rms_pct:.2f}% over {row.samples} trajectory samples, {row.sweep_rms_pct:.2f}% over the sweep")
    print(f"fitted {len(done.rows)} of {len(done.fitted)} devices at {args.corner} into {done.out} "
          f"(session {done.seconds:.1f} s), misses in {done.misses_file}"
          + (f", study set in {done.study_file}" if done.study_file else ""))


def run_join_study_sets(args):
    from .device import fitter, trajectory
    kit, corners, _ = fitter.setting(Path.cwd())
    out, rows = trajectory.join(args.files, args.out, kit, corners)
    print(f"joined {len(rows)} rows into {out}")


def run_join_fits(args):
    from .device import fitter
    kit, corners, bounds = fitter.setting(Path.cwd())
    out, rows = fitter.join(args.files, args.out, kit, corners, bounds)
    print(f"joined {len(rows)} rows into {out}")


def run_fit_check(args):
    from .device import fitter
    row, committed, differences = fitter.fit_check(Path.cwd(), args.corner, args.device, args.models)
    column, worst = fitter.worst_difference(differences)
    said = (f"{args.device} at {args.corner}: worst difference {100 * worst:+.3f}% on {column} "
            f"({getattr(row, column):.6g} against {getattr(committed, column):.6g} at {args.models}:{committed.line})")
    if abs(worst) > fitter.REFIT_SHARE:
        print(f"ufcellpower fit-check: {said}, beyond {100 * fitter.REFIT_SHARE:g}%", file=sys.stderr)
        return 1
    print(said)
    return 0


def run_table_i(args):
    from .shortcircuit import table_i
    document = args.document or table_i.DOCUMENT
    written = table_i.generate(document, args.out or table_i.FIXTURE)
    print(f"wrote {written} from {document}")


def run_closed_form_report(args):
    from .shortcircuit import report
    return report.run(Path.cwd(), " ".join(sys.argv[1:]), args.out or report.REPORT, args.table or report.TABLE)


def run_short_circuit_ngspice_point(args):
    from .shortcircuit import against_ngspice
    bounds = against_ngspice.read_bounds(Path.cwd())
    points = against_ngspice.measure(Path.cwd(), args.flavour, args.corner, bounds)
    path = against_ngspice.write_points(args.out, points)
    print(f"wrote {len(points)} points of {args.flavour} at {args.corner} into {path}")


def run_short_circuit_ngspice(args):
    from .shortcircuit import against_ngspice
    misses = against_ngspice.join(Path.cwd(), args.files, against_ngspice.GENERATOR)
    print(f"wrote {against_ngspice.REPORT} and {against_ngspice.TABLE}")
    for key, reason in misses:
        print(f"ufcellpower short-circuit-ngspice: {key}   {reason}", file=sys.stderr)
    return 0


def run_short_circuit_load(args):
    from .shortcircuit import load
    _, found = load.run(Path.cwd(), " ".join(["ufcellpower", *args.argv]), args.out or load.REPORT)
    for failure in found:
        print(f"ufcellpower short-circuit-load: {failure}", file=sys.stderr)
    return 1 if found else 0


def run_qa_kit(args):
    from .qa import kit_comparison
    found = kit_comparison.run(Path.cwd(), args.library, args.corner, args.liberty, args.cells, args.report,
                               " ".join(["ufcellpower", *args.argv]))
    for verdict in found.failed:
        print(f"ufcellpower qa kit: {verdict.describe()}", file=sys.stderr)
    return 1 if found.failed else 0


def run_qa_edges(args):
    from .qa import proofs
    run = args.run or RUN / "edge-points" / args.library / args.corner / args.cell
    comparisons = proofs.edge_points(Path.cwd(), args.cell, args.library, args.corner, args.liberty, run)
    failed = [comparison for comparison in comparisons if not comparison.passed]
    for comparison in failed:
        print(f"{comparison.cell} {comparison.group} {comparison.figure} at slew {comparison.slew_s:.4g} s, "
              f"load {comparison.load_f:.4g} F: table {comparison.table:.5g} J, direct {comparison.direct:.5g} J, "
              f"allowed {comparison.limit:.3g} J", file=sys.stderr)
    print(f"{args.cell}: {len(comparisons) - len(failed)} of {len(comparisons)} grid-point energies within the "
          "unseen-point bound")
    return 1 if failed else 0


def run_qa_short_circuit_edges(args):
    from .qa import short_circuit_edges
    run = args.run or RUN / "short-circuit-edges" / args.library / args.corner / args.cell
    verdicts = short_circuit_edges.check(Path.cwd(), args.cell, args.library, args.corner, args.liberty, run)
    for verdict in verdicts:
        for line in short_circuit_edges.describe(verdict):
            print(line)
    return 0 if all(verdict.passed for verdict in verdicts) else 1


def run_histograms(args):
    from .qa import histograms
    written, failures = histograms.run(Path.cwd(), " ".join(["ufcellpower", *args.argv]), args.short_circuit,
                                       args.liberty, args.run, args.out)
    for path in written:
        print(f"wrote {path}")
    for failure in failures:
        print(f"ufcellpower histograms: {failure}", file=sys.stderr)
    return 1 if failures else 0


def run_yosys_map(args):
    from .qa import mapping
    lines, failures = mapping.map_libraries(Path.cwd(), args.libraries, args.corner, args.merged, args.out)
    for line in lines:
        print(line)
    return 1 if failures else 0


def run_qa_records(args):
    from .qa import records
    findings = records.check(Path.cwd(), args.liberty, args.files)
    for finding in findings:
        print(finding.describe())
    failed = [finding for finding in findings if not finding.passed]
    print(f"{len(findings) - len(failed)} of {len(findings)} per-cell libraries carry a passing proof record "
          "that matches every digest")
    return 1 if failed else 0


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

    command = commands.add_parser("prove", help="run every per-cell proof of one written file and write its record")
    cell_arguments(command)
    command.add_argument("--liberty", type=Path, default=LIBERTY, help="the root that holds CORNER/LIBRARY/CELL.lib")
    command.add_argument("--run", type=Path, default=None, help="run folder, default build/run/proof/...")
    command.add_argument("--record", type=Path, default=None, help="default CELL.proof.json beside the file")
    command.set_defaults(action=run_prove)

    command = commands.add_parser("merge", help="merge the per-cell libraries of a library and corner")
    command.add_argument("--library", required=True)
    command.add_argument("--corner", required=True)
    command.add_argument("--liberty", type=Path, default=LIBERTY)
    command.add_argument("--out", type=Path, default=MERGED)
    command.add_argument("--misses", type=Path, default=MISSES)
    command.set_defaults(action=run_merge)

    command = commands.add_parser("convergence", help="run one cell's study of the transient settings")
    cell_arguments(command)
    command.add_argument("--out", type=Path, default=Path("build/convergence"), help="writes OUT/CORNER/CELL.json")
    command.add_argument("--run", type=Path, default=RUN / "convergence")
    command.set_defaults(action=run_convergence)

    command = commands.add_parser("join-convergence",
                                  help="choose the transient settings from the cell studies and report them")
    command.add_argument("--transient", type=Path, default=Path("inputs/transient.toml"))
    command.add_argument("--report", type=Path, default=Path("reports/convergence.md"))
    command.add_argument("files", type=Path, nargs="+")
    command.set_defaults(action=run_join_convergence)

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

    command = commands.add_parser("playback", help="play every accepted device of the fitted law back in ngspice at "
                                  "its corner, and the unit inverters whose devices are both accepted")
    command.add_argument("--models", type=Path, default=None, help="default models/alpha_power.csv")
    command.add_argument("--corner", default="nominal-bench", help="corner of the unit inverters")
    command.add_argument("--run", type=Path, default=RUN / "playback")
    command.add_argument("--out", type=Path, default=Path("reports/playback.md"))
    command.set_defaults(action=run_playback)

    command = commands.add_parser("fit", help="sweep the devices of one corner in ngspice and fit the alpha-power law")
    command.add_argument("--corner", required=True)
    command.add_argument("--device", default=None)
    command.add_argument("--out", type=Path, default=None)
    command.set_defaults(action=run_fit)

    command = commands.add_parser("join-fits", help="join the fits of every corner into one file")
    command.add_argument("--out", type=Path, required=True)
    command.add_argument("files", type=Path, nargs="+")
    command.set_defaults(action=run_join_fits)

    command = commands.add_parser("join-study-sets", help="join the study sets of every corner into one file")
    command.add_argument("--out", type=Path, required=True)
    command.add_argument("files", nargs="+", type=Path)
    command.set_defaults(action=run_join_study_sets)

    command = commands.add_parser("fit-check", help="fit one device again and compare it with the committed row")
    command.add_argument("--corner", required=True)
    command.add_argument("--device", required=True)
    command.add_argument("--models", type=Path, default=Path("models/alpha_power.csv"))
    command.set_defaults(action=run_fit_check)

    command = commands.add_parser("table-i", help="write the Table I fixture from the reference document's text")
    command.add_argument("--document", type=Path, default=None, help="default the reference beside the clone")
    command.add_argument("--out", type=Path, default=None, help="default tests/fixtures/table_i.csv")
    command.set_defaults(action=run_table_i)

    command = commands.add_parser("closed-form-report",
                                  help="the closed form against the solver, with the study of its segments")
    command.add_argument("--out", type=Path, default=None, help="default reports/closed_form.md")
    command.add_argument("--table", type=Path, default=None, help="every point, default reports/closed_form.csv")
    command.set_defaults(action=run_closed_form_report)

    command = commands.add_parser("short-circuit-ngspice-run",
                                  help="one flavour's unit inverter at one corner in ngspice, the closed form and the solver")
    command.add_argument("--flavour", required=True)
    command.add_argument("--corner", required=True)
    command.add_argument("--out", type=Path, required=True)
    command.set_defaults(action=run_short_circuit_ngspice_point)

    command = commands.add_parser("short-circuit-ngspice",
                                  help="join the flavours' comparisons with ngspice into the report and its table")
    command.add_argument("files", nargs="+", type=Path)
    command.set_defaults(action=run_short_circuit_ngspice)

    command = commands.add_parser("short-circuit-load",
                                  help="short-circuit energy of each flavour's unit inverter and buf_8 at three loads")
    command.add_argument("--out", type=Path, default=None, help="default reports/short_circuit.md")
    command.set_defaults(action=run_short_circuit_load)

    command = commands.add_parser("histograms", help="error histograms of short-circuit energy and of the written "
                                                     "libraries' unseen-point energy, into reports/CORNER/")
    command.add_argument("--short-circuit", type=Path, required=True,
                         help="the CSV of the closed form and the solver against ngspice")
    command.add_argument("--liberty", type=Path, default=LIBERTY)
    command.add_argument("--run", type=Path, default=RUN, help="the run root whose proof/ holds the proofs' comparisons")
    command.add_argument("--out", type=Path, default=Path("reports"))
    command.set_defaults(action=run_histograms)

    command = commands.add_parser("yosys-map", help="map a design of synth/ with each merged library in Yosys")
    command.add_argument("--corner", required=True)
    command.add_argument("--merged", type=Path, default=MERGED)
    command.add_argument("--out", type=Path, default=Path("build/synth"), help="logs and stat sections, OUT/CORNER/LIB")
    command.add_argument("libraries", nargs="+")
    command.set_defaults(action=run_yosys_map)

    command = commands.add_parser("qa", help="checks of the written libraries")
    checks = command.add_subparsers(dest="check", required=True)

    command = checks.add_parser("kit", help="internal power of plain kit netlists against the kit's Liberty")
    command.add_argument("--liberty", type=Path, required=True, help="the root that holds CORNER/LIBRARY/CELL.lib")
    command.add_argument("--library", required=True)
    command.add_argument("--corner", required=True)
    command.add_argument("--report", type=Path, default=None, help="the report to write, reports/kit_comparison.md")
    command.add_argument("cells", nargs="*", help="default every cell of the library with a file under the root")
    command.set_defaults(action=run_qa_kit)

    command = checks.add_parser("edges", help="each edge's internal energy at three grid points against direct runs")
    command.add_argument("--liberty", type=Path, required=True, help="the root that holds CORNER/LIBRARY/CELL.lib")
    command.add_argument("--run", type=Path, default=None, help="run folder, default build/run/edge-points/...")
    cell_arguments(command)
    command.set_defaults(action=run_qa_edges)

    command = checks.add_parser("short-circuit-edges",
                                help="both edges of written short_circuit_power at each of the cell's named grid "
                                     "points against a hand deck's channel-current integral")
    command.add_argument("--liberty", type=Path, required=True, help="the root that holds CORNER/LIBRARY/CELL.lib")
    command.add_argument("--run", type=Path, default=None, help="run folder, default build/run/short-circuit-edges/...")
    cell_arguments(command)
    command.set_defaults(action=run_qa_short_circuit_edges)

    command = checks.add_parser("records", help="the proof record of each committed file, without simulating")
    command.add_argument("--liberty", type=Path, default=LIBERTY)
    command.add_argument("files", type=Path, nargs="*", help="default every CORNER/LIBRARY/CELL.lib under the root")
    command.set_defaults(action=run_qa_records)

    args = parser.parse_args(argv)
    args.argv = list(sys.argv[1:] if argv is None else argv)
    name = " ".join(filter(None, (args.command, getattr(args, "check", None))))
    previous = signal.signal(signal.SIGTERM, interrupt)
    try:
        status = args.action(args)
    except UfcError as error:
        print(f"ufcellpower {name}: {error}", file=sys.stderr)
        return 1
    except (KeyboardInterrupt, Interrupted) as stop:
        number = getattr(stop, "signal_number", signal.SIGINT)
        print(f"ufcellpower {name}: stopped by {signal.Signals(number).name}; ngspice was ended "
              "and no committed file was changed", file=sys.stderr)
        return 128 + number
    finally:
        signal.signal(signal.SIGTERM, previous)
    return status or 0


def interrupt(number, frame):
    raise Interrupted(number)


if __name__ == "__main__":
    sys.exit(main())
