"""whichwidth command line"""

import argparse
import math
import pathlib
import shlex
import sys
import time

from . import STAGES, __version__

# Commands: the stages, with the apf stage run as size and predict
COMMANDS = (*STAGES, "size", "predict", "model")

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="whichwidth", description="Size SKY130 catalogue blocks.")
    parser.add_argument("--version", action="version", version=f"whichwidth {__version__}")
    parser.add_argument("stage", nargs="?", help="one of: " + ", ".join(COMMANDS))
    parser.add_argument("options", nargs=argparse.REMAINDER, help="options of the stage")
    args = parser.parse_args(argv)

    # Refuse every stage that is not built yet
    if args.stage is None:
        parser.print_help()
        return 0
    if args.stage not in COMMANDS:
        print(f"whichwidth: unknown stage '{args.stage}'", file=sys.stderr)
        return 2
    if args.stage == "tables":
        return tables_command(args.options, "whichwidth " + shlex.join(argv))
    if args.stage == "lookup":
        return lookup_command(args.options)
    if args.stage in ("size", "predict"):
        return size_command(args.stage, args.options, "whichwidth " + shlex.join(argv))
    if args.stage == "model":
        return model_command(args.options, "whichwidth " + shlex.join(argv))
    if args.stage in ("apf", "bias"):
        print(f"whichwidth: the {args.stage} stage runs as 'whichwidth size apf' and 'whichwidth predict apf SIZES'",
              file=sys.stderr)
        return 2
    if args.stage == "render":
        print("whichwidth: the render stage runs as 'whichwidth size apf --write'", file=sys.stderr)
        return 2
    return paper_command(args.options)


def model_command(argv, command):
    """Write the Verilog-A model's parameter cards of a design at its corners."""
    from . import apf, block as block_file, model, noise, sizes as sizes_file, tables
    from .library import Library
    from .lookup import OutOfTable

    parser = argparse.ArgumentParser(prog="whichwidth model",
                                     description="Write the .model cards of models/apf.va for sizes already chosen.")
    parser.add_argument("block", help="the block's name; the catalogue holds apf")
    parser.add_argument("sizes", help="a sizes file of 'set name value' lines, such as sizes/apf.tcl")
    parser.add_argument("--corners", help="corners of the limits file, comma-separated (default every one)")
    parser.add_argument("--block-file", metavar="FILE", help="the block file (default blocks/BLOCK.toml)")
    parser.add_argument("--root", default=".", help="the folder that the block file's paths start from")
    parser.add_argument("--tables", default="build/tables", metavar="DIR", help="folder of the gm/ID tables")
    parser.add_argument("--jobs", type=int, default=1, help="table builds at a time, one ngspice thread each")
    parser.add_argument("--out", default="build/models/apf_corners.spice", metavar="FILE",
                        help="the cards file (default build/models/apf_corners.spice)")
    args = parser.parse_args(argv)

    def say(line):
        print(f"model: {line}", flush=True)

    try:
        if args.block != "apf":
            raise block_file.BlockError(f"the catalogue has no block '{args.block}'; it holds apf")
        if args.jobs < 1:
            raise tables.TableError("--jobs must be at least 1")
        root = pathlib.Path(args.root)
        path = pathlib.Path(args.block_file) if args.block_file else root / "blocks" / f"{args.block}.toml"
        block = block_file.load(path, root)
        sizes = sizes_file.read(args.sizes)
        apf.devices(sizes)
        corners = list(block.corners) if not args.corners else args.corners.split(",")
        unknown = [name for name in corners if name not in block.corners]
        if unknown:
            raise block_file.BlockError(f"the limits file has no corner {', '.join(unknown)}")

        # build the tables of every corner first
        full = {"nfet": apf.widths(block, "nfet"), "pfet": apf.widths(block, "pfet")}
        library = Library(args.tables, args.jobs, report=say, full_widths=full)
        for name in corners:
            process, temperature, _ = block.corners[name]
            apf.need(library, sizes, process, temperature, noisy=True)
        library.build(command)

        # solve each corner
        evaluator = apf.Evaluator(block, library)
        apf.need(library, sizes, "tt", 27.0, noisy=True)
        library.build(command)
        typical, _ = model.parameters(evaluator, sizes, "tt_27c")
        cards = []
        for name in corners:
            found, note = model.parameters(evaluator, sizes, name, typical)
            reply = model.check(found, evaluator.frequencies)
            say(f"{name}: fp {reply['fp_khz']:.2f} kHz, supply {found['i_supply'] * 1e6:.2f} uA, noise "
                f"{reply['noise_na']:.2f} nA rms fitted" + (f"; {note}" if note else ""))
            cards.append(model.card(name, found, note))
    except (block_file.BlockError, sizes_file.SizesError, tables.TableError, OutOfTable, apf.DesignError,
            noise.NoiseError, model.ModelError) as error:
        print(f"whichwidth model: {error}", file=sys.stderr)
        return 2

    # write the cards whole
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    header = [f"* Parameter cards of {model.SOURCE}, generated by {command}",
              f"* from {args.sizes} and the gm/ID tables; do not edit. One card per corner."]
    text = "\n".join(header + cards) + "\n"
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    partial.replace(out)
    say(f"wrote {out} with {len(cards)} cards")
    return 0


