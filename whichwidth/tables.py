"""gm/ID tables from ngspice sweeps"""

import concurrent.futures
import dataclasses
import functools
import hashlib
import json
import math
import os
import pathlib
import re
import shlex
import shutil
import signal
import subprocess
import tempfile
import threading
import time

import numpy as np

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
LIBRARY = ("sky130A", "libs.tech", "combined", "sky130.lib.spice")
SPINIT = ("sky130A", "libs.tech", "combined", "spinit")
FORMAT = 3

# Sweep quantities and table arrays
PARAMETERS = ("id", "gm", "gds", "gmbs", "cgg", "cgso", "cgdo", "cgd", "cdg", "vth", "vdsat", "isub")
ARRAYS = ("id", "gm", "gds", "gmbs", "cgg", "cgd", "cdg", "cgdo", "vth", "vdsat", "isub",
          "noise_low", "noise_high", "flicker_low", "flicker_high")
UNITS = {"id": "A/um", "gm": "S/um", "gds": "S/um", "gmbs": "S/um", "cgg": "F/um", "cgd": "F/um", "cdg": "F/um",
         "cgdo": "F/um", "vth": "V", "vdsat": "V", "isub": "A/um",
         "noise_low": "A^2/Hz/um", "noise_high": "A^2/Hz/um", "flicker_low": "A^2/Hz/um",
         "flicker_high": "A^2/Hz/um"}
ERROR = re.compile(r"^\s*error\b|error:|aborted|unknown subckt|could not find|not found|cannot open"
                   r"|fatal|timestep too small|singular matrix", re.I)


class TableError(Exception):
    """A table could not be built, read or trusted."""


class KitError(TableError):
    """The kit, a corner of it or ngspice is missing."""


@dataclasses.dataclass(frozen=True)
class Sweep:
    name: str = "full"
    lengths: tuple = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0, 20.0)
    vgs_stop: float = 3.3
    vgs_step: float = 0.01
    vds: tuple = (0.2, 0.4, 0.6, 0.9, 1.2, 1.6, 2.0, 2.5, 3.0, 3.3)
    vsb: tuple = (0.0, 0.4, 0.8, 1.2)
    width: float = 5.0
    low_frequency: float = 100.0
    high_frequency: float = 1e6
    margin: float = 0.1
    noise: bool = True
    noise_step: int = 4

    @property
    def vgs(self):
        count = int(round(self.vgs_stop / self.vgs_step)) + 1
        return np.round(np.arange(count) * self.vgs_step, 9)

    @property
    def shape(self):
        return (len(self.lengths), len(self.vds), len(self.vsb), len(self.vgs))

    @property
    def points(self):
        return math.prod(self.shape)

    def describe(self):
        # A sweep with noise runs is described as before the noise flag, so its tables keep their hash
        fields = {field.name: getattr(self, field.name) for field in dataclasses.fields(self)}
        if fields["noise"]:
            del fields["noise"]
        if fields["noise_step"] == 1:
            del fields["noise_step"]
        return fields


FULL = Sweep()
TRIMMED = Sweep(name="trimmed", lengths=(0.5, 2.0, 8.0), vgs_step=0.025, vds=(1.2,), vsb=(0.0,), noise_step=1)
SWEEPS = {"full": FULL, "trimmed": TRIMMED}

# Smallest drawn sizes of both g5v0d10v5 devices, in um
SMALLEST_WIDTH = 0.42
SMALLEST_LENGTH = 0.5


def sized(width, lengths=None, noise=True):
    """The full sweep at another finger width or other lengths, or without the noise runs.

    The kit bins both devices by finger width and length, so a design reads a table swept at its
    own finger width and lengths. Its name carries them, for example w1 or w8_l6p5_dc.
    """
    width = float(width)
    lengths = FULL.lengths if lengths is None else tuple(sorted({float(value) for value in lengths}))
    if not (math.isfinite(width) and width >= SMALLEST_WIDTH):
        raise TableError(f"a finger width of {width:g} um is below the kit's {SMALLEST_WIDTH:g} um")
    if not lengths or not all(math.isfinite(value) and value >= SMALLEST_LENGTH for value in lengths):
        raise TableError(f"lengths {', '.join(f'{value:g}' for value in lengths)} um: each must be at least "
                         f"the kit's {SMALLEST_LENGTH:g} um")
    if width == FULL.width and lengths == FULL.lengths and noise:
        return FULL
    name = "w" + temperature_label(width)
    if lengths != FULL.lengths:
        name += "_l" + "_".join(temperature_label(value) for value in lengths)
    if not noise:
        name += "_dc"
    return dataclasses.replace(FULL, name=name, width=width, lengths=lengths, noise=noise)


