"""Sequencer events and the wake figures on drawn runs with known answers."""

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from goldphase import post, sequence
from goldphase.waves import WaveError

CASES = Path(__file__).parent / "cases" / "sequencer_waves"
# 0.5 dB of an envelope 0.49 (1 - exp(-t / 8 ns)) on 0.01, from rf_en
SETTLE = 8e-9 * np.log(0.49 / (0.5 * (1 - 10 ** (-0.5 / 20))))


def copy(case, tmp_path):
    shutil.copytree(CASES / case, tmp_path / case)
    return tmp_path / case


def edit_schedule(folder, old, new):
    path = folder / "schedule.txt"
    path.write_text(path.read_text().replace(old, new))


def edit_run(folder, name, change):
    """Rewrite the run's data file through change(data), keeping its header."""
    path = folder / name
    header = path.read_text().split("\n", 1)[0]
    data = np.loadtxt(path, skiprows=1)
    change(data)
    np.savetxt(path, data, header=header, comments="")


def test_rising_crossings():
    time = np.array([0, 1, 2, 3, 4, 5.0])
    values = np.array([0, 2, 0, 0, 4, 4.0])
    assert sequence.rising(time, values, 1) == pytest.approx([0.5, 3.25])


def test_wake_after_the_next_edge():
    values = post.wake(CASES / "wake_next_edge")
    # mode pin at 20.5 ns, rf_en at 40.6 ns, ready at 100.6 ns; one-period windows add up to a period
    expected = 40.6e-9 - 20.5e-9 + SETTLE
    assert values["wake_ns"] * 1e-9 == pytest.approx(expected, abs=0.45e-9)
    assert values["ready_margin_ns"] + values["wake_ns"] == pytest.approx(100.6 - 20.5, abs=1e-3)


def test_capture_by_the_same_edge_gives_no_figure():
    with pytest.raises(WaveError, match="before the clock edge at 40.00 ns"):
        post.wake(CASES / "wake_same_edge")


def test_ready_count_is_checked(tmp_path):
    folder = copy("wake_next_edge", tmp_path)
    edit_schedule(folder, "ready_edges 3", "ready_edges 4")
    with pytest.raises(WaveError, match="ready rises 3 clock edges after rf_en, not 4"):
        post.wake(folder)


def test_late_mode_change_gives_no_figure(tmp_path):
    folder = copy("wake_next_edge", tmp_path)

    def later_mode_pin(data):
        # move the mode pin 5 ns later: the edge at 40 ns still captures it, but the wait is short
        data[:, 4] = np.interp(data[:, 0] - 5e-9, data[:, 0], data[:, 4])

    edit_run(folder, "wake.dat", later_mode_pin)
    with pytest.raises(WaveError, match="changes 5.50 ns after a clock edge"):
        post.wake(folder)


def test_wake_without_the_ready_column_fails(tmp_path):
    folder = copy("wake_next_edge", tmp_path)
    data = np.loadtxt(folder / "wake.dat", skiprows=1)[:, :-1]
    np.savetxt(folder / "wake.dat", data, header="time v(rf_out) v(source) v(clk) v(mode1) v(bias_en) v(rf_en)",
               comments="")
    with pytest.raises(WaveError, match="columns"):
        post.wake(folder)


def test_wake_outside_keep_alive_gives_no_figure(tmp_path):
    folder = copy("wake_next_edge", tmp_path)

    def bias_off_at_first(data):
        # bias_en low for the first 10 ns: the sequencer started in deep sleep, not keep-alive
        data[data[:, 0] < 10e-9, 5] = 0

    edit_run(folder, "wake.dat", bias_off_at_first)
    with pytest.raises(WaveError, match="did not start in keep-alive"):
        post.wake(folder)


def test_deep_wake_margin():
    values = post.deep_wake(CASES / "deepwake")
    # rf_en at 160.6 ns, ready at 220.6 ns
    assert values["ready_margin_ns"] * 1e-9 == pytest.approx(60e-9 - SETTLE, abs=0.45e-9)


@pytest.mark.parametrize("case, reader", [("deepwake", post.deep_wake), ("supply", post.supply)])
@pytest.mark.parametrize("line, message", [
    ("rf_edges 6", "rf_en rises 6 clock edges after bias_en, not 62"),
    ("ready_edges 9", "ready rises 9 clock edges after bias_en, not 65"),
])
def test_start_counts_are_checked(tmp_path, case, reader, line, message):
    # the drawn runs count 6 and 9 edges; the schedule now asks for the shipped counts
    folder = copy(case, tmp_path)
    shipped = line.split()[0] + (" 62" if line.startswith("rf") else " 65")
    edit_schedule(folder, line, shipped)
    with pytest.raises(WaveError, match=message):
        reader(folder)


def test_deep_wake_refuses_a_late_tone(tmp_path):
    folder = copy("deepwake", tmp_path)
    edit_schedule(folder, "tone_lead 4e-08", "tone_lead 8e-08")
    with pytest.raises(WaveError, match="tone starts 60.6 ns before rf_en"):
        post.deep_wake(folder)


def test_deep_wake_refuses_an_output_settled_before_rf_en(tmp_path):
    folder = copy("deepwake", tmp_path)

    def output_ignores_rf_en(data):
        # a chain that ignores rf_en: the output is at its final level from the tone on
        tone = np.where(data[:, 0] >= 100e-9, np.sin(2 * np.pi * 2.45e9 * (data[:, 0] - 100e-9)), 0)
        data[:, 1] = 0.5 * tone * 63.2e-3

    edit_run(folder, "deepwake.dat", output_ignores_rf_en)
    with pytest.raises(WaveError, match="before rf_en rose"):
        post.deep_wake(folder)


def test_deep_wake_without_schedule_fails(tmp_path):
    folder = copy("deepwake", tmp_path)
    (folder / "schedule.txt").unlink()
    with pytest.raises(WaveError, match="no schedule"):
        post.deep_wake(folder)


def test_benches_follow_the_shipped_counts():
    """The deepwake sources and the supply post's counts use the RTL's default parameters."""
    root = Path(__file__).parent.parent
    rtl = (root / "rtl" / "sequencer.sv").read_text()
    shipped = {name.lower(): int(value) for name, value in
               re.findall(r"parameter int (START_CYCLES|PRECHARGE_CYCLES|SETTLE_CYCLES)\s*=\s*(\d+)", rtl)}
    assert sorted(shipped) == ["precharge_cycles", "settle_cycles", "start_cycles"]
    for deck in ("deepwake.sp", "supply.sp"):
        lines = [line for line in (root / "benches" / deck).read_text().split("\n") if line.startswith(".param start_cycles")]
        assert len(lines) == 1, deck
        params = {name: int(value) for name, value in re.findall(r"(\w+)=(\d+)", lines[0])}
        assert params == shipped, deck


def test_supply_start_counts():
    assert post.supply(CASES / "supply") == {}


def test_supply_without_its_run_fails(tmp_path):
    folder = copy("supply", tmp_path)
    (folder / "supply.dat").unlink()
    with pytest.raises(WaveError):
        post.supply(folder)
