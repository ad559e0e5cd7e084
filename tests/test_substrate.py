"""Substrate current of impact ionisation against ngspice"""

import dataclasses
import os
import pathlib

import pytest

from whichwidth import apf, lookup, tables
from whichwidth.library import Device, Library

from test_lookup import run_ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLES = str(ROOT / "build" / "tables")
JOBS = max(1, min(2, len(os.sched_getaffinity(0))))

# M3 of the tool's core: a pfet of 2 um fingers and 2 um length, read between the table's VDS nodes
# of 2.0 and 2.5 V
WIDTH, LENGTH, VDS, GM_ID = 2.0, 2.0, 2.3, 5.0


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    library = Library(TABLES, JOBS, full_widths={"pfet": (WIDTH,)})
    library.need("pfet", "tt", 27.0, WIDTH, LENGTH, noise=True)
    library.build()
    point = library.table("pfet", "tt", 27.0, WIDTH, LENGTH, True).at(GM_ID, LENGTH, VDS)
    pfet = tables.DEVICES["pfet"]
    values = run_ngspice(tmp_path_factory.mktemp("substrate"), f"""* substrate current of one pfet
.lib "LIBRARY" tt
.temp 27
vg g 0 dc {-point.vgs:.6f}
vd d 0 dc {-VDS}
xp d g 0 0 {pfet} w={WIDTH} l={LENGTH}
.control
save all @m.xp.m{pfet}[id] @m.xp.m{pfet}[isub]
op
let share = abs(@m.xp.m{pfet}[isub] / @m.xp.m{pfet}[id])
print share
.endc
.end
""")
    return point, values["share"]


def test_the_table_reads_the_substrate_current_between_its_vds_nodes(direct):
    point, share = direct
    print(f"pfet {WIDTH:g} x {LENGTH:g} um at VDS {VDS} V, gm/ID {GM_ID}: Isub/ID {point.isub_id:.4e} from the "
          f"table against {share:.4e} from ngspice")
    assert share > 1e-3
    assert abs(point.isub_id / share - 1) <= 0.25


def fake(substrate):
    device = Device("pfet", WIDTH, LENGTH, 3)
    point = lookup.Point(device="pfet", gm_id=5.0, length=LENGTH, vds=VDS, vsb=0.0, vgs=1.2, id_per_um=1e-6,
                         gm_gds=100.0, ft=1e8, vdsat=0.3, gmbs_gm=0.0, cgd_cgg=0.0, cdg_cgg=0.0, cgdo_cgg=0.0,
                         isub_id=0.02, white_per_ua=1e-24, flicker_per_ua=1e-22, flicker_frequency=100.0,
                         flicker_slope=1.0, gamma=1.0, saturated=True)
    return apf.Operating("tt", 27.0, 3.3, None, {"m3": 10e-6}, {"m3": point}, {}, {}, {"m3": device},
                         substrate=substrate)


def test_the_substrate_conductances_join_gm_and_gds():
    plain = fake({"m3": (0.0, 0.0)}).small("m3")
    moved = fake({"m3": (-0.2e-6, 1.0e-6)}).small("m3")
    print(f"gm {plain[0]:.4e} to {moved[0]:.4e} S, gds {plain[1]:.4e} to {moved[1]:.4e} S")
    assert moved[0] == pytest.approx(plain[0] - 0.2e-6)
    assert moved[1] == pytest.approx(plain[1] + 1.0e-6)
    assert moved[3] == plain[3]
    assert dataclasses.replace(fake(None)).small("m3") == plain