def paper_command(argv):
    """Recompute the reference paper's example from its figures."""
    from . import block as block_file, paper

    parser = argparse.ArgumentParser(prog="whichwidth paper",
                                     description="Recompute the reference paper's example and compare it.")
    parser.add_argument("--file", default=paper.PAPER_FILE, help=f"the paper's figures (default {paper.PAPER_FILE})")
    parser.add_argument("--block-file", default="blocks/apf.toml", metavar="FILE",
                        help="the block whose topology ratios are held against the paper's")
    parser.add_argument("--root", default=".", help="the folder that the block file's paths start from")
    args = parser.parse_args(argv)
    try:
        figures = paper.load(args.file)
        rows = paper.recompute(figures)
        ratios = paper.block_ratios(figures, block_file.load(args.block_file, args.root))
    except (paper.PaperError, block_file.BlockError) as error:
        print(f"whichwidth paper: {error}", file=sys.stderr)
        return 2
    paper.report(figures, rows, ratios)
    return 0


def size_command(command_name, argv, command):
    """Size a block, or predict the figures of sizes already chosen."""
    from . import apf, bias, block as block_file, ngspice, noise, render, report, search, sizes as sizes_file, tables
    from .library import Library
    from .lookup import OutOfTable

    sizing = command_name == "size"
    parser = argparse.ArgumentParser(
        prog=f"whichwidth {command_name}",
        description="Choose the sizes of a block from its equations and budgets." if sizing
        else "Predict the figures of a block for sizes already chosen.")
    parser.add_argument("block", help="the block's name; the catalogue holds apf")
    if not sizing:
        parser.add_argument("sizes", help="a sizes file of 'set name value' lines, such as sizes/apf.tcl")
    parser.add_argument("--block-file", metavar="FILE", help="the block file (default blocks/BLOCK.toml)")
    parser.add_argument("--root", default=".", help="the folder that the block file's paths start from")
    parser.add_argument("--tables", default="build/tables", metavar="DIR", help="folder of the gm/ID tables")
    parser.add_argument("--jobs", type=int, default=1, help="table builds at a time, one ngspice thread each")
    parser.add_argument("--out", default="build/sizes", metavar="DIR", help="where the report is written")
    parser.add_argument("--plots", metavar="DIR", help="also draw the noise per uA and the Bode plot here")
    if sizing:
        parser.add_argument("--write", action="store_true",
                            help="also render the block's own sizes file, which the schematics and layouts read")
    args = parser.parse_args(argv)

    def say(line):
        print(f"{command_name}: {line}" if line and not line.startswith(" ") else line, flush=True)

    try:
        if args.block != "apf":
            raise block_file.BlockError(f"the catalogue has no block '{args.block}'; it holds apf")
        if args.jobs < 1:
            raise tables.TableError("--jobs must be at least 1")
        root = pathlib.Path(args.root)
        path = pathlib.Path(args.block_file) if args.block_file else root / "blocks" / f"{args.block}.toml"
        block = block_file.load(path, root)
        full = {"nfet": apf.widths(block, "nfet"), "pfet": apf.widths(block, "pfet")}
        library = Library(args.tables, args.jobs, report=say, full_widths=full)
        if sizing:
            sizes = dict(block.sizes)
            render.check(block.template_path, [*apf.CHOSEN, *block.sizes])
        else:
            sizes = sizes_file.read(args.sizes)
            apf.devices(sizes)

        # build every table that the run reads before any time is counted
        sizer = apf.Sizer(block, library, report=say)
        if sizing:
            sizer.tables_needed(sizes)
        else:
            apf.need_all(block, library, sizes)
        library.build(command)
        start = time.monotonic()
        if sizing:
            sizes = sizer.size()
            apf.need_all(block, library, sizes)
            library.build(command)
        prediction = sizer.evaluator.predict(sizes)
        seconds = time.monotonic() - start
        report.print_all(prediction, block, say)
        say(f"{'sized and predicted' if sizing else 'predicted'} in {seconds:.1f} s with the tables built, "
            f"{sizer.checks} designs checked")

        # write the report, and the sizes file that size chose
        out = pathlib.Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        name = args.block if sizing else f"{args.block}_predicted"
        extra = {"command": command, "seconds": seconds, "checks": sizer.checks,
                 "sizes_file": None if sizing else str(args.sizes)}
        (out / f"{name}.json").write_text(report.as_json(prediction, sizes, extra))
        say(f"wrote {out / f'{name}.json'}")
        if sizing:
            text, _ = render.render(block.template_path, sizes, block.path, block.root)
            render.write(out / f"{args.block}.tcl", text)
            say(f"wrote {out / f'{args.block}.tcl'}")
            if args.write:
                render.write(block.sizes_path, text)
                say(f"wrote {block.sizes_path}")
        else:
            text = pathlib.Path(args.sizes).read_text()
        if args.plots:
            from . import plots

            drawn = plots.draw(block, library, sizer, sizes, prediction, pathlib.Path(args.plots), say,
                               sizes_text=text, root=root.resolve(), work=out / f"{name}_ngspice")
            for written in drawn:
                say(f"wrote {written}")
    except search.Infeasible as error:
        print(f"whichwidth {command_name}: no size meets the budgets: {error}", file=sys.stderr)
        return 2
    except (block_file.BlockError, sizes_file.SizesError, tables.TableError, OutOfTable, bias.BiasError,
            render.RenderError, apf.DesignError, noise.NoiseError, ngspice.SimulationError) as error:
        print(f"whichwidth {command_name}: {error}", file=sys.stderr)
        return 2
    return 0


