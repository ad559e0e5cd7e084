"""Plots of a sized block"""

import math
import pathlib

import numpy as np

from . import apf, ngspice, noise
from .lookup import OutOfTable


def group_curves(sizer, sizes, group, nominal, gains):
    """Output noise of one group (A rms) against gm/ID, one curve per length that has a table."""
    block, library = sizer.block, sizer.library
    parts = apf.devices(sizes)
    names = [name for name in apf.GROUPS[group] if name in gains]
    reference = parts[names[0]]
    full = reference.width in library.full_widths.get(reference.kind, ())
    lengths = block["search.lengths"] if full else [reference.length]
    grid = np.array(apf.gm_id_grid(block))
    frequencies = sizer.evaluator.frequencies
    curves = {}
    for length in lengths:
        values = []
        for gm_id in grid:
            power = 0.0
            try:
                for name in names:
                    device = parts[name]
                    point = nominal.points[name]
                    table = library.table(device.kind, "tt", 27.0, device.width, length, True)
                    found = table.at(gm_id, length, point.vds, point.vsb)
                    density = device.count * noise.density(found, nominal.currents[name] * 1e6, frequencies)
                    power += noise.rms(frequencies, density * gains[name] ** 2) ** 2
            except (OutOfTable, noise.NoiseError):
                power = math.nan
            values.append(math.sqrt(power))
        curves[length] = np.array(values)
    return grid, curves


def draw(block, library, sizer, sizes, prediction, folder, say=print, sizes_text=None, root=".", work=None):
    """Write the noise plot of every group and the Bode plot; returns the files written."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    nominal = prediction["operating"]
    gains = sizer.gains(sizes, nominal)
    supply_ua = nominal.supply * 1e6
    written = []

    # noise per uA of supply against gm/ID, one panel per group
    groups = list(apf.GROUPS)
    figure, axes = pyplot.subplots(len(groups), 1, figsize=(7, 3.2 * len(groups)))
    for axis, group in zip(axes, groups):
        grid, curves = group_curves(sizer, sizes, group, nominal, gains)
        colors = matplotlib.colormaps["viridis"](np.linspace(0, 0.9, max(len(curves), 1)))
        for color, (length, values) in zip(colors, curves.items()):
            axis.plot(grid, values * 1e12 / supply_ua, color=color, label=f"L {length:g} um")
        name = apf.GROUPS[group][0]
        part = nominal.parts[name]
        chosen = noise.total({item: value for item, value in _own(sizer, sizes, group, nominal, gains).items()})
        axis.plot([nominal.points[name].gm_id], [chosen * 1e12 / supply_ua], "o", color="red",
                  label=f"chosen: L {part.length:g} um, {part.width:g} um x {part.fingers}")
        axis.set_title(f"{group}, at its present current and voltages", fontsize=9)
        axis.set_xlabel("gm/ID of " + name.upper() + " (1/V)")
        axis.set_ylabel("pA rms per uA of supply")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    path = folder / f"{block.name}_noise_per_ua.png"
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
    written.append(path)

    # the predicted response beside the schematic's in ngspice
    frequency = np.geomspace(10, 50e6, 600)
    reply = apf.response(block, nominal)
    transfer = reply.transfer(frequency)
    figure, (gain_axis, phase_axis) = pyplot.subplots(2, 1, figsize=(7, 6), sharex=True)
    gain_axis.semilogx(frequency, 20 * np.log10(np.abs(transfer)), label="whichwidth")
    phase_axis.semilogx(frequency, np.degrees(np.angle(transfer)) % 360, label="whichwidth")
    if sizes_text is not None:
        simulation_folder = pathlib.Path(work or folder / "ngspice")
        ngspice.simulate(sizes_text, simulation_folder, root=root, benches=("bode",), say=say)
        measured, gain, phase = ngspice.read_bode(simulation_folder / ngspice.OUT)
        gain_axis.semilogx(measured, gain, "--", label="ngspice, schematic")
        phase_axis.semilogx(measured, phase, "--", label="ngspice, schematic")
    gain_axis.set_ylabel("|iout/iin| (dB)")
    phase_axis.set_ylabel("phase (degrees)")
    phase_axis.set_xlabel("frequency (Hz)")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8)
    gain_axis.set_title(f"{block.name} at tt_27c: fp {prediction['fp_khz']:.1f} kHz predicted", fontsize=9)
    path = folder / f"{block.name}_bode.png"
    figure.savefig(path, dpi=110, bbox_inches="tight")
    pyplot.close(figure)
    written.append(path)
    return written


def _own(sizer, sizes, group, nominal, gains):
    """The noise of each device of a group at its present design."""
    parts = apf.devices(sizes)
    frequencies = sizer.evaluator.frequencies
    found = {}
    for name in apf.GROUPS[group]:
        if name not in gains:
            continue
        device = parts[name]
        point = nominal.points[name]
        table = sizer.library.table(device.kind, "tt", 27.0, device.width, device.length, True)
        at = table.at(point.gm_id, device.length, point.vds, point.vsb)
        density = device.count * noise.density(at, nominal.currents[name] * 1e6, frequencies)
        found[name] = noise.rms(frequencies, density * gains[name] ** 2)
    return found
