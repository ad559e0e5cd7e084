"""Testbenches on ideal stand-ins"""

import math
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
ERROR = re.compile(r"^\s*(error|fatal)\b|error:|failed!|simulation\(s\) aborted|timestep too small", re.I)
BIAS_ERROR = re.compile(r"^Error: VB .*bias never started", re.M)

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
FULL_SCALE = 3.5355e-6
ALLPASS = {"bias_share": 0.5, "pole_hz": 400e3, "low_shelf": 0, "high_shelf": 0, "square": 0, "cube": 0}


class Run:
    def __init__(self, log, returncode):
        self.log = log
        self.returncode = returncode
        self.errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
        self.figures = {}
        for line in log.splitlines():
            match = FIGURE.match(line)
            if match:
                self.figures.setdefault(match[1].lower(), []).append(float(match[2]))

    @property
    def failed(self):
        return self.returncode != 0 or bool(self.errors)

    def figure(self, name):
        assert not self.failed, f"ngspice failed: {self.errors[:3]} (exit {self.returncode})"
        values = self.figures.get(name, [])
        assert len(values) == 1, f"{name} printed {len(values)} times:\n{self.log[-2000:]}"
        return values[0]


def run_bench(tmp_path, bench, standin, **params):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    spinit = pathlib.Path(os.environ.get("PDK_ROOT", "nokit"), "sky130A", "libs.tech", "combined", "spinit")
    assert spinit.is_file(), f"no spinit under PDK_ROOT ({spinit})"

    # place the stand-in and the kit's start-up file beside the deck
    shutil.copy(spinit, tmp_path / ".spiceinit")
    shutil.copy(CASES / f"{standin}.spice", tmp_path / "standin.spice")

    # put the test's temperature, parameters and stand-in under the bench title
    title, *body = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    header = [title, ".temp 27", ".include standin.spice"]
    if params:
        header.insert(2, ".param " + " ".join(f"{name}={value:.10g}" for name, value in params.items()))
    (tmp_path / "run.sp").write_text("\n".join(header + body) + "\n")

    # run ngspice on one thread
    settings = ", ".join(f"{name}={value:g}" for name, value in params.items())
    print(f"{bench}.sp with {standin}.spice ({settings}) in {tmp_path}")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=120)
    (tmp_path / "run.log").write_text(done.stdout + done.stderr)
    run = Run(done.stdout + done.stderr, done.returncode)
    if run.figures:
        print("  " + ", ".join(f"{name} = {values[-1]:g}" for name, values in run.figures.items()))
    for line in run.errors[:5]:
        print(f"  {line}")
    return run


def allpass(**changes):
    return dict(ALLPASS, **changes)


def shelf(target_db):
    """Shelf step that gives target_db at the shelf's own corner"""
    ratio = 10 ** (target_db / 20)
    return math.sqrt(1 + 2 * (ratio**2 - 1)) - 1


def allpass_error_db(frequency, low_shelf, high_shelf):
    low = 1 + low_shelf / (1 + 1j * frequency / 100)
    high = 1 + high_shelf * (1j * frequency / 5e6) / (1 + 1j * frequency / 5e6)
    return abs(20 * math.log10(abs(low * high)))


def band_noise(ohm, corner_hz=None, start=100, stop=5e6):
    """Mean square of 4kT/R, high-passed at corner_hz, from start to stop"""
    width = stop - start
    if corner_hz:
        width -= corner_hz * (math.atan(stop / corner_hz) - math.atan(start / corner_hz))
    return 4 * BOLTZMANN * KELVIN / ohm * width


# ac


@pytest.mark.parametrize("pole_hz", [100e3, 400e3, 1e6])
def test_ac_reads_the_pole(tmp_path, pole_hz):
    run = run_bench(tmp_path, "ac", "allpass", **allpass(pole_hz=pole_hz))
    assert run.figure("fp_khz") == pytest.approx(pole_hz / 1e3, rel=5e-3)
    assert run.figure("gain_err_db") < 1e-3


