"""res_xhigh_po coefficient in the benches"""

import os
import pathlib
import re
import subprocess
import sys

import pytest

from whichwidth import tables, tempco

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "tempco"
COMMAND = ROOT / "benches" / "res_tempco.py"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Hand values of one 0.69 x 20 um segment at tt, from the model equations
WIDTH_EFFECTIVE = 0.69 - 0.056
HEAD = 188.2 / (WIDTH_EFFECTIVE + 1.41)
BODY = 2000.0 * (20 - 0.0592) / WIDTH_EFFECTIVE


def kit():
    return tables.kit_root() / "sky130A" / "libs.tech" / "combined"


def header(temp=27, res="nom", vdd=3.3):
    text = (CASES / "header.spice").read_text()
    return text.replace("KIT", str(kit())).replace("RES", res).replace("TEMP", f"{temp:g}").replace("VDD", f"{vdd:g}")


def card():
    return tempco.model_card((kit() / "continuous" / "models_resistors.spice").read_text())


def lengths(text):
    return [float(value) for value in re.findall(rf"(?<![\w.])l\s*=\s*({NUMBER})", text, re.I)]


def test_model_card_is_read_from_the_kit():
    found = card()
    print(f"model card: {found}")
    assert found["offset"] == pytest.approx(0.0592)
    assert found["tc2"] == pytest.approx(2.7e-6)
    assert found["tnom"] == pytest.approx(25)
    assert tempco.evaluate(found["tc1"], {tempco.SHEET: 2000.0}) == pytest.approx(-2.47e-3)


def test_resistance_moves_in_opposite_senses_about_25_c():
    found = card()
    below = tempco.body_scale(24.9, 2000.0, found)
    above = tempco.body_scale(25.1, 2000.0, found)
    print(f"body scale 24.9 C: {below:.7f}, 25.1 C: {above:.7f}")
    assert below > 1 > above
    assert tempco.body_scale(25.0, 2000.0, found) == pytest.approx(1.0)

    # the netlist lengths follow the same senses
    for temp, sense in ((24.9, 1), (25.1, -1)):
        text, total = tempco.scale_lengths((CASES / "resistor.spice").read_text(),
                                           tempco.body_scale(temp, 2000.0, found), found["offset"])
        assert total == 1
        assert (lengths(text)[0] - 20.0) * sense > 0


def test_body_scale_at_the_ends_of_the_range():
    found = card()
    for temp, expected in ((125, 1 - 2.47e-3 * 100 + 2.7e-6 * 100**2), (-40, 1 + 2.47e-3 * 65 + 2.7e-6 * 65**2)):
        scale = tempco.body_scale(temp, 2000.0, found)
        print(f"body scale at {temp} C: {scale:.6f}, by hand {expected:.6f}")
        assert scale == pytest.approx(expected, rel=1e-9)


def test_sheet_resistance_follows_the_corner():
    for res, expected in (("nom", 2000.0), ("high", 2300.0), ("low", 1700.0)):
        found = tempco.sheet_resistance(header(res=res))
        print(f"rs at res {res}: {found:g}")
        assert found == pytest.approx(expected)

    # a parameter file unlike the kit's shows the value is read, not typed
    odd = re.sub(r"^\.include \S*parameters_res_nom\.spice$", f".include {CASES / 'parameters_res_odd.spice'}",
                 header(), flags=re.M)
    assert tempco.sheet_resistance(odd) == pytest.approx(1334.0)


def test_process_monte_carlo_is_refused():
    with pytest.raises(tempco.TempcoError, match="MC_PR_SWITCH"):
        tempco.sheet_resistance(header().replace(".param MC_PR_SWITCH=0", ".param MC_PR_SWITCH=1"))


def test_header_without_one_parameter_file_fails():
    text = header()
    missing = re.sub(r"^\.include \S*parameters_res_nom\.spice\n", "", text, flags=re.M)
    with pytest.raises(tempco.TempcoError, match="0 resistor parameter files"):
        tempco.sheet_resistance(missing)
    doubled = text + f".include {kit() / 'continuous' / 'parameters_res_high.spice'}\n"
    with pytest.raises(tempco.TempcoError, match="2 resistor parameter files"):
        tempco.sheet_resistance(doubled)
    absent = text.replace("parameters_res_nom.spice", "parameters_res_nokit.spice")
    with pytest.raises(tempco.TempcoError, match="missing"):
        tempco.sheet_resistance(absent)


