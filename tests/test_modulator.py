import pytest

from shodac import bench, modulator


def test_steps_read_the_last_held_update_of_each_code():
    schedule, windows, stop = modulator.steps([(0, 3), (128, 4), (1023, 5)])
    assert schedule == [(0.0, 0), (bench.latch(3) - bench.UPDATE_NS / 2, 128),
                        (bench.latch(7) - bench.UPDATE_NS / 2, 1023)]
    assert [code for code, _, _ in windows] == [0, 128, 1023]
    # update 2 converts the last 0; its result is held from phi2 of clock 1 of update 3 to that of update 4
    half = bench.CLOCK_NS / 2
    assert windows[0][1:] == pytest.approx((bench.update_start(3) + half, bench.update_start(4) + half))
    assert windows[2][1:] == pytest.approx((bench.update_start(12) + half, bench.update_start(13) + half))
    assert stop == pytest.approx(bench.update_start(13) + half + 1.0)


def test_a_code_without_updates_fails():
    with pytest.raises(bench.BenchError):
        modulator.steps([(0, 3), (128, 0)])


def fake_die(gain_error, offset_error_ma):
    """read_codes for a die whose line is off by a gain factor and an offset at the default codes."""
    from shodac import trim
    runs = []

    def read_codes(corner, name, sequence, gain_code, offset_code, *, at_trim_point, low_pa_updates=0):
        runs.append((gain_code, offset_code))
        scale = trim.scale(gain_code) / trim.scale(trim.DEFAULT_GAIN) * (1 + gain_error)
        shift = (offset_code - trim.DEFAULT_OFFSET) * trim.OFFSET_STEP_MA + offset_error_ma
        readings = {code: trim.target_ma(code) * scale + shift for code, _ in sequence}
        return readings, {code: 0.0 for code, _ in sequence}, None

    return read_codes, runs


def test_trim_search_confirms_once_when_the_codes_hold(monkeypatch):
    read_codes, runs = fake_die(0.05, 0.3)
    monkeypatch.setattr(modulator, "read_codes", read_codes)
    result = modulator.trim_search(None)
    assert len(runs) == 2
    assert (result.gain, result.offset) == runs[1]
    assert result.gain < 8 and result.offset < 16


def test_trim_search_confirms_again_when_the_first_choice_is_far_off(monkeypatch):
    from shodac import trim
    read_codes, runs = fake_die(0.05, 0.3)

    def misleading(corner, name, sequence, gain_code, offset_code, **options):
        readings, ripples, low = read_codes(corner, name, sequence, gain_code, offset_code, **options)
        if len(runs) == 1:
            readings = {code: value * 0.93 for code, value in readings.items()}
        return readings, ripples, low

    monkeypatch.setattr(modulator, "read_codes", misleading)
    modulator.trim_search(None)
    assert len(runs) == 3


def test_low_pa_reading_is_the_last_update_after_the_step(monkeypatch):
    captured = {}

    def fake_deck(corner, title, **options):
        captured.update(options)
        return ""

    def fake_simulate(corner, name, text):
        names = [item[0] for item in (*captured["averages"], *captured["ripples"])]
        return {name: 0.001 * (index + 1) for index, name in enumerate(names)}

    monkeypatch.setattr(modulator, "deck", fake_deck)
    monkeypatch.setattr(modulator, "simulate", fake_simulate)
    currents, _, low_pa = modulator.read_codes(None, "corner", [(1023, 6)], 8, 16, at_trim_point=False,
                                               low_pa_updates=3)
    high_window = captured["averages"][0]
    low_window = captured["averages"][1]
    assert low_window[0] == "pa_low"
    # the node falls right after the last 1.0 V window, and the third update after it is read
    assert captured["pa"].startswith(f"pwl(0 1.0 {high_window[2]:.3f}n 1.0")
    assert low_window[1:] == pytest.approx(modulator.held(6 + 3 - 1))
    assert captured["stop_ns"] == pytest.approx(low_window[2] + 1.0)
    assert currents == {1023: pytest.approx(1.0)} and low_pa == pytest.approx(2.0)


class FakeCorner:
    def __init__(self, root, name="tt_027C_1v80", netlist_text="r1 a b 1k\n"):
        self.name = name
        self.folder = root / "spec" / "transfer" / name
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = root / f"{name}_header.spice"
        self.header.write_text(f"* {name}\n.option seed=1\n")
        self.netlist = root / f"{name}_cells.spice"
        self.netlist.write_text(netlist_text)


def counted_search(monkeypatch):
    from shodac import trim
    searches = []

    def search(corner, low_pa_updates=modulator.LOW_PA_UPDATES):
        searches.append(corner.folder)
        return modulator.Trim((5, 12), {trim.LOW_CODE: 3.5, trim.HIGH_CODE: 21.3},
                              {0: 0.66, trim.LOW_CODE: 3.07, trim.HIGH_CODE: 20.01}, 19.98)

    monkeypatch.setattr(modulator, "trim_search", search)
    return searches


def test_a_second_bench_reads_the_trim_of_the_first(tmp_path, monkeypatch):
    searches = counted_search(monkeypatch)
    first = modulator.shared_trim(FakeCorner(tmp_path))
    corner = FakeCorner(tmp_path)
    corner.folder = tmp_path / "spec" / "startup" / corner.name
    corner.folder.mkdir(parents=True)
    second = modulator.shared_trim(corner)
    assert len(searches) == 1
    assert (second.gain, second.offset, second.low_pa) == (first.gain, first.offset, first.low_pa)
    assert second.confirmed == first.confirmed and second.untrimmed == first.untrimmed


def test_a_changed_netlist_or_sample_searches_again(tmp_path, monkeypatch):
    searches = counted_search(monkeypatch)
    modulator.shared_trim(FakeCorner(tmp_path))
    modulator.shared_trim(FakeCorner(tmp_path, netlist_text="r1 a b 2k\n"))
    sample = FakeCorner(tmp_path)
    sample.header.write_text("* tt_027C_1v80\n.option seed=2\n")
    modulator.shared_trim(sample)
    assert len(searches) == 3


def test_a_garbled_stored_trim_fails(tmp_path, monkeypatch):
    counted_search(monkeypatch)
    corner = FakeCorner(tmp_path)
    modulator.shared_trim(corner)
    (stored,) = (tmp_path / "spec" / "trim").glob("*.json")
    stored.write_text(stored.read_text().replace('"gain": 5', '"gain": "five"'))
    with pytest.raises(bench.BenchError):
        modulator.shared_trim(corner)


def test_a_failed_search_stores_nothing(tmp_path, monkeypatch):
    def failing(corner, low_pa_updates=modulator.LOW_PA_UPDATES):
        raise bench.BenchError("ngspice exit 1")

    monkeypatch.setattr(modulator, "trim_search", failing)
    with pytest.raises(bench.BenchError):
        modulator.shared_trim(FakeCorner(tmp_path))
    assert not list((tmp_path / "spec" / "trim").glob("*.json"))


def test_netlists_that_differ_only_in_comments_share_the_trim(tmp_path, monkeypatch):
    searches = counted_search(monkeypatch)
    modulator.shared_trim(FakeCorner(tmp_path, netlist_text="* The cells of bench transfer\nr1 a b 1k\n"))
    modulator.shared_trim(FakeCorner(tmp_path, netlist_text="* The cells of bench fullscale\nr1 a b 1k\n"))
    modulator.shared_trim(FakeCorner(tmp_path, netlist_text="* The cells of bench startup\nr1 a b 2k\n"))
    assert len(searches) == 2
