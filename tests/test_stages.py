"""Channel-connected stages of netlists that are not plain gates."""
from __future__ import annotations

from pathlib import Path

import pytest

from usher_wave.driver import stages
from usher_wave.kit import UsherError

LATCH = Path(__file__).parent / "cases" / "driver" / "latch_loop.spice"


def test_a_storage_loop_is_ordered_and_its_output_stage_found():
    netlist = stages.read_netlist(LATCH, "latch_loop")
    found = stages.find_stages(netlist)
    assert [(s.index, s.gate_nets, s.output_net) for s in found] == [
        (1, ("A", "n2"), "n1"), (2, ("n1",), "n2"), (3, ("n2",), "Y")]
    output = stages.output_stage(found)
    assert output.index == 3 and (output.width_um("p"), output.width_um("n")) == (2.0, 1.3)
    # a special nfet counts as an nfet
    assert found[0].width_um("n") == pytest.approx(0.65 + 0.42)


def test_a_gate_net_driven_by_nothing_fails():
    text = LATCH.read_text().replace("Y n2 VPWR", "Y n9 VPWR").replace("Y n2 VGND", "Y n9 VGND")
    netlist = stages.parse_netlist(text, "latch_loop", "edited")
    with pytest.raises(UsherError, match="cannot be ordered from the inputs .gate nets driven by nothing: n9"):
        stages.find_stages(netlist)
