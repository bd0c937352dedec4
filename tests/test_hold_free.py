import numpy as np
import pytest

from bocrin import hold, hold_free

VDD = 1.8
LEVELS = np.round(np.arange(-0.12, 1.2 + 1e-9, 0.01), 6)
NODE = np.round(np.arange(-0.1, VDD + 0.1 + 1e-9, 0.01), 6)


def grid(array, current=None, weakest=None):
    """Grid arrays as the deck writes them: one row a VGND level, one column a node point."""
    node, vgnd = np.meshgrid(NODE, LEVELS)
    pushed = array(node, vgnd)
    flow = current(node, vgnd) if current else np.zeros_like(node)
    split = weakest(node, vgnd) if weakest else np.full_like(node, 1.5)
    return node, vgnd, flow, pushed, split


def write(folder, name, node, vgnd, current, array, weakest):
    columns = [np.ravel(a) for a in (node, vgnd, node, current, node, array, node, weakest)]
    np.savetxt(folder / name, np.column_stack(columns), fmt="%.12g")


# a cell whose node current is a cubic with zeros at VGND, 0.8 V and VDD, and an array that
# settles at 0.3 V whatever the swept node does
def cubic(node, vgnd):
    return 1e-5 * (node - vgnd) * (node - 0.8) * (node - VDD)


def settle_at(level):
    return lambda node, vgnd: 1e-6 * (level - vgnd)


def test_free_level_of_a_linear_array():
    points, dropped, forked = hold_free.free_curve(*grid(settle_at(0.3), cubic))
    assert points[:, 1] == pytest.approx(0.3)
    assert points[:, 0] == pytest.approx(NODE)
    assert not dropped.any()
    assert forked == 0


def test_free_level_follows_the_node():
    # the swept node lifts the level by a tenth of itself
    array = lambda node, vgnd: 1e-6 * (0.2 + 0.1 * node - vgnd)
    points, _, _ = hold_free.free_curve(*grid(array))
    assert points[:, 1] == pytest.approx(0.2 + 0.1 * NODE)


def two_levels(node, vgnd):
    # falls through zero at 0.2 and 0.8 V (stable), rises at 0.5 V (unstable)
    return -(vgnd - 0.2) * (vgnd - 0.5) * (vgnd - 0.8) * 1e-5


def test_two_levels_at_the_start_fail():
    with pytest.raises(hold_free.FreeError, match="at the start of the sweep"):
        hold_free.free_curve(*grid(two_levels))


@pytest.mark.parametrize("start, kept", [(0.25, 0.2), (0.75, 0.8)])
def test_two_levels_keep_the_nearest(start, kept):
    # one stable level at start over the first ten node points, then two
    def array(node, vgnd):
        return np.where(node < 0, 1e-6 * (start - vgnd), two_levels(node, vgnd))
    points, _, forked = hold_free.free_curve(*grid(array))
    assert points[:10, 1] == pytest.approx(start)
    assert points[10:, 1] == pytest.approx(kept, abs=1e-3)
    assert forked == len(NODE) - 10


def test_no_level_fails():
    with pytest.raises(hold_free.FreeError, match="does not fall through zero"):
        hold_free.free_curve(*grid(settle_at(1.5)))


def test_dropped_points_are_skipped_and_counted():
    # one whole row lost, as when a DC point falls back to gmin stepping
    weakest = lambda node, vgnd: np.where(np.isclose(vgnd, 0.3), -1e-11, 1.5)
    points, dropped, _ = hold_free.free_curve(*grid(settle_at(0.305), cubic, weakest))
    assert points[:, 1] == pytest.approx(0.305)
    assert np.count_nonzero(dropped) == len(NODE)


def test_wide_gap_fails():
    weakest = lambda node, vgnd: np.where(np.abs(vgnd - 0.3) < 0.025, 0.1, 1.5)
    with pytest.raises(hold_free.FreeError, match="steps apart"):
        hold_free.free_curve(*grid(settle_at(0.305), cubic, weakest))


