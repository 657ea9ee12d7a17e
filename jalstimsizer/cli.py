# ------------------------------------------------------------------------------
# cli.py    jalstimsizer command line
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from .kit import SizesError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jalstimsizer", description="Analog block sizing on sky130A")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="render sizes.toml into the block's netlist, and the "
                                                  "conditions into its benches' include")
    netlist.add_argument("block", nargs="?", default="blocks/stim_driver")
    netlist.add_argument("-o", "--out")
    netlist.add_argument("--conditions", help="include to write, the block's benches/conditions.spice by default")

    layout = commands.add_parser("layout", help="write the Magic script and draw the block")
    layout.add_argument("block", nargs="?", default="blocks/stim_driver")
    layout.add_argument("--build", default="build")
    layout.add_argument("--script-only", action="store_true")

    tables = commands.add_parser("tables", help="sweep the kit transistors into gm/ID tables")
    tables.add_argument("--grid", help="sweep grid, the package's gmid.toml by default")
    tables.add_argument("--out", default="build/gmid")
    tables.add_argument("--jobs", type=int, help="parallel ngspice runs, one for each core by default")

    plot = commands.add_parser("plot", help="draw the gm/ID curves of the 5 V transistors as PNG")
    plot.add_argument("--tables", default="build/gmid")
    plot.add_argument("--out", default="build/gmid/plots")

    headroom = commands.add_parser("headroom", help="ladder depth, taps and current window from the tables")
    headroom.add_argument("block", nargs="?", default="blocks/stim_driver")
    headroom.add_argument("--tables", default="build/gmid")

    size = commands.add_parser("size", help="study the sizes on the tables, verify the best in ngspice, "
                                            "write sizes.toml")
    benchmark = commands.add_parser("benchmark", help="the size study on the tables and with ngspice in the loop")
    for command, build in ((size, "build/size"), (benchmark, "build/size_benchmark")):
        command.add_argument("block", nargs="?", default="blocks/stim_driver")
        command.add_argument("--tables", default="build/gmid")
        command.add_argument("--trials", type=int, help="trial count, the design's own by default")
        command.add_argument("--seed", type=int, help="sampler seed, the design's own by default")
        command.add_argument("--build", default=build)
        command.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs")
    size.add_argument("--out", help="sizes file to write, the block's sizes.toml by default")
    benchmark.add_argument("--out", default="doc/size_benchmark.md")

    speed = commands.add_parser("speed", help="trials a second of the size study on the tables, in one process")
    speed.add_argument("block", nargs="?", default="blocks/stim_driver")
    speed.add_argument("--tables", default="build/gmid")
    speed.add_argument("--trials", type=int, help="trial count, the design's own by default")
    speed.add_argument("--out", default="doc/study_speed.md")

    predict = commands.add_parser("predict", help="headroom equations against ngspice at the region 1 top")
    predict.add_argument("block", nargs="?", default="blocks/stim_driver")
    predict.add_argument("--tables", default="build/gmid")
    predict.add_argument("--build", default="build/prediction")

    cascode = commands.add_parser("cascode", help="ripple against the output cascode length, as a study in doc/")
    cascode.add_argument("block", nargs="?", default="blocks/stim_driver")
    cascode.add_argument("--build", default="build/cascode")
    cascode.add_argument("--out", default="doc/cascode_study.md")
    cascode.add_argument("--jobs", type=int, default=2)

    crossings = commands.add_parser("crossings", help="load, ripple and settle benches at corner crossings, and the latch edges")
    crossings.add_argument("--netlist", default="build/extracted/stim_driver.spice")
    crossings.add_argument("--build", default="build/crossings")
    crossings.add_argument("--out", default="doc/crossings.md")

    train = commands.add_parser("train", help="electrode current over the whole stimulus train")
    train.add_argument("--netlist", default="build/extracted/stim_driver.spice")
    train.add_argument("--build", default="build/train")
    train.add_argument("--out", default="doc/pulse_train.md")
    train.add_argument("--table", default="doc/pulse_train.csv")

    wiring = commands.add_parser("wiring", help="capacitance from one net to others in an extracted netlist")
    wiring.add_argument("netlist")
    wiring.add_argument("net")
    wiring.add_argument("others", nargs="+", metavar="other")

    args = parser.parse_args(argv)
    try:
        if args.command == "netlist":
            from .benches import write_conditions
            from .netlist import write_netlist
            print(write_netlist(args.block, args.out))
            print(write_conditions(args.block, args.conditions))
        elif args.command == "layout":
            from .layout import area_report, draw, read_floorplan, best_layout, read_netlist
            block = Path(args.block)
            print(draw(block, Path(args.build), run=not args.script_only))
            drawing, bounds = best_layout(*read_netlist(block / f"{block.name}.spice", block.name),
                                          read_floorplan(block))
            for note in drawing.notes:
                print(note)
            print(area_report(block, bounds))
        elif args.command == "tables":
            from .gmid import GRID, build_tables
            build_tables(args.grid or GRID, args.out, args.jobs,
                         echo=lambda text: print(text, flush=True))
        elif args.command == "headroom":
            from .designs import load
            design = load(Path(args.block).name)
            result = design.run(args.block, args.tables, echo=lambda text: print(text, flush=True))
            print(design.report(result))
        elif args.command == "size":
            from .size import size
            size(Path(args.block), args.tables, args.trials, args.seed, args.build, args.out, args.jobs,
                 echo=lambda text: print(text, flush=True))
        elif args.command == "benchmark":
            from .size import benchmark
            _, text = benchmark(Path(args.block), args.tables, args.trials, args.seed, args.build, args.jobs,
                                echo=lambda text: print(text, flush=True))
            Path(args.out).write_text("<!-- generated by jalstimsizer benchmark; do not edit -->\n" + text)
            print(args.out)
        elif args.command == "speed":
            from .size import speed, speed_report
            result = speed(Path(args.block), args.tables, args.trials, echo=lambda text: print(text, flush=True))
            text = speed_report(result, Path(args.block))
            Path(args.out).write_text(text)
            print(text)
            print(args.out)
        elif args.command == "predict":
            from .predict import report, run, write_report
            comparison = run(args.block, args.tables, args.build)
            print(report(comparison))
            print(write_report(comparison, args.build, Path(args.block).name))
        elif args.command == "cascode":
            from .cascode import study, write_report
            rows, sized = study(args.block, args.build, args.jobs, echo=lambda text: print(text, flush=True))
            print(write_report(rows, sized, args.out, "jalstimsizer cascode"))
        elif args.command == "crossings":
            from .crossings import run, write_report
            from .latch import run as run_latch
            echo = lambda text: print(text, flush=True)  # noqa: E731
            results, limits = run(args.netlist, args.build, echo=echo)
            latch = run_latch(args.netlist, f"{args.build}/latch", echo=echo)
            print(write_report(results, limits, args.out, "jalstimsizer crossings", args.netlist, latch))
        elif args.command == "train":
            from .train import run, write_report
            results = run(args.netlist, args.build, echo=lambda text: print(text, flush=True))
            for path in write_report(results, args.out, args.table, "jalstimsizer train", args.netlist):
                print(path)
        elif args.command == "wiring":
            from .parasitics import coupling, report
            print(report(coupling(args.netlist, args.net, args.others)))
        elif args.command == "plot":
            from .plots import draw_gmid
            for path in draw_gmid(args.tables, args.out):
                print(path)
    except SizesError as error:
        print(f"jalstimsizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