@dataclasses.dataclass
class Result:
    device: str
    corner: str
    temperature: float
    path: pathlib.Path
    points: int
    noise_points: int
    seconds: float
    reused: bool
    negative_noise: int = 0


def temperature_label(temperature):
    return f"{temperature:g}".replace("-", "m").replace(".", "p")


def label_value(label):
    return float(label.replace("m", "-").replace("p", "."))


def table_name(device, corner, temperature, sweep=None):
    """The file of a table; a sweep of its own width or lengths adds its name."""
    suffix = "" if sweep is None or sweep.name in SWEEPS else f"_{sweep.name}"
    return f"{device}_{corner}_{temperature_label(temperature)}{suffix}.npz"


def name_in(folder, device, corner, temperature, sweep):
    """Whether a folder holds the table of a device at a corner, temperature and sweep."""
    return (pathlib.Path(folder) / table_name(device, corner, temperature, sweep)).is_file()


def current(folder, device, corner, temperature, sweep, pdk_root=None, kit=None):
    """Whether a folder holds that table as this kit, ngspice and builder would build it now.

    `kit` is the corner's kit digest where the caller keeps it, because it reads every model file.
    """
    path = pathlib.Path(folder) / table_name(device, corner, temperature, sweep)
    meta = read_meta(path) if path.is_file() else None
    if meta is None:
        return False
    kit = kit or kit_digest(kit_root(pdk_root), corner)
    return meta.get("hash") == table_hash(kit, device, corner, float(temperature), sweep, ngspice_version())


def parse_name(name):
    """The device, corner, temperature and sweep of a table's file name, or None for another name."""
    label = r"m?\d+(?:p\d+)?"
    match = re.fullmatch(rf"({'|'.join(DEVICES)})_({'|'.join(CORNERS)})_({label})"
                         rf"(?:_w({label})(_l{label}(?:_{label})*)?(_dc)?)?\.npz", name)
    if not match:
        return None
    device, corner, temperature, width, lengths, dc = match.groups()
    temperature = label_value(temperature)
    if width is None:
        return device, corner, temperature, None
    lengths = [label_value(item) for item in lengths[2:].split("_")] if lengths else None
    try:
        sweep = sized(label_value(width), lengths, noise=dc is None)
    except TableError:
        return None

    # refuse a name that the builder would spell otherwise, such as lengths out of order
    if table_name(device, corner, temperature, sweep) != name:
        return None
    return device, corner, temperature, sweep


def build_command(device, corner, temperature, sweep, folder):
    """The whichwidth tables command that builds the table of a device at a corner, temperature and sweep."""
    words = ["whichwidth", "tables", "--corners", corner, "--temps", f"{temperature:g}", "--devices", device]
    if sweep is not None and sweep.name == TRIMMED.name:
        words += ["--sweep", TRIMMED.name]
    elif sweep is not None:
        if sweep.width != FULL.width:
            words += ["--width", f"{sweep.width:g}"]
        if sweep.lengths != FULL.lengths:
            words += ["--lengths", ",".join(f"{value:g}" for value in sweep.lengths)]
        if not sweep.noise:
            words.append("--dc-only")
    return shlex.join([*words, "--out", str(folder)])


# Kit and ngspice

def kit_root(pdk_root=None):
    pdk_root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set, so the sky130A kit cannot be found")
    root = pathlib.Path(pdk_root)
    library = root.joinpath(*LIBRARY)
    if not library.is_file():
        raise KitError(f"no sky130A kit under PDK_ROOT ({root}): {'/'.join(LIBRARY)} is missing")
    if not root.joinpath(*SPINIT).is_file():
        raise KitError(f"the sky130A kit under PDK_ROOT ({root}) has no {'/'.join(SPINIT)}")
    return root


def library_sections(library):
    sections = set()
    for line in library.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            sections.add(words[1].lower())
    return sections


def check_corners(root, corners):
    library = root.joinpath(*LIBRARY)
    sections = library_sections(library)
    for corner in corners:
        if corner not in CORNERS:
            raise KitError(f"unknown corner '{corner}': the tables cover {', '.join(CORNERS)}")
        if corner not in sections:
            raise KitError(f"the kit's {library.name} has no section '{corner}'")


