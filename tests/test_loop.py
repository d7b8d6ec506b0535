import pytest

from model import decks, loop


class FakeOscillator(decks.Oscillator):
    """Bands 1.2% apart from 4.40 GHz at code 0; the margin grows 10 mV a trim code from `trip`."""

    def __init__(self, trip=12, f0=4.40e9):
        self.trip = trip
        self.f0 = f0
        self.known = {}
        self.runs = 0
        self.cpu = 0.0
        self.points = []

    def _simulate(self, points, temperature=None):
        self.runs += 1
        for band, trim, vctrl in points:
            self.points.append((band, trim, vctrl))
            f = self.f0 * (1 - 0.012 * band) + 110e6 * (vctrl - 0.9)
            self.known[(band, trim, vctrl, temperature)] = (f, 0.01 * (trim - self.trip) + 0.005)


# CALIBRATION SEARCHES

@pytest.mark.parametrize("target, band", [(4.00e9, 8), (4.40e9 * (1 - 0.012 * 5.4), 5), (4.40e9 * (1 - 0.012 * 5.6), 6)])
def test_band_search_nearest(target, band):
    oscillator = FakeOscillator()
    assert loop.band_search(oscillator, 20, target)[0] == band
    assert len(oscillator.points) == 4


def test_band_search_none_kept_counts_band_zero():
    oscillator = FakeOscillator()
    assert loop.band_search(oscillator, 20, 4.5e9)[0] == 0
    assert (0, 20, 0.9) in oscillator.points


def test_band_search_all_kept():
    assert loop.band_search(FakeOscillator(), 20, 3.0e9)[0] == 15


@pytest.mark.parametrize("trip", [0, 7, 12, 25, 31])
def test_trim_lowest_code_above_the_trip(trip):
    oscillator = FakeOscillator(trip=trip)
    assert oscillator.trim(8) == trip
    assert oscillator.trim(3, start=min(trip + 4, 31)) == trip
    assert oscillator.trim(3, start=max(trip - 3, 0)) == trip


def test_trim_top_code_below_the_trip_fails():
    with pytest.raises(SystemExit, match="top trim code"):
        FakeOscillator(trip=32).trim(8)
    with pytest.raises(SystemExit, match="top trim code"):
        FakeOscillator(trip=32).trim(8, start=28)


def test_oscillator_refuses_stand_ins():
    with pytest.raises(SystemExit, match="stand-ins"):
        decks.Oscillator(None, {"vco_core": "vco_core_beh"}, False)


# DECKS

def test_top_level_drops_blocks_and_their_wires():
    text = decks.top_level(decks.OSCILLATOR_DROPS)
    assert ".subckt pll ref clk_out_p" in text
    cells = [[field for field in line.split("$")[0].split() if "=" not in field][-1]
             for line in text.splitlines() if line.startswith(("x", "X"))]
    assert not set(cells) & decks.OSCILLATOR_DROPS
    assert "vco_core" in cells and "cml_div2" in cells
    assert "xcore " in text and "xdiv2 " in text
    assert "cw_clk2g" not in text and "cw_vco_p" in text

    settling = decks.top_level(loop.SETTLING_DROPS, ["xoscillator vctrl rst_b fb amp_low clk_out_p clk_out_n vdd18 vss"
                                                     " oscillator_divider_beh"])
    assert "xpfd " in settling and "xpump " in settling and "xfilter " in settling
    assert "xcore " not in settling and "cw_vco_p" not in settling and "cw_vctrl" in settling
    assert settling.index("xoscillator") < settling.index(".ends")


def test_top_level_missing_block_fails():
    with pytest.raises(SystemExit, match="no instance"):
        decks.top_level({"no_such_block"})


# MAIN

def test_main_has_no_model_bench():
    with pytest.raises(SystemExit):
        loop.main(["model"])


def test_main_unknown_argument():
    with pytest.raises(SystemExit):
        loop.main(["loop", "--bogus"])
