"""Cells that dl char characterises"""

from dual_latch import char


def test_char_leaves_out_a_cell_without_output_functions():
    names = [plan.name for plan in char.characterised_cells()]
    print(f"characterised: {names}")
    assert "DIV2S_X1" in names and "DIV2SR_X1" in names
    assert "DIV23_X1" not in names
