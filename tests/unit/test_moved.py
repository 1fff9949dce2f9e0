"""magic.Moved: a part of a block drawn at an offset."""
from __future__ import annotations

import pytest

from daelith.magic import Moved, Rect, Tcl


def test_shapes_and_instances_move_and_instances_take_the_prefix():
    tcl = Tcl("block")
    part = Moved(tcl, 1000, -2000, "left_")
    part.paint("metal1", Rect(0, 0, 500, 500))
    part.gencell("x1", "sky130_fd_pr__nfet_01v8", {"w": 1}, Rect(0, 0, 1000, 1000))
    script = tcl.script("block.gds")
    print(script)
    assert "box 1.000um -2.000um 1.500um -1.500um; paint metal1" in script
    assert "daelith_gencell left_x1 sky130::sky130_fd_pr__nfet_01v8 {w 1} 200 -400 400 -200" \
        in script


def test_ports_are_kept_aside_not_drawn():
    tcl = Tcl("block")
    part = Moved(tcl, 0, 500, "p_")
    part.port("DA", "metal2", Rect(0, 0, 100, 100))
    assert tcl.ports == []
    assert part.asked == {"DA": ("metal2", Rect(0, 500, 100, 600))}
    assert "label DA" not in tcl.script("block.gds")


def test_labels_are_drawn_moved():
    tcl = Tcl("block")
    Moved(tcl, -500, 0, "p_").label("FOLDN", "metal3", Rect(0, 0, 400, 400))
    assert "box -0.500um 0.000um -0.100um 0.400um; label FOLDN" in tcl.script("block.gds")


@pytest.mark.parametrize("dx,dy", [(3, 0), (0, 7), (-2, 5)])
def test_offset_off_the_grid_is_refused(dx, dy):
    with pytest.raises(ValueError, match="grid"):
        Moved(Tcl("block"), dx, dy, "p_")