def lookup_command(argv):
    from . import lookup, tables

    parser = argparse.ArgumentParser(prog="whichwidth lookup",
                                     description="Read one bias point of a device from a gm/ID table.")
    parser.add_argument("table", help="a table file written by whichwidth tables")
    parser.add_argument("--gm-id", type=float, required=True, help="gm/ID in 1/V")
    parser.add_argument("--length", type=float, required=True, help="L in um")
    parser.add_argument("--vds", type=float, required=True, help="VDS magnitude in V")
    parser.add_argument("--vsb", type=float, default=0.0, help="VSB magnitude in V")
    args = parser.parse_args(argv)

    # Read the point and print every field
    try:
        point = lookup.load(args.table).at(args.gm_id, args.length, args.vds, args.vsb)
    except (tables.TableError, ValueError) as error:
        print(f"whichwidth lookup: {error}", file=sys.stderr)
        return 2
    for name, value in vars(point).items():
        print(f"{name} = {value}")
    return 0


def tables_command(argv, command):
    from . import lookup, tables

    parser = argparse.ArgumentParser(prog="whichwidth tables",
                                     description="Build or reuse the gm/ID tables of the kit's devices.")
    parser.add_argument("--corners", default=",".join(tables.CORNERS), help="process corners, comma-separated")
    parser.add_argument("--temps", default="27", help="temperatures in C, comma-separated")
    parser.add_argument("--devices", default=",".join(tables.DEVICES), help="devices, comma-separated")
    parser.add_argument("--jobs", type=int, default=1, help="corner runs at a time, one ngspice thread each")
    parser.add_argument("--out", default="build/tables", help="folder of the tables")
    parser.add_argument("--plots", metavar="DIR", help="write gm/ID plots of both devices at tt and 27 C here")
    parser.add_argument("--sweep", choices=sorted(tables.SWEEPS), default="full", help="grid of the sweep")
    parser.add_argument("--show", metavar="FILE", help="print what a table file holds and build nothing")
    parser.add_argument("--per-point", type=int, default=0, metavar="N",
                        help="also time N grid points with one kit load each, and print the ratio")
    args = parser.parse_args(argv)

    try:
        if args.show:
            show(lookup.load(args.show))
            return 0

        # check the request before anything is run
        corners = split(args.corners)
        for corner in corners:
            if corner not in tables.CORNERS:
                raise tables.TableError(f"unknown corner '{corner}': the tables cover {', '.join(tables.CORNERS)}")
        devices = split(args.devices)
        for device in devices:
            if device not in tables.DEVICES:
                raise tables.TableError(f"unknown device '{device}': the tables cover {', '.join(tables.DEVICES)}")
        try:
            temperatures = [float(value) for value in split(args.temps)]
        except ValueError:
            raise tables.TableError(f"--temps takes numbers in C, not '{args.temps}'") from None
        if not all(math.isfinite(value) for value in temperatures):
            raise tables.TableError(f"--temps takes finite numbers in C, not '{args.temps}'")
        if args.jobs < 1:
            raise tables.TableError("--jobs must be at least 1")
        if args.per_point < 0:
            raise tables.TableError("--per-point must not be negative")
        sweep = tables.SWEEPS[args.sweep]

        # put the tables of the plots into the same build
        build_corners, build_temperatures, build_devices = list(corners), list(temperatures), list(devices)
        if args.plots:
            if "tt" not in build_corners:
                build_corners.append("tt")
            if 27.0 not in build_temperatures:
                build_temperatures.append(27.0)
            build_devices = list(tables.DEVICES)

        start = time.monotonic()
        results = tables.build(build_corners, build_temperatures, build_devices, args.out, sweep, args.jobs,
                               command=command)
        summary(results)
        print(f"tables: finished in {time.monotonic() - start:.1f} s with --jobs {args.jobs}")
        if args.plots:
            for device in tables.DEVICES:
                for path in write_plots(lookup.find(device, "tt", 27.0, args.out), pathlib.Path(args.plots)):
                    print(f"tables: wrote {path}")
        if args.per_point:
            compare(results, corners[0], temperatures[0], devices[0], sweep, args.per_point, args.jobs)
    except (tables.TableError, lookup.OutOfTable) as error:
        print(f"whichwidth: tables: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("whichwidth: tables: interrupted, no table was left half-written", file=sys.stderr)
        return 130
    return 0


def split(text):
    from .tables import TableError

    values = [value.strip() for value in text.split(",") if value.strip()]
    if not values:
        raise TableError(f"empty list '{text}'")
    return values


def summary(results):
    rows = [("table", "points", "with noise", "time (s)", "status")]
    for result in results:
        status = "reused" if result.reused else "built"
        if result.negative_noise:
            status += f", {result.negative_noise} saturated points with no valid noise"
        rows.append((result.path.name, str(result.points), str(result.noise_points), f"{result.seconds:.1f}", status))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    for row in rows:
        cells = [row[0].ljust(widths[0])] + [cell.rjust(width) for cell, width in zip(row[1:4], widths[1:4])]
        print("tables: " + "  ".join(cells + [row[4]]))
    built = sorted({(result.corner, result.temperature): result.seconds
                    for result in results if not result.reused}.values())
    if built:
        print(f"tables: {len(built)} ngspice runs, one per corner and temperature, "
              f"the longest {built[-1]:.1f} s")


def show(table):
    import numpy

    meta = table.meta
    print(f"table: {table.path}")
    print(f"generated by: {meta.get('command', 'unknown')}")
    print(f"device: {meta.get('model')} ({table.device}), {table.corner}, {table.temperature:g} C")
    print(f"kit: {meta.get('kit_library')}, hash {meta.get('kit_hash')}")
    print(f"width: {meta['sweep']['width']:g} um, values per um")
    print("lengths (um): " + ", ".join(f"{value:g}" for value in table.lengths))
    print("VDS (V): " + ", ".join(f"{value:g}" for value in table.vds))
    print("VSB (V): " + ", ".join(f"{value:g}" for value in table.vsb))
    print(f"VGS (V): {table.vgs[0]:g} to {table.vgs[-1]:g}, {len(table.vgs)} points")
    noise = int(numpy.isfinite(table.arrays["noise_low"]).sum())
    print(f"points: {table.arrays['id'].size}, {noise} saturated with noise")
    middle = len(table.vds) // 2
    for length in table.lengths:
        low, high = table.range(length, table.vds[middle], table.vsb[0])
        print(f"gm/ID at L {length:g} um, VDS {table.vds[middle]:g} V, VSB {table.vsb[0]:g} V: "
              f"{low:.2f} to {high:.2f} /V")


def write_plots(table, folder):
    """gm/ID against ID/W, and fT against gm/ID, one curve per length."""
    import matplotlib
    import numpy

    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder.mkdir(parents=True, exist_ok=True)
    vds = table.vds[len(table.vds) // 2]
    vsb = table.vsb[0]
    vds_index = int(list(table.vds).index(vds))
    title = (f"{table.meta['model']}, {table.corner}, {table.temperature:g} C, "
             f"VDS {vds:g} V, VSB {vsb:g} V")
    stem = table.path.stem
    colors = matplotlib.colormaps["viridis"](numpy.linspace(0, 0.9, len(table.lengths)))
    paths = []

    figure, axes = pyplot.subplots(figsize=(7, 5))
    for index, length in enumerate(table.lengths):
        curve = table.curve((index, vds_index, 0))
        if curve.vgs is not None:
            axes.semilogx(numpy.exp(curve.log_current), curve.gm_id, color=colors[index], label=f"L {length:g} um")
    paths.append(save_plot(pyplot, figure, axes, "ID/W (A/um)", "gm/ID (1/V)", title, folder / f"{stem}_gmid.png"))

    figure, axes = pyplot.subplots(figsize=(7, 5))
    for index, length in enumerate(table.lengths):
        curve = table.curve((index, vds_index, 0))
        if curve.vgs is not None:
            axes.semilogy(curve.gm_id, curve.gm_id / numpy.exp(curve.log_cgg) / (2 * math.pi), color=colors[index],
                          label=f"L {length:g} um")
    paths.append(save_plot(pyplot, figure, axes, "gm/ID (1/V)", "fT (Hz)", title, folder / f"{stem}_ft.png"))
    return paths


def compare(results, corner, temperature, device, sweep, count, jobs):
    """Time grid points with one kit load each against the batch runs, in ngspice seconds a point."""
    from . import tables

    runs = {(result.corner, result.temperature): result.seconds for result in results if not result.reused}
    if not runs:
        raise tables.TableError("every table was reused, so there is no batch time to compare; "
                                "use an empty --out")
    points = sum(sweep.points for result in results if not result.reused)
    seconds = sum(runs.values())
    each = tables.per_point_seconds(corner, temperature, device, sweep, count, jobs)
    batch = seconds / points
    print(f"tables: one kit load per point: {each:.2f} s of ngspice a point ({count} points of {device}, "
          f"{corner} {temperature:g} C)")
    print(f"tables: batch: {seconds:.1f} s of ngspice for {points} points, {batch * 1e3:.3f} ms a point")
    print(f"tables: ratio {each / batch:.0f}; built one load per point, these tables would take "
          f"{each * points / 3600 / jobs:.0f} h on {jobs} cores")


if __name__ == "__main__":
    sys.exit(main())


def save_plot(pyplot, figure, axes, xlabel, ylabel, title, path):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.savefig(path, dpi=120, bbox_inches="tight")
    pyplot.close(figure)
    return path
