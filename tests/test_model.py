"""The model's fits, its network and its comparison with the chain."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from goldphase import blockruns, fitting, model, netlist, records, states
from goldphase.waves import WaveError, read

CASE = Path(__file__).parent / "cases" / "model_blocks"
OMEGA = 2 * np.pi * np.linspace(2.0e9, 2.9e9, 10)


def ideal_chain(path_a=1.0, path_b=1.0):
    """Gains of a chain whose VGA A path is path_a and VGA B path is path_b times -j."""
    gains = []
    for state in range(states.STATES):
        wa, wb = states.weights(state)
        quad1, quad0 = states.quadrant(state)
        quadrant = (-1j) ** quad0 * (-1) ** quad1
        gains.append(quadrant * (wa * path_a - 1j * wb * path_b) / 15)
    return np.array(gains)


# Comparison figures

def test_same_gains_agree_exactly():
    chain = ideal_chain(1.05, 0.95)
    values = model.comparison(2.0 * np.exp(0.7j) * chain, chain)
    assert values["phase_rms_delta_deg"] == pytest.approx(0, abs=1e-9)
    assert values["state_phase_delta_max_deg"] == pytest.approx(0, abs=1e-9)
    assert values["state_gain_delta_max_db"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_one_state_turned(sign):
    chain = ideal_chain()
    turned = chain.copy()
    turned[5] *= np.exp(1j * np.radians(3.2 * sign))
    values = model.comparison(turned, chain)
    # the other 31 states sit 0.1 deg the other way from the mean
    assert values["state_phase_delta_max_deg"] == pytest.approx(3.2 * 31 / 32, abs=0.01)
    assert values["state_gain_delta_max_db"] == pytest.approx(0, abs=1e-9)


def test_worst_gain_in_both_orders():
    chain = ideal_chain()
    for first, second in ((4, 9), (9, 4)):
        scaled = chain.copy()
        scaled[first] *= 10 ** (1 / 20)
        scaled[second] *= 10 ** (-2 / 20)
        values = model.comparison(scaled, chain)
        # the mean sits 1/32 dB low, so the -2 dB state is 2 - 1/32 dB from it
        assert values["state_gain_delta_max_db"] == pytest.approx(2 - 1 / 32, abs=1e-6)


def test_swapped_vga_paths_show_per_state():
    # A model with the two VGA paths swapped errs by about as much the other way in each
    # state, so the RMS figures nearly agree while single states are far apart.
    chain = ideal_chain(1.08, 0.92)
    swapped = ideal_chain(0.92, 1.08)
    values = model.comparison(swapped, chain)
    assert values["phase_rms_delta_deg"] < 0.2
    assert values["phase_rms_chain_deg"] > 2.0
    assert values["state_phase_delta_max_deg"] > 5.0


def test_model_rms_is_the_sparams_figure():
    chain = ideal_chain(1.08, 0.92)
    values = model.comparison(chain, ideal_chain())
    assert values["phase_rms_model_deg"] == pytest.approx(states.phase_rms_deg(chain))
    assert values["phase_rms_chain_deg"] == pytest.approx(0.35, abs=0.01)


def write_runs(folder, prefix, gains):
    for state, gain in enumerate(gains):
        rows = ["frequency v(rf_in) v(rf_in) v(rf_out) v(rf_out)"]
        for frequency in (2.40e9, 2.45e9, 2.50e9):
            rows.append(f"{frequency:.6e} 0.5 0 {gain.real / 2:.9e} {gain.imag / 2:.9e}")
        (folder / f"{prefix}_{state}.dat").write_text("\n".join(rows) + "\n")


def test_reads_the_runs(tmp_path):
    chain = ideal_chain(1.1, 0.9)
    write_runs(tmp_path, "chain", chain)
    assert np.allclose(model.transmissions(tmp_path, "chain"), chain, atol=1e-8)


def test_missing_and_garbled_runs_fail(tmp_path):
    write_runs(tmp_path, "chain", ideal_chain())
    (tmp_path / "chain_31.dat").unlink()
    with pytest.raises(WaveError):
        model.transmissions(tmp_path, "chain")
    write_runs(tmp_path, "chain", ideal_chain())
    text = (tmp_path / "chain_7.dat").read_text()
    (tmp_path / "chain_7.dat").write_text(text[: len(text) - 30])
    with pytest.raises(WaveError):
        model.transmissions(tmp_path, "chain")


# Fits on known elements

def test_transconductance_fit():
    y = fitting.transconductance(0.0166, -2.0e-12, 12.0e-12, OMEGA)
    fitted = fitting.fit_transconductance(OMEGA, y)
    assert fitted["gm"] == pytest.approx(0.0166, rel=1e-6)
    assert fitted["tz"] == pytest.approx(-2.0e-12, rel=1e-4)
    assert fitted["tp"] == pytest.approx(12.0e-12, rel=1e-4)


def test_coil_and_element_fits():
    l, r = fitting.fit_coil(OMEGA, fitting.coil(3.046e-9, 3.1, OMEGA))
    assert (l, r) == (pytest.approx(3.046e-9), pytest.approx(3.1))
    g, c = fitting.fit_element(OMEGA, fitting.element(0.2, 3e-15, OMEGA))
    assert (g, c) == (pytest.approx(0.2), pytest.approx(3e-15))


def test_stage_round_trip():
    params = {"c_in": 0.6e-12, "g_in": 0.018, "l_in": 3.9e-9, "r_in": 0.5, "c_return": 8e-12, "g_return": 0.01,
              "gm": 0.0886, "tz": -0.46e-12, "tp": 8.8e-12, "g_reverse": 1e-6, "c_reverse": -9e-15,
              "g_out": 0.0205, "c_out": 0.3e-12, "l_out": 9.1e-9, "r_out": 4.3}
    matrix = fitting.stage_matrix(params, OMEGA)
    fitted = fitting.fit_stage(OMEGA, matrix)
    assert fitting.residual(fitting.stage_matrix(fitted, OMEGA), matrix) < 1e-4
    assert fitted["gm"] == pytest.approx(0.0886, rel=1e-4)


def test_hybrid_round_trips():
    hp = {"c12": 2.05e-12, "c43": 2.05e-12, "c14": 1.45e-12, "c23": 1.40e-12,
          **{f"l{n}": 1.284e-9 for n in "1234"}, **{f"r{n}": 1.32 for n in "1234"}, **{f"cw{n}": 10e-15 for n in "1234"}}
    fitted = fitting.fit_hybrid90_hp(OMEGA, fitting.hybrid90_hp_matrix(hp, OMEGA))
    assert fitted["c23"] == pytest.approx(1.40e-12)
    assert fitted["c14"] == pytest.approx(1.45e-12)
    ring = {**{f"l{n}": 4.6e-9 for n in "123"}, **{f"r{n}": 4.7 for n in "123"}, "c4": 0.92e-12,
            "c_diff": 0.93e-12, "c_sum": 1.85e-12, "c_out_p": 1.84e-12, "c_out_n": 0.94e-12,
            "l_diff": 4.6e-9, "r_diff": 4.7, "l_out_n": 4.5e-9, "r_out_n": 4.6}
    fitted = fitting.fit_hybrid180(OMEGA, fitting.hybrid180_matrix(ring, OMEGA))
    assert fitted["l_out_n"] == pytest.approx(4.5e-9, rel=1e-6)
    assert fitted["c_out_n"] == pytest.approx(0.94e-12, rel=1e-6)


def test_kit_devices():
    # 48.2 ohm per square less 0.056 um of width, 2 fF/um2 on plates grown by 0.15 um
    kit = {}
    for index, (width, length) in enumerate(blockruns.RESISTOR_SIZES):
        kit[f"vd_res_{index}"] = np.full(3, 1 / (48.2 * length / (width - 0.056)), dtype=complex)
    for index, (width, length) in enumerate(blockruns.MIM_SIZES):
        kit[f"vd_mim_{index}"] = np.full(3, 2j * np.pi * 2.45e9 * 2e-15 * (width + 0.15) * (length + 0.15))
    terms = fitting.kit_devices(np.array([2.4e9, 2.45e9, 2.5e9]), kit)
    assert fitting.resistance(terms, 2, 2.017) == pytest.approx(48.2 * 2.017 / 1.944)
    assert fitting.capacitance(terms, 70, 70) == pytest.approx(2e-15 * 70.15 ** 2)


# Fits on the recorded block runs at tt

@pytest.fixture(scope="module")
def recorded():
    frequency, blocks, vga, kit = blockruns.load(CASE)
    return fitting.fit_all(frequency, blocks, vga, kit, "narrow")


def test_recorded_fit_residuals(recorded):
    _, residuals = recorded
    print(residuals)
    assert max(residuals.values()) < 0.025
    for name in ("lumped_inductor", "hybrid90_lp", "hybrid90_hp", "hybrid180"):
        assert residuals[name] < 1e-3


def test_recorded_vga_bits_are_binary(recorded):
    params, _ = recorded
    vga = params["vga_pair"]
    for side in "ab":
        for bit in (3, 2, 1):
            ratio = vga[f"gm_{side}{bit}_pp"] / vga[f"gm_{side}{bit - 1}_pp"]
            assert ratio == pytest.approx(2.0, rel=0.03)


def test_truncated_block_run_fails(tmp_path):
    for path in CASE.glob("*.dat"):
        shutil.copy(path, tmp_path)
    text = (tmp_path / "vga_wb2_2.dat").read_text()
    (tmp_path / "vga_wb2_2.dat").write_text(text[: len(text) - 50])
    with pytest.raises(WaveError):
        blockruns.load(tmp_path)
    (tmp_path / "vga_wb2_2.dat").unlink()
    with pytest.raises(WaveError):
        blockruns.load(tmp_path)


# Stage parts taken from the parent

def test_stage_run_carries_the_parent_inductors():
    buffer = next(one for one in blockruns.FIXTURES if one.name == "buffer")
    lines = blockruns.part_lines(buffer)
    assert lines == ["xtune_buffer buffer_in buffer_gbias lumped_inductor l=4n",
                     "xshunt_buffer vdd buffer_out lumped_inductor l=9n"]


def parent_with(tmp_path, *lines):
    parent = tmp_path / "goldphase.sp"
    parent.write_text("\n".join([".subckt goldphase rf_in rf_out vdd vss",
                                  "xbuffer rf_in rf_out ibuf buffer_gbias rf_en precharge vdd vss buffer",
                                  *lines, ".ends goldphase", ""]))
    return parent


def test_stage_part_missing_from_the_parent_fails(tmp_path):
    buffer = next(one for one in blockruns.FIXTURES if one.name == "buffer")
    with pytest.raises(netlist.NetlistError, match="xtune_buffer"):
        blockruns.part_lines(buffer, parent=parent_with(tmp_path))


def test_stage_part_on_an_inner_net_fails(tmp_path):
    parent = parent_with(tmp_path, "xtune_buffer rf_in elsewhere lumped_inductor l=4n",
                         "xshunt_buffer vdd rf_out lumped_inductor l=9n")
    buffer = next(one for one in blockruns.FIXTURES if one.name == "buffer")
    with pytest.raises(netlist.NetlistError, match="elsewhere"):
        blockruns.part_lines(buffer, parent=parent)


# Network from the parent

def test_network_follows_the_parent(recorded):
    params, _ = recorded
    lines, notes = model.network(params, 1.8)
    _, found = netlist.instances(model.PARENT, "goldphase")
    modules = [instance for instance in found
               if instance.cell in model.MODULES and instance.name not in blockruns.STAGE_PARTS]
    assert sum(line.startswith("n") for line in lines) == len(modules)
    assert any("xbias" in note for note in notes)
    # the stages carry their own tuning and shunt inductors
    assert sum("carried by the module" in note for note in notes) == 4
    assert ".ends goldphase" in lines


def test_module_ports_are_schematic_ports():
    for cell, module in model.MODULES.items():
        assert set(model.module_ports()[module]) <= set(netlist.ports(cell))


def test_unknown_cell_fails(tmp_path, recorded):
    params, _ = recorded
    parent = tmp_path / "goldphase.sp"
    parent.write_text(".subckt goldphase rf_in rf_out vdd vss\nxodd rf_in rf_out nokit_coupler\n.ends goldphase\n")
    with pytest.raises(model.ModelError, match="nokit_coupler"):
        model.network(params, 1.8, parent=parent)


# The compiled modules against the fit's own equations

def test_compiled_modules_match_the_fit(tmp_path, recorded):
    params, _ = recorded
    if not model.OSDI.is_file():
        pytest.fail(f"{model.OSDI} is missing; run make model")
    ports = {"hybrid90_hp": (["p1", "p2", "p3", "p4"], {"vdd": "0", "vss": "0"}),
             "stage": (["in", "out"], {"vdd": "0", "vss": "0"}),
             "vga_pair": (["in_p", "in_n", "gate_bias", "a_p", "a_n", "b_p", "b_n"],
                          {"wa3": "high", "wa2": "0", "wa1": "high", "wa0": "0", "wb3": "0", "wb2": "high",
                           "wb1": "0", "wb0": "0", "vdd": "0", "vss": "0"})}
    cards = model.model_card("m_hp", "hybrid90_hp", params["hybrid90_hp"])
    cards += model.model_card("m_stage", "stage", params["driver"])
    cards += model.model_card("m_vga", "vga_pair", {**params["vga_pair"], "vdd_level": 1.8})
    lines = ["module check", *cards, "vhigh high 0 1.8"]
    names = {"hybrid90_hp": "m_hp", "stage": "m_stage", "vga_pair": "m_vga"}
    for module, (rf, pins) in ports.items():
        nodes = [f"{module}_{port}" if port in rf else pins[port] for port in model.module_ports()[module]]
        lines.append(f"n{module} {' '.join(nodes)} {names[module]}")
        for port in rf:
            lines.append(f"vd_{module}_{port} {module}_{port} 0 dc 0 ac 0")
    lines += [".control", f"pre_osdi {model.OSDI}", "set wr_singlescale", "set wr_vecnames"]
    for drive in range(7):
        for module, (rf, _) in ports.items():
            lines += [f"alter vd_{module}_{port} acmag = {int(index == drive)}" for index, port in enumerate(rf)]
        columns = " ".join(f"i(vd_{module}_{port})" for module, (rf, _) in ports.items() for port in rf)
        lines += ["ac lin 3 2.0e9 2.9e9", f"wrdata drive_{drive}.dat {columns}", "destroy all"]
    lines += [".endc", ".end"]
    (tmp_path / "check.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, check=True, capture_output=True)

    omega = 2 * np.pi * np.array([2.0e9, 2.45e9, 2.9e9])
    expected = {"hybrid90_hp": fitting.hybrid90_hp_matrix(params["hybrid90_hp"], omega),
                "stage": fitting.stage_matrix(params["driver"], omega),
                "vga_pair": fitting.vga_matrix(params["vga_pair"], omega, {"wa3", "wa1", "wb2"})}
    for module, (rf, _) in ports.items():
        measured = np.zeros_like(expected[module])
        for drive in range(len(rf)):
            names = [f"i(vd_{module}_{port})" for port in rf]
            every = [f"i(vd_{other}_{port})" for other, (ports_of_other, _) in ports.items() for port in ports_of_other]
            _, vectors = read(tmp_path / f"drive_{drive}.dat", every, complex_data=True)
            for row, name in enumerate(names):
                measured[:, row, drive] = -vectors[name]
        assert np.max(np.abs(measured - expected[module])) < 1e-6 * np.max(np.abs(expected[module])), module


def test_fit_over_its_limit_fails(tmp_path, monkeypatch):
    for path in CASE.glob("*.dat"):
        shutil.copy(path, tmp_path)
    # only the VGA pair's narrow residual (about 0.015) lies over 0.01
    monkeypatch.setattr(model, "RESIDUAL_LIMITS", {"narrow": 0.01, "wide": 1.0})
    with pytest.raises(model.ModelError, match="narrow fit of vga_pair"):
        model.fit_folder(tmp_path)
    monkeypatch.setattr(model, "RESIDUAL_LIMITS", {"narrow": 0.05, "wide": 1.0})
    fitted = model.fit_folder(tmp_path)
    assert (tmp_path / "model_narrow.json").is_file()
    assert fitted["narrow"]["residuals"]["vga_pair"] > 0.01


# Monte Carlo draws

def test_draw_spread_and_phase(recorded):
    nominal = recorded[0]["vga_pair"]
    key = "a2_pp"
    high, low = dict(nominal), dict(nominal)
    high[f"gm_{key}"] *= 1.1
    low[f"gm_{key}"] *= 0.9
    drawn = records.draw(nominal, [high, low], 4000)
    center = records.entry_at_center(nominal, key)
    ratios = np.array([records.entry_at_center(one, key) for one in drawn]) / center
    # two samples 10% either side: each draw is 0.1 (z1 - z2), so sigma is 0.1 sqrt(2)
    assert np.std(ratios.real) == pytest.approx(0.1 * np.sqrt(2), rel=0.05)
    assert np.max(np.abs(ratios.imag)) < 1e-9
    other = records.entry_at_center(drawn[0], "b3_nn")
    assert other == pytest.approx(records.entry_at_center(nominal, "b3_nn"))


def test_draw_needs_samples_and_every_entry(recorded):
    nominal = recorded[0]["vga_pair"]
    with pytest.raises(WaveError):
        records.draw(nominal, [nominal], 10)
    broken = dict(nominal)
    del broken["tp_b1_np"]
    with pytest.raises(WaveError):
        records.draw(broken, [nominal, nominal], 10)