def model_files(library, section):
    """Every file that the kit's library section reads, in the order ngspice reads them."""
    files = []

    def walk(path, wanted):
        if not path.is_file():
            raise KitError(f"the kit's model file {path} is missing")
        if path in files and wanted is None:
            return
        if path not in files:
            files.append(path)
        active = wanted is None
        for line in path.read_text(errors="replace").splitlines():
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if wanted is not None:
                if keyword == ".lib" and len(words) == 2 and words[1].lower() == wanted:
                    active = True
                    continue
                if keyword == ".endl" and active:
                    return
            if not active:
                continue
            if keyword in (".include", ".inc") and len(words) >= 2:
                walk((path.parent / words[1].strip("'\"")).resolve(), None)
            elif keyword == ".lib" and len(words) >= 3:
                walk((path.parent / words[1].strip("'\"")).resolve(), words[2].lower())
        if wanted is not None and not active:
            raise KitError(f"{path.name} has no section '{wanted}'")

    walk(library.resolve(), section)
    return files


def kit_digest(root, corner):
    digest = hashlib.sha256()
    base = root.resolve()
    for path in model_files(root.joinpath(*LIBRARY), corner):
        try:
            name = str(path.relative_to(base))
        except ValueError:
            name = path.name
        digest.update(name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def write_spiceinit(root, folder):
    """Copy the kit's start-up file and hold ngspice to one thread."""
    text = root.joinpath(*SPINIT).read_text()
    # ngspice runs two OpenMP threads unless num_threads says otherwise, whatever OMP_NUM_THREADS holds,
    # and the second one only spins during noise analyses
    (folder / ".spiceinit").write_text(text.rstrip("\n") + "\nset num_threads=1\n")


@functools.lru_cache(maxsize=None)
def ngspice_version():
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise KitError("ngspice is not on PATH")
    done = subprocess.run([ngspice, "--version"], capture_output=True, text=True, timeout=60)
    for line in done.stdout.splitlines():
        match = re.search(r"ngspice-\S+", line)
        if match:
            return match.group(0)
    raise KitError(f"ngspice --version printed no version:\n{done.stdout[-500:]}{done.stderr[-500:]}")


def table_hash(kit, device, corner, temperature, sweep, version):
    content = {
        "format": FORMAT,
        "model": DEVICES[device],
        "corner": corner,
        "temperature": temperature,
        "sweep": sweep.describe(),
        "deck": deck_digest(corner, temperature, device, sweep),
        "kit": kit,
        "ngspice": version,
    }
    return hashlib.sha256(json.dumps(content, sort_keys=True).encode()).hexdigest()


def read_meta(path):
    """The metadata of a table file, or None where the file is missing or unreadable."""
    try:
        with np.load(path, allow_pickle=False) as data:
            meta = json.loads(str(data["meta"]))
            if any(name not in data.files for name in ARRAYS):
                return None
            return meta
    except Exception:
        return None


# Deck

def instance(device, index):
    return f"x{device[0]}{index}"


def vector(device, index, parameter):
    return f"@m.{instance(device, index)}.m{DEVICES[device]}[{parameter}]"


def noise_vector(device, index, flicker=False):
    name = f"onoise.m.{instance(device, index)}.m{DEVICES[device]}"
    return name + ".1overf" if flicker else name


def deck(library, corner, temperature, devices, sweep):
    """The sweep deck and the names of its dc and noise columns."""
    vgs = sweep.vgs
    lines = [
        f"* whichwidth gm/ID sweep, {corner} {temperature:g} C",
        f'.lib "{library}" {corner}',
        f".temp {temperature:g}",
        "",
        "* gate, drain and bulk of the nfet, mirrored for the pfet",
        "vg g 0 dc 0 ac 1",
        f"vd d 0 dc {sweep.vds[0]:g}",
        f"vb b 0 dc {0.0 - sweep.vsb[0]:g}",
        "eg gp 0 g 0 -1",
        "ed dp 0 d 0 -1",
        "eb bp 0 b 0 -1",
        "",
        "* one device per length, drain currents summed along the h chain at 1 V per A",
    ]
    nodes = {"nfet": ("g", "d", "b"), "pfet": ("gp", "dp", "bp")}
    chain = "0"
    for device in devices:
        gate, drain, bulk = nodes[device]
        for index, length in enumerate(sweep.lengths):
            name = instance(device, index)
            lines.append(f"v{name} {drain} d{name} 0")
            lines.append(f"{name} d{name} {gate} 0 {bulk} {DEVICES[device]} w={sweep.width:g} l={length:g}")
            lines.append(f"h{name} s{name} {chain} v{name} 1")
            chain = f"s{name}"

    dc_columns = [vector(device, index, parameter)
                  for device in devices for index in range(len(sweep.lengths)) for parameter in PARAMETERS]
    noise_columns = [noise_vector(device, index, flicker)
                     for device in devices for index in range(len(sweep.lengths)) for flicker in (False, True)]
    vdsat = [vector(device, index, "vdsat") for device in devices for index in range(len(sweep.lengths))]

    control = [
        "",
        ".control",
        "set wr_singlescale",
        "set appendwrite",
        "save all " + " ".join(dc_columns),
    ]
    steps = len(sweep.vds) * len(sweep.vsb)
    step = 0
    for vds_index, vds in enumerate(sweep.vds):
        for vsb_index, vsb in enumerate(sweep.vsb):
            step += 1
            control += [
                f"echo whichwidth: dc {step} {steps} vds {vds:g} vsb {vsb:g}",
                f"alter vd dc {vds:g}",
                f"alter vb dc {0.0 - vsb:g}",
                f"dc vg 0 {sweep.vgs_stop:g} {sweep.vgs_step:g}",
                "wrdata dc.txt " + " ".join(dc_columns),
                "let need = " + " + ".join(f"(abs({name}) lt {vds - sweep.margin:.6g})" for name in vdsat),
                "set sweep = $curplot",
                "setplot const",
                "let need = {$sweep}.need",
                "destroy all",
            ]
            if not sweep.noise:
                continue
            # Run the noise analysis at every noise_step-th gate voltage only, because it takes most of
            # the run's time; the points between are filled in their logarithm when the table is assembled.
            for vgs_index, value in enumerate(vgs):
                if vgs_index % sweep.noise_step:
                    continue
                point = (vds_index * len(sweep.vsb) + vsb_index) * len(vgs) + vgs_index
                control += [
                    f"if need[{vgs_index}] > 0",
                    f"alter vg dc {value:.6g}",
                    f"noise v({chain}) vg lin 2 {sweep.low_frequency:g} {sweep.high_frequency:g} 1",
                    "setplot previous",
                    f"let point = unitvec(2)*{point}",
                    "wrdata noise.txt point " + " ".join(noise_columns),
                    "destroy all",
                    f"echo whichwidth: noise {point}",
                    "end",
                ]
    control += ["echo whichwidth: done", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", dc_columns, noise_columns


def deck_digest(corner, temperature, device, sweep):
    """A digest of the deck that would sweep this device alone, with the kit's path left out."""
    text, _, _ = deck("LIBRARY", corner, temperature, [device], sweep)
    return hashlib.sha256(text.encode()).hexdigest()


# Output of the run

def read_dc(path, columns, sweep):
    """dc results as an array (vds, vsb, vgs, column)."""
    if not path.is_file():
        raise TableError("ngspice wrote no dc results")
    values = np.loadtxt(path, ndmin=2)
    shape = (len(sweep.vds) * len(sweep.vsb) * len(sweep.vgs), len(columns) + 1)
    if values.shape != shape:
        raise TableError(f"the dc results have shape {values.shape}, expected {shape}")
    values = values.reshape(len(sweep.vds), len(sweep.vsb), len(sweep.vgs), len(columns) + 1)
    if not np.allclose(values[..., 0], sweep.vgs, atol=1e-6):
        raise TableError("the dc sweeps ran over other gate voltages than the sweep asks for")
    return values[..., 1:]


def read_noise(path, columns, sweep):
    """Noise densities by grid point, as {point: (2 frequencies, column)}."""
    found = {}
    if not path.is_file():
        return found
    values = np.loadtxt(path, ndmin=2)
    if values.shape[1] != len(columns) + 2 or values.shape[0] % 2:
        raise TableError(f"the noise results have shape {values.shape}, expected pairs of "
                         f"{len(columns) + 2} columns")
    for start in range(0, values.shape[0], 2):
        pair = values[start:start + 2]
        if not np.allclose(pair[:, 0], (sweep.low_frequency, sweep.high_frequency), rtol=1e-6):
            raise TableError("the noise results hold other frequencies than the sweep asks for")
        found[int(round(pair[0, 1]))] = pair[:, 2:]
    return found


def assemble(dc, noise, devices, sweep):
    """Per-micron arrays (length, vds, vsb, vgs) for each device."""
    tables = {}
    lengths = len(sweep.lengths)
    negative = {}
    for device_index, device in enumerate(devices):
        arrays = {name: np.full(sweep.shape, np.nan) for name in ARRAYS}
        for length_index in range(lengths):
            base = (device_index * lengths + length_index) * len(PARAMETERS)
            column = {parameter: dc[..., base + offset] for offset, parameter in enumerate(PARAMETERS)}
            arrays["id"][length_index] = np.abs(column["id"]) / sweep.width
            arrays["gm"][length_index] = np.abs(column["gm"]) / sweep.width
            arrays["gds"][length_index] = np.abs(column["gds"]) / sweep.width
            arrays["gmbs"][length_index] = np.abs(column["gmbs"]) / sweep.width
            # add the overlap capacitances, which BSIM4 leaves out of cgg
            total = np.abs(column["cgg"]) + np.abs(column["cgso"]) + np.abs(column["cgdo"])
            arrays["cgg"][length_index] = total / sweep.width

            # keep the intrinsic gate-drain and drain-gate capacitances and the overlap apart, because
            # the first couples a drain back to its gate and the second delays the drain current
            arrays["cgd"][length_index] = np.abs(column["cgd"]) / sweep.width
            arrays["cdg"][length_index] = np.abs(column["cdg"]) / sweep.width
            arrays["cgdo"][length_index] = np.abs(column["cgdo"]) / sweep.width
            arrays["vth"][length_index] = np.abs(column["vth"])
            arrays["vdsat"][length_index] = np.abs(column["vdsat"])

            # keep the substrate current of impact ionisation, which leaves a short channel at a high
            # VDS through its body and adds to the drain current
            arrays["isub"][length_index] = np.abs(column["isub"]) / sweep.width

        # keep noise only in saturation, because the kit's thermal noise goes negative near triode
        vds = np.asarray(sweep.vds)[None, :, None, None]
        saturated = vds - arrays["vdsat"] > sweep.margin
        count = 0
        for point, pair in noise.items():
            vds_index, rest = divmod(point, len(sweep.vsb) * len(sweep.vgs))
            vsb_index, vgs_index = divmod(rest, len(sweep.vgs))
            for length_index in range(lengths):
                if not saturated[length_index, vds_index, vsb_index, vgs_index]:
                    continue
                column = 2 * (device_index * lengths + length_index)
                total = pair[:, column] ** 2 / sweep.width
                flicker = pair[:, column + 1] ** 2 / sweep.width
                thermal = total[1] - flicker[1]
                where = (length_index, vds_index, vsb_index, vgs_index)
                if not np.all(np.isfinite(total)) or not thermal > 0:
                    count += 1
                    continue
                arrays["noise_low"][where], arrays["noise_high"][where] = total
                arrays["flicker_low"][where], arrays["flicker_high"][where] = flicker
        if sweep.noise_step > 1:
            fill_noise(arrays, sweep.noise_step)
        tables[device] = arrays
        negative[device] = count
    return tables, negative


def fill_noise(arrays, step):
    """Fill the noise between two analysed gate voltages, straight in its logarithm.

    A point is filled only where both analysed neighbours hold noise, so the edge of saturation
    moves in by at most one step.
    """
    for name in ("noise_low", "noise_high", "flicker_low", "flicker_high"):
        array = arrays[name]
        count = array.shape[-1]
        for start in range(0, count - step, step):
            low, high = array[..., start], array[..., start + step]
            both = np.isfinite(low) & np.isfinite(high) & (low > 0) & (high > 0)
            for offset in range(1, step):
                share = offset / step
                with np.errstate(invalid="ignore", divide="ignore"):
                    filled = np.exp((1 - share) * np.log(low) + share * np.log(high))
                array[..., start + offset] = np.where(both, filled, np.nan)


def drop_partials(out):
    """Remove the partial tables and work folders that a killed build left.

    A build that is still running in another process keeps its own, which carry its process id.
    """
    for partial in pathlib.Path(out).glob(".*.partial"):
        owner = re.search(r"\.(\d+)\.[^.]*\.partial$", partial.name)
        if owner and process_alive(int(owner[1])):
            continue
        partial.unlink(missing_ok=True)
    for work in pathlib.Path(out).glob(".work/*"):
        owner = re.search(r"\.(\d+)\.[^.]*$", work.name)
        if owner and process_alive(int(owner[1])):
            continue
        shutil.rmtree(work, ignore_errors=True)


def work_folder(out, name):
    """A new folder under .work for one ngspice run, which carries the process id like a partial table."""
    parent = pathlib.Path(out) / ".work"
    for _ in range(10):
        parent.mkdir(parents=True, exist_ok=True)

        # Another build removes .work once it has emptied it, so the folder is made again when it has gone.
        try:
            return pathlib.Path(tempfile.mkdtemp(prefix=f"{name}.{os.getpid()}.", dir=parent))
        except FileNotFoundError:
            continue
    raise TableError(f"could not make a work folder under {parent}")


def process_alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def save_table(path, arrays, sweep, meta):
    """Write a table under a temporary name and rename it, so no partial table is ever seen."""
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, partial = tempfile.mkstemp(prefix=f".{path.stem}.{os.getpid()}.", suffix=".partial", dir=path.parent)
    try:
        os.fchmod(handle, 0o644)
        with os.fdopen(handle, "wb") as stream:
            np.savez_compressed(
                stream,
                meta=np.array(json.dumps(meta, sort_keys=True)),
                length=np.asarray(sweep.lengths, dtype=float),
                vds=np.asarray(sweep.vds, dtype=float),
                vsb=np.asarray(sweep.vsb, dtype=float),
                vgs=sweep.vgs,
                **{name: arrays[name] for name in ARRAYS},
            )
        os.replace(partial, path)
    except BaseException:
        pathlib.Path(partial).unlink(missing_ok=True)
        raise


def write_sidecar(path, meta, result):
    lines = [
        f"Generated by `{meta['command']}`. Do not edit.",
        "",
        f"device       {meta['model']}",
        f"corner       {meta['corner']}, {meta['temperature']:g} C",
        f"kit          {meta['kit_library']}",
        f"kit hash     {meta['kit_hash']}",
        f"table hash   {meta['hash']}",
        f"ngspice      {meta['ngspice']}",
        f"sweep        {meta['sweep']['name']}: L {', '.join(f'{value:g}' for value in meta['sweep']['lengths'])} um, "
        f"VGS 0 to {meta['sweep']['vgs_stop']:g} V in {meta['sweep']['vgs_step']:g} V, "
        f"VDS {', '.join(f'{value:g}' for value in meta['sweep']['vds'])} V, "
        f"VSB {', '.join(f'{value:g}' for value in meta['sweep']['vsb'])} V, W {meta['sweep']['width']:g} um",
        f"points       {result.points}, {result.noise_points} saturated with noise",
    ]
    write_whole(path.with_suffix(".txt"), "\n".join(lines) + "\n")


def write_whole(path, text):
    """Write a text file under a temporary name and rename it, like a table."""
    handle, partial = tempfile.mkstemp(prefix=f".{path.name}.{os.getpid()}.", suffix=".partial", dir=path.parent)
    try:
        os.fchmod(handle, 0o644)
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(partial, path)
    except BaseException:
        pathlib.Path(partial).unlink(missing_ok=True)
        raise


# Build

class Runner:
    """Runs ngspice jobs and ends every one of them on an interrupt."""

    def __init__(self):
        self.processes = set()
        self.lock = threading.Lock()
        self.stopping = False

    def run(self, command, folder, report, label):
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        with self.lock:
            if self.stopping:
                raise TableError("the build was interrupted")
            process = subprocess.Popen(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True, errors="replace",
                                       start_new_session=True)
            self.processes.add(process)
        log = []
        noise = 0
        shown = time.monotonic()
        try:
            for line in process.stdout:
                log.append(line)
                if line.startswith("whichwidth: noise"):
                    noise += 1
                    if time.monotonic() - shown > 15:
                        shown = time.monotonic()
                        report(f"tables: {label}: {noise} noise analyses so far")
                elif line.startswith("whichwidth: dc"):
                    words = line.split()
                    report(f"tables: {label}: dc sweep {words[2]} of {words[3]} (VDS {words[5]} V, VSB {words[7]} V)")
            process.wait()
        finally:
            with self.lock:
                self.processes.discard(process)
        text = "".join(log)
        (folder / "ngspice.log").write_text(text)
        return process.returncode, text

    def stop(self):
        with self.lock:
            self.stopping = True
            for process in self.processes:
                try:
                    os.killpg(process.pid, signal.SIGTERM)
                except ProcessLookupError:
                    pass


def run_label(corner, temperature, devices, sweep, first, total):
    """The numbers of a corner run's tables among those of the whole build, and what they hold."""
    numbers = " and ".join(str(first + index) for index in range(len(devices)))
    numbers = f"table{'s' if len(devices) > 1 else ''} {numbers} of {total}"
    lengths = sweep.lengths
    span = f"L {lengths[0]:g} um" if len(lengths) == 1 else \
        f"L {lengths[0]:g} to {lengths[-1]:g} um in {len(lengths)} lengths"
    return numbers, (f"{' and '.join(devices)}, {corner} {temperature:g} C, W {sweep.width:g} um, {span}"
                     f"{'' if sweep.noise else ', no noise'}")


def build_corner(root, corner, temperature, devices, sweep, out, runner, report, command, first, total):
    """Run one ngspice process for one corner and temperature and write a table per device.

    Its tables are numbered from `first` among the `total` of the build.
    """
    label = f"{corner} {temperature:g} C"
    numbers, what = run_label(corner, temperature, devices, sweep, first, total)
    library = root.joinpath(*LIBRARY)
    kit = kit_digest(root, corner)
    version = ngspice_version()
    ngspice = shutil.which("ngspice")

    # write the deck beside the kit's start-up file
    work = work_folder(out, f"{corner}_{temperature_label(temperature)}_{sweep.name}")
    write_spiceinit(root, work)
    text, dc_columns, noise_columns = deck(library, corner, temperature, devices, sweep)
    (work / "sweep.sp").write_text(text)

    # run the sweep
    start = time.monotonic()
    steps = len(sweep.vds) * len(sweep.vsb)
    report(f"tables: {numbers}: {what}: one ngspice run of {steps} dc sweep{'s' if steps > 1 else ''} "
           f"of {len(sweep.vgs)} points")
    returncode, log = runner.run([ngspice, "-b", "sweep.sp"], work, report, numbers)
    seconds = time.monotonic() - start
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if returncode != 0 or errors or "whichwidth: done" not in log:
        reason = "; ".join(errors[:3]) or f"exit status {returncode}"
        raise TableError(f"ngspice failed at {label}: {reason} (log in {work / 'ngspice.log'})")

    # read the results
    dc = read_dc(work / "dc.txt", dc_columns, sweep)
    noise = read_noise(work / "noise.txt", noise_columns, sweep)
    tables, negative = assemble(dc, noise, devices, sweep)

    # write one table per device
    results = []
    for device in devices:
        path = out / table_name(device, corner, temperature, sweep)
        meta = {
            "generated": True,
            "command": command,
            "format": FORMAT,
            "device": device,
            "model": DEVICES[device],
            "corner": corner,
            "temperature": temperature,
            "kit_library": "$PDK_ROOT/" + "/".join(LIBRARY),
            "kit_hash": kit,
            "ngspice": version,
            "sweep": sweep.describe(),
            "hash": table_hash(kit, device, corner, temperature, sweep, version),
            "units": UNITS,
            "seconds": round(seconds, 1),
        }
        arrays = tables[device]
        result = Result(device, corner, temperature, path, sweep.points,
                        int(np.isfinite(arrays["noise_low"]).sum()), seconds, False, negative[device])
        save_table(path, arrays, sweep, meta)
        write_sidecar(path, meta, result)
        results.append(result)
    shutil.rmtree(work, ignore_errors=True)
    try:
        work.parent.rmdir()
    except OSError:
        pass
    return results


def plan(root, corners, temperatures, devices, sweep, out, report):
    """Split the tables into those to reuse and the corner runs to make."""
    version = ngspice_version()
    reused = []
    runs = []
    for corner in corners:
        kit = kit_digest(root, corner)
        for temperature in temperatures:
            stale = []
            for device in devices:
                path = out / table_name(device, corner, temperature, sweep)
                meta = read_meta(path) if path.exists() else None
                if meta is not None and meta.get("hash") == table_hash(kit, device, corner, temperature,
                                                                        sweep, version):
                    with np.load(path, allow_pickle=False) as data:
                        noise_points = int(np.isfinite(data["noise_low"]).sum())
                    reused.append(Result(device, corner, temperature, path, sweep.points, noise_points, 0.0, True))
                    continue
                if path.exists():
                    why = "unreadable" if meta is None else "made from another kit, model or sweep"
                    report(f"tables: {path.name} is {why}, so it is rebuilt")
                stale.append(device)
            if stale:
                runs.append((corner, temperature, tuple(stale)))
    return reused, runs


def build(corners=CORNERS, temperatures=(27.0,), devices=tuple(DEVICES), out="build/tables", sweep=FULL,
          jobs=1, pdk_root=None, report=print, command="whichwidth tables"):
    """Build or reuse a table per device, corner and temperature, and return what was done."""
    out = pathlib.Path(out)
    root = kit_root(pdk_root)
    check_corners(root, corners)
    for device in devices:
        if device not in DEVICES:
            raise TableError(f"unknown device '{device}': the tables cover {', '.join(DEVICES)}")

    drop_partials(out)

    reused, runs = plan(root, corners, temperatures, devices, sweep, out, report)
    results = list(reused) + execute(root, [(*run, sweep) for run in runs], out, jobs, report, command)
    order = [(device, corner, temperature) for corner in corners for temperature in temperatures for device in devices]
    results.sort(key=lambda result: order.index((result.device, result.corner, result.temperature)))
    return results


def execute(root, runs, out, jobs, report, command):
    """Make the corner runs (corner, temperature, devices, sweep), a few at a time, and return their results."""
    runner = Runner()
    results = []
    failures = []

    # number the tables in the order of the runs
    total = sum(len(devices) for _, _, devices, _ in runs)
    firsts = [1]
    for _, _, devices, _ in runs:
        firsts.append(firsts[-1] + len(devices))

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(build_corner, root, corner, temperature, devices, sweep, out, runner, report, command,
                               first, total)
                   for (corner, temperature, devices, sweep), first in zip(runs, firsts)]
        try:
            for future in concurrent.futures.as_completed(futures):
                try:
                    results.extend(future.result())
                except TableError as error:
                    failures.append(error)
                    runner.stop()
        except BaseException:
            runner.stop()
            for future in futures:
                future.cancel()
            raise
    if failures:
        raise failures[0]
    return results


def ensure(requests, out="build/tables", jobs=1, pdk_root=None, report=print, command="whichwidth"):
    """Build what is missing of the tables (device, corner, temperature, sweep), and return their paths."""
    out = pathlib.Path(out)
    requests = list(dict.fromkeys(requests))
    root = kit_root(pdk_root)
    check_corners(root, sorted({corner for _, corner, _, _ in requests}))
    for device, _, _, _ in requests:
        if device not in DEVICES:
            raise TableError(f"unknown device '{device}': the tables cover {', '.join(DEVICES)}")
    drop_partials(out)

    # plan one ngspice run per corner, temperature and sweep
    groups = {}
    for device, corner, temperature, sweep in requests:
        groups.setdefault((corner, float(temperature), sweep), []).append(device)
    runs = []
    for (corner, temperature, sweep), devices in groups.items():
        _, stale = plan(root, [corner], [temperature], devices, sweep, out, report)
        runs += [(*run, sweep) for run in stale]
    if runs:
        report(f"tables: building {sum(len(run[2]) for run in runs)} tables in {len(runs)} ngspice runs")
    execute(root, runs, out, jobs, report, command)
    return {request: out / table_name(request[0], request[1], request[2], request[3]) for request in requests}


# Benchmark with one model load per point

def per_point_seconds(corner, temperature, device, sweep, count, jobs=1, pdk_root=None, report=print):
    """Mean ngspice seconds of a grid point run on its own, loading the kit, for `count` points."""
    root = kit_root(pdk_root)
    check_corners(root, [corner])
    library = root.joinpath(*LIBRARY)
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise KitError("ngspice is not on PATH")
    picks = np.linspace(0, sweep.points - 1, count).round().astype(int)
    work = pathlib.Path(tempfile.mkdtemp(prefix="whichwidth-points-"))
    model = DEVICES[device]
    sign = 1 if device == "nfet" else -1

    def one(index):
        length_index, vds_index, vsb_index, vgs_index = np.unravel_index(picks[index], sweep.shape)
        folder = work / f"point{index}"
        folder.mkdir()
        write_spiceinit(root, folder)
        deck = [
            f"* one grid point of {device}",
            f'.lib "{library}" {corner}',
            f".temp {temperature:g}",
            f"vg g 0 dc {sign * sweep.vgs[vgs_index]:g} ac 1",
            f"vd d 0 dc {sign * sweep.vds[vds_index]:g}",
            f"vb b 0 dc {-sign * sweep.vsb[vsb_index]:g}",
            "vsense d dx 0",
            f"x1 dx g 0 b {model} w={sweep.width:g} l={sweep.lengths[length_index]:g}",
            "h1 sense 0 vsense 1",
            ".control",
            "save all " + " ".join(f"@m.x1.m{model}[{parameter}]" for parameter in PARAMETERS),
            "op",
            f"noise v(sense) vg lin 2 {sweep.low_frequency:g} {sweep.high_frequency:g} 1",
            "echo whichwidth: done",
            ".endc",
            ".end",
        ]
        (folder / "point.sp").write_text("\n".join(deck) + "\n")
        start = time.monotonic()
        done = subprocess.run([ngspice, "-b", "point.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=300)
        if done.returncode != 0 or "whichwidth: done" not in done.stdout:
            raise TableError(f"ngspice failed on a single grid point (in {folder})")
        return time.monotonic() - start

    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            durations = []
            for finished, seconds in enumerate(pool.map(one, range(count)), 1):
                durations.append(seconds)
                report(f"tables: one load per point, {finished} of {count} points, {seconds:.2f} s")
    finally:
        shutil.rmtree(work, ignore_errors=True)
    return sum(durations) / count