def test_both_netlist_forms_are_scaled():
    text, total = tempco.scale_lengths((CASES / "two_forms.spice").read_text(), 0.78, 0.0592)
    print(text)
    assert total == 3
    expected = [(length - 0.0592) * 0.78 + 0.0592 for length in (20, 39.6, 10)]
    assert lengths(text)[:3] == pytest.approx(expected, abs=1e-6)
    assert "L=14 W=16 nf=16" in text


def test_netlist_without_resistor_fails():
    with pytest.raises(tempco.TempcoError, match="no res_xhigh_po"):
        tempco.scale_lengths((CASES / "no_resistor.spice").read_text(), 0.78, 0.0592)


@pytest.mark.parametrize("line", [
    "X1 a b VSS sky130_fd_pr__res_xhigh_po_0p69 l=20u",
    "X1 a b VSS sky130_fd_pr__res_xhigh_po W=0.69 L={lr}",
    "X1 a b VSS sky130_fd_pr__res_xhigh_po W=0.69",
    "X1 a b VSS sky130_fd_pr__res_xhigh_po W=0.69 L=20 l=20",
    "X1 a b VSS sky130_fd_pr__res_xhigh_po_0p69 l=0.05",
])
def test_garbled_length_fails(line):
    print(f"line: {line}")
    with pytest.raises(tempco.TempcoError):
        tempco.scale_lengths(line + "\n", 0.78, 0.0592)


def test_garbled_model_card_fails():
    models = (kit() / "continuous" / "models_resistors.spice").read_text()
    with pytest.raises(tempco.TempcoError, match="resbody"):
        tempco.model_card(models.replace(".model resbody r tc1", ".model resbody r tc9"))
    with pytest.raises(tempco.TempcoError, match="hold no"):
        tempco.model_card(models.replace(".subckt  sky130_fd_pr__res_xhigh_po ", ".subckt nokit "))
    with pytest.raises(tempco.TempcoError, match="not an expression"):
        tempco.evaluate("2000*exp(1)", {})


