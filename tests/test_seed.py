"""model/seed.py: the sample's header and cells handed to the model bench."""
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent))
from model import seed  # noqa: E402

RUN = "* run at tt\n.param MC_MM_SWITCH=1\n.option seed=12 reltol=1e-4\n.temp 27\n.param vdd=3.3\n.param dvdd=1.8\n" \
      ".include cells.spice\n.param pix=0.7\nxdut a b column\n.end\n"
CELLS = ("* core\n.subckt core a b\n.ends core\n\n* sky130_fd_sc_hd__nor2_1\n.subckt sky130_fd_sc_hd__nor2_1 A B Y\n"
         "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends sky130_fd_sc_hd__nor2_1\n\n"
         "* latch\n.subckt latch a b\n.ends latch\n")


def write(folder, run=RUN, cells=CELLS, post="trip_mv = 2.17471\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(run)
    (folder / "cells.spice").write_text(cells)
    (folder / "post.log").write_text(post)
    return folder


def test_header_and_cells(tmp_path):
    header, cells = seed.split_sample(write(tmp_path / "sample"))
    assert header.endswith(".param dvdd=1.8\n") and ".include" not in header
    assert "nor2" not in cells and ".subckt core a b" in cells and ".subckt latch a b" in cells
    env = seed.environment(tmp_path / "sample", tmp_path / "out")
    assert (env["SIGNOFF_DVDD"], env["SIGNOFF_TEMP"]) == ("1.8", "27")
    assert Path(env["SIGNOFF_HEADER"]).read_text() == header
    assert seed.trip_bench_trip(tmp_path / "sample") == pytest.approx(2.17471)


@pytest.mark.parametrize("run, cells", [
    (RUN.replace(".include cells.spice\n", ""), CELLS),
    (RUN.replace(".option seed=12 reltol=1e-4\n", ""), CELLS),
    (RUN, CELLS.replace("* sky130_fd_sc_hd__nor2_1\n", "")),
    (RUN.replace(".param dvdd=1.8\n", ""), CELLS),
])
def test_garbled_sample_fails(tmp_path, run, cells):
    folder = write(tmp_path / "sample", run, cells)
    with pytest.raises(ValueError):
        seed.environment(folder, tmp_path / "out")


def test_missing_trip_fails(tmp_path):
    folder = write(tmp_path / "sample", post="staircase.py: q never went high\n")
    assert seed.main(["seed.py", str(folder), str(tmp_path / "out")]) == 1