@pytest.mark.parametrize("low_db, high_db", [
    (0.3, 0), (0, 0.3), (0.3, 0.1), (0.1, 0.3), (-0.3, 0.1), (0.51, 0), (0, 0.51),
])
def test_ac_reads_the_worst_band_edge(tmp_path, low_db, high_db):
    low_shelf, high_shelf = shelf(low_db), shelf(high_db)
    run = run_bench(tmp_path, "ac", "allpass", **allpass(low_shelf=low_shelf, high_shelf=high_shelf))

    # take the worst error over the band by hand
    grid = [100 * 5e4 ** (k / 2000) for k in range(2001)]
    expected = max(allpass_error_db(frequency, low_shelf, high_shelf) for frequency in grid)
    assert expected == pytest.approx(max(abs(low_db), abs(high_db)), abs=2e-3)

    measured = run.figure("gain_err_db")
    assert measured == pytest.approx(expected, rel=1e-2)
    if expected > 0.5:
        assert measured > 0.5


@pytest.mark.parametrize("standin, params", [
    ("resistive", {"bias_share": 0.5, "gain": -0.5, "supply_ohm": 1e12}),
    ("resistive", {"bias_share": 0.5, "gain": 0.5, "supply_ohm": 1e12}),
    ("allpass", allpass(pole_hz=200e6)),
], ids=["inverting", "non-inverting", "pole-past-sweep"])
def test_ac_without_crossing_gives_no_pole(tmp_path, standin, params):
    run = run_bench(tmp_path, "ac", standin, **params)
    assert run.failed or "fp_khz" not in run.figures


# dc


@pytest.mark.parametrize("idd", [50e-6, 400e-6])
def test_dc_reads_the_supply_current(tmp_path, idd):
    run = run_bench(tmp_path, "dc", "supply", bias_share=0.5, idd=idd)
    assert run.figure("idd_ua") == pytest.approx(idd * 1e6, rel=1e-6)


# noise


@pytest.mark.parametrize("ohm", [100e3, 1e6])
def test_noise_of_a_resistor(tmp_path, ohm):
    run = run_bench(tmp_path, "noise", "noise_resistor", bias_share=0.5, noise_ohm=ohm)
    rms = math.sqrt(band_noise(ohm))
    assert run.figure("out_rms_na") == pytest.approx(rms * 1e9, rel=1e-2)
    assert run.figure("dr_db") == pytest.approx(20 * math.log10(FULL_SCALE / rms), abs=20 * math.log10(1.01))


def test_noise_counts_the_top_of_the_band(tmp_path):
    ohm, farad = 100e3, 0.5e-12
    corner_hz = 1 / (2 * math.pi * ohm * farad)
    run = run_bench(tmp_path, "noise", "noise_highpass", bias_share=0.5, noise_ohm=ohm, noise_farad=farad)

    # check that the case hangs on the last part of the band, above 4.47 MHz
    rms = math.sqrt(band_noise(ohm, corner_hz))
    short = math.sqrt(band_noise(ohm, corner_hz, stop=100 * 10 ** (93 / 20)))
    assert rms / short > 1.05

    assert run.figure("out_rms_na") == pytest.approx(rms * 1e9, rel=1e-2)
    assert run.figure("dr_db") == pytest.approx(20 * math.log10(FULL_SCALE / rms), abs=20 * math.log10(1.01))


# thd


@pytest.mark.parametrize("square, cube", [(1, 8), (2, 0), (0, 10)])
def test_thd_of_known_terms(tmp_path, square, cube):
    run = run_bench(tmp_path, "thd", "allpass", **allpass(square=square, cube=cube))

    # sum the terms for 10 uA peak into 10 kOhm at unit all-pass gain
    amplitude = 0.1
    fundamental = amplitude + 0.75 * cube * amplitude**3
    second = square * amplitude**2 / 2
    third = cube * amplitude**3 / 4
    expected = 100 * math.hypot(second, third) / fundamental
    assert run.figure("thd_pct") == pytest.approx(expected, rel=2e-2)


