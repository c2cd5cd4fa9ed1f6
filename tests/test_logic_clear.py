import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import logic_spice  # noqa: E402


def flops(count, clear="clear_n", clock="clk"):
    return [("sg13g2_dfrbpq_1", f"_{index}_", {"CLK": clock, "D": f"d{index}", "Q": f"q{index}",
                                               "RESET_B": clear}) for index in range(count)]


def test_heavy_clear_net_is_buffered():
    light = [("sg13g2_dfrbpq_1", "_90_", {"CLK": "clk", "D": "d", "Q": "q", "RESET_B": "rst_n"})]
    buffered = logic_spice.buffer_clears(flops(17) + light)
    assert len(buffered) == 19
    assert all(pins["RESET_B"] == "clear_n_buffered" for _, _, pins in buffered[:17])
    assert all(pins["CLK"] == "clk" for _, _, pins in buffered[:18])
    assert buffered[17][2]["RESET_B"] == "rst_n"
    assert buffered[18] == ("sg13g2_buf_16", "clear_buffer_clear_n", {"A": "clear_n", "X": "clear_n_buffered"})


def test_clear_net_at_the_fanout_limit_is_not_buffered():
    assert logic_spice.buffer_clears(flops(16)) == flops(16)


def test_clock_and_clear_each_get_a_buffer():
    buffered = logic_spice.buffer_clears(logic_spice.buffer_clocks(flops(17, clock="gclk")))
    names = [instance for cell, instance, _ in buffered if cell == "sg13g2_buf_16"]
    assert names == ["clock_buffer_gclk", "clear_buffer_clear_n"]
    assert all(pins["CLK"] == "gclk_buffered" and pins["RESET_B"] == "clear_n_buffered"
               for _, _, pins in buffered[:17])


def test_buffered_name_already_taken_fails():
    taken = flops(17) + [("sg13g2_inv_1", "_91_", {"A": "d0", "Y": "clear_n_buffered"})]
    with pytest.raises(logic_spice.NetlistError, match="clear_n_buffered"):
        logic_spice.buffer_clears(taken)
