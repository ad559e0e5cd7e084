"""Plots of a sized block"""

import math
import pathlib

import numpy as np

from . import apf, ngspice, noise
from .lookup import OutOfTable

# Devices whose noise the predictions carry to OUT, which apf.need asks with noise
NOISY = (*apf.CORE, "m11", "m12")


def curve_lengths(block, library, parts, names):
    """The lengths of a group's curves: every length of the search where its finger has a full table."""
    reference = parts[names[0]]
    full = reference.width in library.full_widths.get(reference.kind, ())
    return block["search.lengths"] if full else [reference.length]


def need(block, library, sizes):
    """Ask for the tables of the noise curves, which the sizing itself may not read."""
    parts = apf.devices(sizes)
    for group in apf.GROUPS:
        names = [name for name in apf.GROUPS[group] if name in NOISY]
        if not names:
            continue
        for length in curve_lengths(block, library, parts, names):
            for name in names:
                library.need(parts[name].kind, "tt", 27.0, parts[name].width, length, noise=True)


def group_curves(block, library, sizes, names, nominal, gains, frequencies):
    """Output noise of a group's devices (A rms) against gm/ID, one curve per length."""
    parts = apf.devices(sizes)
    grid = np.array(apf.gm_id_grid(block))
    curves = {}
    for length in curve_lengths(block, library, parts, names):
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
    nominal, gains = sizer.nominal(sizes)
    written = [draw_noise(block, library, sizes, nominal, gains, sizer.evaluator.frequencies, folder)]
    written.append(draw_bode(block, prediction, folder, say, sizes_text, root, work))
    return written


def draw_noise(block, library, sizes, nominal, gains, frequencies, folder):
    """Noise per uA of supply against gm/ID, one panel per group whose noise reaches OUT."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    supply_ua = nominal.supply * 1e6
    parts = apf.devices(sizes)

    # leave out the VCG stack, whose noise the predictions do not carry to OUT
    panels = {group: [name for name in names if name in gains] for group, names in apf.GROUPS.items()}
    panels = {group: names for group, names in panels.items() if names}

    figure, axes = pyplot.subplots(len(panels), 1, figsize=(7, 3.2 * len(panels)), squeeze=False)
    for axis, (group, names) in zip(axes[:, 0], panels.items()):
        grid, curves = group_curves(block, library, sizes, names, nominal, gains, frequencies)
        colors = matplotlib.colormaps["viridis"](np.linspace(0, 0.9, max(len(curves), 1)))
        for color, (length, values) in zip(colors, curves.items()):
            if np.isfinite(values).any():
                axis.plot(grid, values * 1e12 / supply_ua, color=color, label=f"L {length:g} um")
        name = names[0]
        part = parts[name]
        chosen = noise.total(own_noise(library, sizes, names, nominal, gains, frequencies))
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
    return path


def draw_bode(block, prediction, folder, say=print, sizes_text=None, root=".", work=None):
    """The predicted response, beside the schematic's in ngspice when the sizes text is given."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    frequency = np.geomspace(10, 50e6, 600)
    reply = apf.response(block, prediction["operating"])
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
    return path


def own_noise(library, sizes, names, nominal, gains, frequencies):
    """The noise of each named device at its present design."""
    parts = apf.devices(sizes)
    found = {}
    for name in names:
        device = parts[name]
        point = nominal.points[name]
        table = library.table(device.kind, "tt", 27.0, device.width, device.length, True)
        at = table.at(point.gm_id, device.length, point.vds, point.vsb)
        density = device.count * noise.density(at, nominal.currents[name] * 1e6, frequencies)
        found[name] = noise.rms(frequencies, density * gains[name] ** 2)
    return found