def test_deck_puts_the_corner_parameters_last(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import res_tempco

    header_file = tmp_path / "header.spice"
    header_file.write_text(header(vdd=3.0))
    text = res_tempco.deck_text(CASES / "resistance.sp", header_file, tmp_path / "scaled.spice")
    values = re.findall(r"^\.param vdd=(\S+)", text, re.M)
    print(f"vdd settings in order: {values}")
    assert values[-1] == "3"
    assert text.splitlines()[0] == "res_xhigh_po segment resistance"
    assert text.rstrip().endswith(".end")


def run_command(tmp_path, bench, temp=None, env=None, netlist="resistor.spice"):
    """Run the bench command as signoff would, at temp with the nominal header."""
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if temp is not None:
        tables.write_spiceinit(tables.kit_root(), folder)
        (folder / "header.spice").write_text(header(temp=temp))
        (folder / "cells.spice").write_text((CASES / netlist).read_text())
        environment.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                           SIGNOFF_TEMP=f"{temp:g}", SIGNOFF_DIR=str(folder), SPICE_USERINIT_DIR=str(folder))
    environment.update(env or {})
    done = subprocess.run([sys.executable, str(COMMAND), str(bench)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)
    print(f"res_tempco {bench.name} at {temp} C: exit {done.returncode}")
    print(done.stderr.strip())
    return done


@pytest.mark.parametrize("bench, temp, env, status, message", [
    ("resistance.sp", None, {}, 2, "SIGNOFF_HEADER is not set"),
    ("nokit.sp", 27, {}, 2, "missing"),
    ("resistance.sp", 27, {"SIGNOFF_TEMP": "hot"}, 2, "not a temperature"),
    ("failing.sp", 27, {}, 1, "ngspice failed"),
], ids=["no settings", "missing bench", "garbled temperature", "bench reports an error"])
def test_command_refuses(tmp_path, bench, temp, env, status, message):
    done = run_command(tmp_path, CASES / bench, temp=temp, env=env)
    assert done.returncode == status
    assert message in done.stderr


def resistance(done):
    found = re.findall(rf"^r_ohm\s*=\s*({NUMBER})", done.stdout, re.M)
    assert done.returncode == 0 and len(found) == 1, done.stdout[-2000:]
    return float(found[0])


@pytest.mark.parametrize("temp", [-40, 125])
def test_segment_matches_the_hand_value(tmp_path, temp):
    # Heads keep their own coefficient, which ngspice applies
    step = temp - 25
    head = HEAD * (1 - 4.3e-4 * step - 1.3e-5 * step**2)
    body = BODY * (1 - 2.47e-3 * step + 2.7e-6 * step**2)
    simulated = resistance(run_command(tmp_path, CASES / "resistance.sp", temp=temp))
    print(f"segment at {temp} C: {simulated:.1f} ohm simulated, {2 * head + body:.1f} ohm by hand")
    assert simulated == pytest.approx(2 * head + body, rel=0.002)


def test_every_signoff_bench_applies_the_coefficient():
    import tomllib

    config = tomllib.loads((ROOT / "signoff" / "apf.toml").read_text())
    benches = config.get("bench", [])
    assert benches, "signoff/apf.toml lists no bench"
    for bench in benches:
        print(f"bench {bench['name']}: {bench.get('command', bench.get('deck'))}")
        assert "deck" not in bench
        words = bench["command"].split()
        assert words[:2] == ["python3", "benches/res_tempco.py"] and len(words) == 3
        assert (ROOT / words[2]).is_file()
        assert bench["cell"] == "apf"


# The n-diffusion resistor, whose card ngspice applies about 27 C instead of its tref of 30 C

def diffusion_by_hand(temp):
    """One 1 x 40 um res_generic_nd__hv at tt: 114 ohm/sq over a width grown by 2 x 8.5 nm."""
    step = temp - 30
    return 114.0 * 40 / 1.017 * (1 + 1.405e-3 * step + 4.233e-7 * step**2)


@pytest.mark.parametrize("temp", [-40, 125])
def test_diffusion_segment_matches_the_hand_value(tmp_path, temp):
    done = run_command(tmp_path, CASES / "resistance.sp", temp=temp, netlist="diffusion.spice")
    simulated = resistance(done)
    print(done.stdout.splitlines()[:3])
    print(f"n-diffusion segment at {temp} C: {simulated:.1f} ohm simulated, {diffusion_by_hand(temp):.1f} ohm by hand")
    assert simulated == pytest.approx(diffusion_by_hand(temp), rel=0.001)


def test_diffusion_card_is_read_from_the_kit():
    found = tempco.diffusion_card(header(), "sky130_fd_pr__res_generic_nd__hv")
    print(f"card: {found}")
    assert found == pytest.approx({"tc1": 1.405e-3, "tc2": 4.233e-7, "tref": 30.0})
    shift = tempco.reference_shift(27.0, found)
    print(f"shift at 27 C: {shift:.6f}")
    assert shift == pytest.approx(1 - 3 * 1.405e-3 + 9 * 4.233e-7, rel=1e-9)


@pytest.mark.parametrize("text, message", [
    ("X1 p VSS VSS sky130_fd_pr__res_generic_nd__hv w=1 l={lr}\n", "no one plain length"),
    ("X1 p VSS VSS sky130_fd_pr__res_generic_nd__hv w=1\n", "no one plain length"),
], ids=["length not a number", "no length"])
def test_garbled_diffusion_line_fails(text, message):
    with pytest.raises(tempco.TempcoError, match=message):
        tempco.scaled_diffusion(header(), text, 125.0)


def test_diffusion_without_its_models_fails():
    bare = "\n".join(line for line in header().splitlines() if "models_resistors" not in line)
    with pytest.raises(tempco.TempcoError, match="no included model file"):
        tempco.scaled_diffusion(bare, "X1 p VSS VSS sky130_fd_pr__res_generic_nd__hv w=1 l=40\n", 125.0)


def test_header_with_its_own_tnom_fails():
    with pytest.raises(tempco.TempcoError, match="tnom"):
        tempco.scaled_diffusion(header() + "\n.options tnom=30\n", "", 125.0)
