# ============================================================================
#  test_reset_check.py  Icarus reset test of pll_ctrl
# ============================================================================

import pytest

from namlc import reset_check


def test_product_outputs_are_known_after_reset(tmp_path):
    assert reset_check.reset_unknowns(tmp_path) == []


def test_unreset_registers_are_counted(tmp_path, cases):
    unknown = reset_check.reset_unknowns(tmp_path, [cases / "pll_ctrl_unreset.sv"])
    assert unknown == ["spi_miso", "trim[2]", "trim[1]", "trim[0]", "lock"]


def test_missing_source_fails(tmp_path, cases):
    with pytest.raises(reset_check.ResetCheckError, match="no such file"):
        reset_check.reset_unknowns(tmp_path, [cases / "pll_ctrl_absent.sv"])


def test_source_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module pll_ctrl (input logic a; endmodule\n")
    with pytest.raises(reset_check.ResetCheckError, match="iverilog failed"):
        reset_check.reset_unknowns(tmp_path, [broken])


@pytest.mark.parametrize("text", [
    "",                                         # no run at all
    "unknown lock\n",                           # run cut short
    "checked 12\n",                             # an output left out
    "checked 13\nchecked 13\n",                 # garbled
    "unknown lock\nunknown lock\nchecked 13\n",
    "reset done\nchecked 13\n",
])
def test_garbled_log_fails(text):
    with pytest.raises(reset_check.ResetCheckError):
        reset_check.parse(text)


def test_log_is_read():
    text = "unknown trim[0]\nunknown lock\nchecked 13\nx.sv:72: $finish called at 5 (1ps)\n"
    assert reset_check.parse(text) == ["trim[0]", "lock"]