def test_zero_gmin():
    # a current linear in gmin: 10 at gmin, 100 at ten times gmin, 0 at none
    assert hold.zero_gmin((10.0, 100.0), hold_free.GMIN) == pytest.approx(0.0)


def test_held_curve_interpolates_between_levels():
    node, vgnd, current, _, _ = grid(settle_at(0.3), cubic)
    voltage, held = hold_free.held_curve(node, vgnd, current, 0.305)
    assert voltage == pytest.approx(NODE)
    assert held == pytest.approx(0.5 * (cubic(NODE, 0.3) + cubic(NODE, 0.31)))
    with pytest.raises(hold_free.FreeError, match="outside the grid"):
        hold_free.held_curve(node, vgnd, current, 1.5)


def make_case(folder, shift=0.0):
    """Both nodes at both values of gmin, the gmin share linear so that zero gmin is exact."""
    for node_name in ("q", "qb"):
        node, vgnd, current, array, weakest = grid(settle_at(0.3), cubic)
        for gmin, scale in (("1e-15", 1.0), ("1e-14", 10.0)):
            write(folder, f"hold_free_{node_name}_{gmin}.txt", node, vgnd,
                  current + scale * 1e-9, array + scale * 1e-9 + shift, weakest)


def test_figures_known_case(tmp_path):
    make_case(tmp_path)
    result, notes = hold_free.figures(tmp_path, VDD)
    assert notes == []
    assert result["vgnd_sleep_mv"] == pytest.approx(300, abs=1e-6)
    assert result["vgnd_lift_mv"] == pytest.approx(300, abs=1e-6)
    assert result["svnm_mv"] == pytest.approx(500, abs=1)
    assert result["svnm_free_less_held_mv"] == pytest.approx(0, abs=1e-6)
    assert result["dropped_points"] == 0
    assert (tmp_path / "hold_q_free.txt").is_file()
    assert (tmp_path / "hold_qb_held.txt").is_file()


def test_figures_missing_file_fails(tmp_path):
    make_case(tmp_path)
    (tmp_path / "hold_free_qb_1e-14.txt").unlink()
    with pytest.raises(hold_free.wrdata.WrdataError, match="no such file"):
        hold_free.figures(tmp_path, VDD)


def test_figures_garbled_file_fails(tmp_path):
    make_case(tmp_path)
    path = tmp_path / "hold_free_q_1e-15.txt"
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(hold_free.wrdata.WrdataError):
        hold_free.figures(tmp_path, VDD)


def test_figures_short_file_fails(tmp_path):
    make_case(tmp_path)
    path = tmp_path / "hold_free_q_1e-15.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(hold_free.FreeError, match="do not form a grid"):
        hold_free.figures(tmp_path, VDD)


NETLIST = """* bitcell
.subckt bocrin_bitcell BL BLB BRL WL WRL VDD VGND VSS
XPU0 q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1 as=0.1
C1 q VSS 1f
.ends
.subckt other A
XA A A A A sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""


def test_grouped_cell():
    text = hold_free.grouped_cell(NETLIST)
    lines = text.splitlines()
    assert lines[0] == ".subckt bocrin_bitcell_group BL BLB BRL WL WRL VDD VGND VSS cells=1"
    assert lines[1].endswith("ad=0.1 as=0.1 m={cells}")
    assert lines[2] == "C1 q VSS 1f"
    assert lines[3] == ".ends"
    assert "other" not in text


@pytest.mark.parametrize("netlist, message", [
    (NETLIST.replace("bocrin_bitcell", "bocrin_cell"), "expected one .subckt"),
    (NETLIST.replace("w=0.42", "w=0.42 m=2"), "already multiplied"),
    (NETLIST.split(".ends")[0], "no .ends"),
])
def test_grouped_cell_fails(netlist, message):
    with pytest.raises(hold_free.FreeError, match=message):
        hold_free.grouped_cell(netlist)
