# ==============================================================================
# test_plots.py  -  readers of the access-time plot
# ==============================================================================

import pytest

from kemram import plots

LOG_HEAD = "Circuit: * run at ss, 1.08 V, -40 C\n\nt_read0             =  3.09850e-09 targ=  6.30985e-08\n"
LOG_TAIL = "bl_diff_mv = 2.3145000000e+02\n"


def write(path, text):
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# t_access_ns
# ------------------------------------------------------------------------------

def test_access_time_known_answer(tmp_path):
    log = write(tmp_path / "run.log", LOG_HEAD + "t_access_ns = 3.2893040000e+00\n" + LOG_TAIL)
    assert plots.access_time(log) == pytest.approx(3.289304)


def test_access_time_missing_line_raises(tmp_path):
    log = write(tmp_path / "run.log", LOG_HEAD + LOG_TAIL)
    with pytest.raises(ValueError, match="found 0"):
        plots.access_time(log)


def test_access_time_two_lines_raise(tmp_path):
    log = write(tmp_path / "run.log", LOG_HEAD + "t_access_ns = 3.1e+00\nt_access_ns = 3.2e+00\n")
    with pytest.raises(ValueError, match="found 2"):
        plots.access_time(log)


@pytest.mark.parametrize("line", ["t_access_ns = 3.28.93", "t_access_ns =", "t_access_ns 3.2",
                                  "t_access_ns = nan", "t_access_ns = 0.000000e+00",
                                  "t_access_ns = 3.2 ns"])
def test_access_time_garbled_line_raises(tmp_path, line):
    log = write(tmp_path / "run.log", LOG_HEAD + line + "\n" + LOG_TAIL)
    with pytest.raises(ValueError, match="garbled"):
        plots.access_time(log)


# ------------------------------------------------------------------------------
# Run conditions and folders
# ------------------------------------------------------------------------------

def test_run_conditions_known_answers(tmp_path):
    deck = write(tmp_path / "run.sp", "* run at ss, 1.08 V, 125 C, res wcs, cap wcs, hbt wcs\n.temp 125\n")
    assert plots.run_conditions(deck) == ("ss", 1.08, 125.0)
    deck = write(tmp_path / "run.sp", "* run at sf, 1.08 V, -40 C\n")
    assert plots.run_conditions(deck) == ("sf", 1.08, -40.0)


def test_run_conditions_garbled_title_raises(tmp_path):
    deck = write(tmp_path / "run.sp", "* read access bench\n")
    with pytest.raises(ValueError, match="title line"):
        plots.run_conditions(deck)


def test_access_points_reads_every_corner(tmp_path):
    for corner, title, value in (("tt", "tt, 1.2 V, 27 C", "2.3565410000e+00"),
                                 ("ff_hot", "ff, 1.32 V, 125 C, res bcs", "1.9763000000e+00")):
        folder = tmp_path / "spec" / "read_access" / corner
        folder.mkdir(parents=True)
        write(folder / "run.sp", f"* run at {title}\n")
        write(folder / "run.log", f"t_access_ns = {value}\n")
    assert plots.access_points(tmp_path) == [("ff_hot", "ff", 1.32, 125.0, pytest.approx(1.9763)),
                                             ("tt", "tt", 1.2, 27.0, pytest.approx(2.356541))]