def test_thd_of_a_linear_filter(tmp_path):
    run = run_bench(tmp_path, "thd", "allpass", **allpass())
    assert run.figure("thd_pct") < 0.01


# psrr


@pytest.mark.parametrize("gain, supply_ohm", [(0.5, 1e6), (0.25, 100e3)])
def test_psrr_of_a_resistive_leak(tmp_path, gain, supply_ohm):
    run = run_bench(tmp_path, "psrr", "resistive", bias_share=0.5, gain=gain, supply_ohm=supply_ohm)
    expected = 20 * math.log10(10e-6 * gain / (33e-3 / supply_ohm))
    assert run.figure("psrr_db") == pytest.approx(expected, abs=0.05)


# startup


@pytest.mark.parametrize("ohm, farad", [(1e6, 2e-12), (2e6, 2.5e-12)])
def test_startup_of_an_rc_bias(tmp_path, ohm, farad):
    run = run_bench(tmp_path, "startup", "startup_rc", bias_ohm=ohm, bias_farad=farad)

    # charge through the 1 us ramp, then settle to 1% of VDD
    tau, ramp = ohm * farad, 1e-6
    left = tau / ramp * (1 - math.exp(-ramp / tau))
    expected = tau * math.log(left / 0.01) * 1e6
    assert run.figure("t_start_us") == pytest.approx(expected, rel=2e-2)


# dead bias

DEAD = {
    "ac": ("allpass", allpass(bias_share=0)),
    "dc": ("supply", {"bias_share": 0, "idd": 100e-6}),
    "noise": ("noise_resistor", {"bias_share": 0, "noise_ohm": 100e3}),
    "thd": ("allpass", allpass(bias_share=0)),
    "psrr": ("resistive", {"bias_share": 0, "gain": 0.5, "supply_ohm": 1e6}),
    "startup": ("allpass", allpass(bias_share=0)),
    "bias": ("bias_divider", {"bias_share": 0, "nr_share": 0.0245, "vcg_share": 0.775}),
}
FIGURES = {"ac": ["fp_khz", "gain_err_db"], "dc": ["idd_ua"], "noise": ["out_rms_na", "dr_db"],
           "thd": ["thd_pct"], "psrr": ["psrr_db"], "startup": ["t_start_us"],
           "bias": ["vr1_mv", "vb_v", "vcg_v"]}


@pytest.mark.parametrize("bench", DEAD)
def test_dead_bias_gives_the_bench_error(tmp_path, bench):
    standin, params = DEAD[bench]
    run = run_bench(tmp_path, bench, standin, **params)
    assert BIAS_ERROR.search(run.log)


@pytest.mark.parametrize("bench", DEAD)
def test_dead_bias_gives_no_figure(tmp_path, bench):
    standin, params = DEAD[bench]
    run = run_bench(tmp_path, bench, standin, **params)
    assert not [name for name in FIGURES[bench] if name in run.figures]


# broken stand-in


@pytest.mark.parametrize("bench", DEAD)
def test_broken_standin_fails(tmp_path, bench):
    params = allpass()
    del params["pole_hz"]
    run = run_bench(tmp_path, bench, "allpass", **params)
    assert run.failed
    assert not [name for name in FIGURES[bench] if name in run.figures]


# bias


@pytest.mark.parametrize("nr_share, bias_share, vcg_share", [(0.0245, 0.385, 0.775), (0.0318, 0.41, 0.78)])
def test_bias_voltages(tmp_path, nr_share, bias_share, vcg_share):
    run = run_bench(tmp_path, "bias", "bias_divider", nr_share=nr_share, bias_share=bias_share, vcg_share=vcg_share)
    assert run.figure("vr1_mv") == pytest.approx(3.3e3 * nr_share, rel=1e-6)
    assert run.figure("vb_v") == pytest.approx(3.3 * bias_share, rel=1e-6)
    assert run.figure("vcg_v") == pytest.approx(3.3 * vcg_share, rel=1e-6)
