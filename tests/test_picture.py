"""Pictures of cell layouts for the documents."""
import random
import struct
import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import CASES, ROOT
from inirow_cells.views.picture import LIMIT_BYTES


def run(gds, png, *options):
    r = subprocess.run([sys.executable, "-m", "inirow_cells.views.picture", str(gds), str(png),
                        *options], cwd=ROOT, capture_output=True, text=True)
    return r.returncode, r.stderr


def png_size(path):
    """(width, height) from the PNG header."""
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and data[12:16] == b"IHDR"
    return struct.unpack(">II", data[16:24])


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    subprocess.run([sys.executable, "-m", "inirow_cells.build", "layouts", "--out", str(out)],
                   cwd=ROOT, check=True, capture_output=True)
    return out / "gds"


@pytest.mark.parametrize("cell, width", [("cc_pair", None), ("moscap_array", 800)])
def test_picture_of_built_cell(built, tmp_path, cell, width):
    png = tmp_path / f"{cell}.png"
    rc, err = run(built / f"{cell}.gds", png, *(["--width", str(width)] if width else []))
    assert rc == 0, err
    assert png_size(png)[0] == (width or 1200)
    assert png.stat().st_size < LIMIT_BYTES


def test_missing_gds_fails(tmp_path):
    rc, err = run(tmp_path / "absent.gds", tmp_path / "absent.png")
    assert rc == 1 and "no such layout" in err
    assert not (tmp_path / "absent.png").exists()


def test_garbled_gds_fails(tmp_path):
    rc, err = run(CASES / "garbled.gds", tmp_path / "garbled.png")
    assert rc == 1 and "unreadable layout" in err
    assert len(err.strip().splitlines()) == 1


def test_two_top_cells_fail(tmp_path):
    layout = kdb.Layout()
    met1 = layout.layer(68, 20)
    for name in ("left", "right"):
        layout.create_cell(name).shapes(met1).insert(kdb.DBox(0, 0, 2, 1))
    layout.write(str(tmp_path / "two.gds"))
    rc, err = run(tmp_path / "two.gds", tmp_path / "two.png")
    assert rc == 1 and "2 top cells" in err


def test_picture_over_limit_fails(tmp_path):
    # Seeded noise: scattered small boxes on six layers leave the PNG little to compress
    layout = kdb.Layout()
    top = layout.create_cell("noise")
    layers = [layout.layer(n, d) for n, d in [(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (66, 44)]]
    pick = random.Random(7)
    for _ in range(15000):
        x, y = pick.uniform(0, 20), pick.uniform(0, 20)
        top.shapes(pick.choice(layers)).insert(kdb.DBox(x, y, x + pick.uniform(0.05, 0.3),
                                                        y + pick.uniform(0.05, 0.3)))
    layout.write(str(tmp_path / "noise.gds"))
    rc, err = run(tmp_path / "noise.gds", tmp_path / "noise.png", "--width", "1600")
    assert rc == 1 and "bytes" in err
    assert not (tmp_path / "noise.png").exists()
