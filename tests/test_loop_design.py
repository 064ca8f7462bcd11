import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import loop_design  # noqa: E402

TABLES = Path(loop_design.TABLES)


# KNOWN LOOPS
def test_integrator_with_pole():
    gain, tau = 1e8, 1e-8
    s = 1j * loop_design.OMEGA
    margin, crossover = loop_design.phase_margin(loop_design.OMEGA, gain / (s * (1 + s * tau)), 1)
    expected = math.sqrt((-1 + math.sqrt(1 + 4 * tau**2 * gain**2)) / (2 * tau**2))
    assert crossover == pytest.approx(expected, rel=5e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(expected * tau)), abs=0.2)


def test_double_integrator_with_zero():
    gain, zero = 1e12, 5e5
    s = 1j * loop_design.OMEGA
    margin, crossover = loop_design.phase_margin(loop_design.OMEGA, gain * (1 + s / zero) / s**2, 2)
    square = gain**2 / zero**2
    expected = math.sqrt((square + math.sqrt(square**2 + 4 * gain**2)) / 2)
    assert crossover == pytest.approx(expected, rel=5e-3)
    assert margin == pytest.approx(math.degrees(math.atan(expected / zero)), abs=0.2)


def test_unstable_loop_gives_negative_margin():
    gain, tau = 1e14, 1e-8
    s = 1j * loop_design.OMEGA
    margin, crossover = loop_design.phase_margin(loop_design.OMEGA, gain / (s**2 * (1 + s * tau)), 2)
    roots = np.roots([tau**2, 1.0, 0.0, -gain**2])
    expected = math.sqrt(max(root.real for root in roots if abs(root.imag) < 1e-6 * abs(root)))
    assert crossover == pytest.approx(expected, rel=5e-3)
    assert margin == pytest.approx(-math.degrees(math.atan(expected * tau)), abs=0.2)


def test_pass_loop_with_proportional_gain():
    gm, gds, c_load, k_p, tau = 30e-3, 1.5e-3, 50e-12, 2.0, 1e-9
    loop = loop_design.Loop(k_p=k_p, k_i=0.0, gate=tau)
    (gain, integrators), = loop_design.loop_gains(loop, gm, gds, c_load, 10e-3).values()
    margin, crossover = loop_design.phase_margin(loop_design.OMEGA, gain, integrators)

    conductance = gds + 1 / loop_design.R_DIVIDER
    a, b, c = (c_load * tau) ** 2, c_load**2 + (conductance * tau) ** 2, conductance**2 - (gm * k_p) ** 2
    expected = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    phase = math.degrees(math.atan(expected * c_load / conductance) + math.atan(expected * tau))
    assert crossover == pytest.approx(expected, rel=5e-3)
    assert margin == pytest.approx(180 - phase, abs=0.2)


def test_integral_path_costs_phase():
    gm, gds, c_load = 30e-3, 1.5e-3, 50e-12
    base = loop_design.Loop(k_p=2.0, k_i=0.0, gate=1e-9)
    integral = loop_design.Loop(k_p=2.0, k_i=3e7, gate=1e-9)
    margins = [loop_design.phase_margin(loop_design.OMEGA, *next(iter(
        loop_design.loop_gains(loop, gm, gds, c_load, 10e-3).values())))[0] for loop in (base, integral)]
    assert 0.3 < margins[0] - margins[1] < 3


def test_worse_crossing_is_taken_in_either_order():
    omega = np.logspace(3, 9, 601)
    magnitude = np.interp(np.log10(omega), [3, 5, 6, 7, 9], [2.0, 0.5, 0.5, 2.0, 0.1])
    for first, second in ((-120.0, -150.0), (-150.0, -120.0)):
        phase = np.where(np.log10(omega) < 5.5, first, second)
        margin, _ = loop_design.phase_margin(omega, magnitude * np.exp(1j * np.radians(phase)), 1)
        assert margin == pytest.approx(30.0, abs=0.5)


def test_gain_that_never_crosses_fails():
    s = 1j * loop_design.OMEGA
    with pytest.raises(ValueError):
        loop_design.phase_margin(loop_design.OMEGA, 1e-3 / (1 + s * 1e-9), 1)


# WORST OF
def test_worst_margin_in_both_orders():
    results = [{"margin": 52.0, "where": "a"}, {"margin": 41.0, "where": "b"}]
    assert loop_design.worst_margin(results)["where"] == "b"
    assert loop_design.worst_margin(results[::-1])["where"] == "b"


def test_worst_droop_in_both_orders():
    results = [{"droop": 95.0, "where": "a"}, {"droop": 130.0, "where": "b"}]
    assert loop_design.worst_droop(results)["where"] == "b"
    assert loop_design.worst_droop(results[::-1])["where"] == "b"


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        loop_design.worst_margin([])
    with pytest.raises(ValueError):
        loop_design.worst_droop([])


# LOAD STEP
class LinearDevice:
    def __init__(self, gm, gds, current, gate):
        self.gm, self.gds, self.current, self.gate = gm, gds, current, gate
        self.vin = np.array([1.8])
        self.vg_low = np.array([0.0])

    def currents(self, vg, vout):
        copy = self.current + self.gm * (self.gate - vg)
        return copy - self.gds * (vout - loop_design.VOUT_SET), copy, np.ones_like(vg)

    def copy_current(self, vg):
        return self.currents(vg, np.full_like(vg, loop_design.VOUT_SET))[1]


def ramp_response(t, a, b, c, tau):
    """Response of (1 + s tau) / (a s^2 + b s + c) to a unit ramp starting at t = 0."""
    t = np.maximum(t, 0.0)
    response = t / c + (tau * c - b) / c**2
    for pole in np.roots([a, b, c]):
        response = response + np.real((1 + pole * tau) / ((2 * a * pole + b) * pole**2) * np.exp(pole * t))
    return np.where(t > 0, response, 0.0)


def test_proportional_loop_follows_analytic_ramp():
    gm, gds, k_p, tau, c_load = 10e-3, 1e-3, 2.0, 0.5e-9, 50e-12
    start, step, delay, ramp = 1e-3, 2e-3, 5e-9, 20e-9
    device = LinearDevice(gm, gds, start + loop_design.DIVIDER_CURRENT, 1.0)

    def load(t):
        return start + step * min(1.0, max(0.0, (t - delay) / ramp))

    loop = loop_design.Loop(k_p=k_p, k_i=0.0, gate=tau)
    times, vout, vg = loop_design.transient(device, [loop], c_load, stop=80e-9, step=50e-12, load=load, settle=0)

    conductance = gds + 1 / loop_design.R_DIVIDER
    a, b, c = c_load * tau, c_load + conductance * tau, conductance + gm * k_p
    slope = step / ramp
    error = -slope * (ramp_response(times - delay, a, b, c, tau) - ramp_response(times - delay - ramp, a, b, c, tau))
    assert vg[0, 0] == pytest.approx(1.0, abs=1e-9)
    assert np.max(np.abs(vout[:, 0] - loop_design.VOUT_SET - error)) < 1e-3 * np.max(np.abs(error))
    assert vout[-1, 0] - loop_design.VOUT_SET == pytest.approx(-step / c, rel=1e-3)


def test_droop_of_known_waveform():
    times = np.linspace(0, 100e-9, 101)
    vout = 1.2 - 0.08 * np.sin(np.pi * np.clip((times - 20e-9) / 60e-9, 0, 1))
    assert loop_design.droop(times, vout[:, None], start=10e-9)[0] == pytest.approx(0.08, rel=1e-6)


def test_droop_still_falling_fails():
    times = np.linspace(0, 100e-9, 101)
    vout = 1.2 - 1e6 * np.clip(times - 20e-9, 0, None)
    with pytest.raises(ValueError):
        loop_design.droop(times, vout[:, None], start=10e-9)


# SWEEP TABLES
def test_committed_tables_load():
    tables = loop_design.load_tables()
    point = tables["tt"].operating_point(10e-3 + loop_design.DIVIDER_CURRENT)
    assert 0.5 < point["vg"] < 0.8
    assert 20e-3 < point["gm"] < 50e-3


def copy_table(tmp_path, edit):
    lines = (TABLES / "hv_pass_tt.csv").read_text().splitlines()
    path = tmp_path / "hv_pass_tt.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def test_missing_table_fails(tmp_path):
    with pytest.raises(loop_design.TableError):
        loop_design.load_table(tmp_path / "hv_pass_tt.csv", "tt")


def test_missing_tables_fail_the_study(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_design, "TABLES", tmp_path)
    monkeypatch.setattr(loop_design, "REPORT", tmp_path / "loop_design.md")
    with pytest.raises(loop_design.TableError):
        loop_design.main([])
    assert not (tmp_path / "loop_design.md").exists()


def test_unchanged_copy_loads(tmp_path):
    loop_design.load_table(copy_table(tmp_path, lambda lines: lines), "tt")


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:3] + [lines[3].replace("e-", "x-", 1)] + lines[4:],
    lambda lines: lines[:3] + [lines[3] + ",1.0"] + lines[4:],
    lambda lines: lines[:3] + [lines[3].replace(",", ",,", 1)] + lines[4:],
    lambda lines: lines[:3] + [lines[3].rsplit(",", 1)[0] + ",nan"] + lines[4:],
    lambda lines: lines[:3] + lines[4:],
    lambda lines: lines[:3] + [lines[3].replace(",", ",-", 2).replace(",-", ",", 1)] + lines[4:],
    lambda lines: lines[:2] + ["vg_v,vout_v,id_a,gm_s,gds_s"] + lines[3:],
    lambda lines: [lines[0], lines[1].replace("vin_v=1.80", "vin_v=1.75")] + lines[2:],
    lambda lines: [lines[0], lines[1].replace("corner=tt", "corner=nokit")] + lines[2:],
    lambda lines: lines[:3],
    lambda lines: [],
])
def test_garbled_table_fails(tmp_path, edit):
    with pytest.raises(loop_design.TableError):
        loop_design.load_table(copy_table(tmp_path, edit), "tt")


def test_table_of_another_corner_fails(tmp_path):
    path = tmp_path / "hv_pass_tt.csv"
    shutil.copy(TABLES / "hv_pass_fast.csv", path)
    with pytest.raises(loop_design.TableError):
        loop_design.load_table(path, "tt")


def test_garbled_sweep_output_fails():
    good = " ".join(["1.0"] * 10)
    assert len(loop_design.parse_sweep(good + "\n\n", 1.8)) == 1
    with pytest.raises(loop_design.TableError):
        loop_design.parse_sweep(good + "\n" + " ".join(["1.0"] * 9), 1.8)
    with pytest.raises(loop_design.TableError):
        loop_design.parse_sweep(good + "\n" + " ".join(["1.0"] * 9 + ["1.0x"]), 1.8)
    with pytest.raises(loop_design.TableError):
        loop_design.parse_sweep("", 1.8)


def test_cell_without_pass_devices_fails(tmp_path):
    cell = tmp_path / "ramrail_pass.sp"
    cell.write_text(".subckt ramrail_pass VIN VSS VG VOUT\nXC0 VOUT VSS cap_cmim w=57.7u l=57.7u\n.ends\n")
    with pytest.raises(RuntimeError):
        loop_design.pass_instances(cell)


# K_I AGAINST LOAD
def test_plan_tail_law_is_clamped_and_floored():
    loop = loop_design.Loop(k_p=2.0, k_i=3e7, gate=1e-9, ki_floor=0.05)
    assert loop_design.ki_scale(loop, 0.0) == pytest.approx(0.05)
    assert loop_design.ki_scale(loop, 0.5e-4) == pytest.approx(0.5e-4 / 1.05e-4)
    assert loop_design.ki_scale(loop, 1e-2) == pytest.approx(1.0)


@pytest.mark.parametrize("current, tail", [(0.0, 0.05), (1e-4, 0.5), (2.5e-4, 1.25), (1e-2, 11.0)])
def test_cell_tail_law_through_source_resistors(current, tail):
    loop = loop_design.Loop(k_p=2.0, k_i=3e7, gate=1e-9, ki_floor=0.05, ki_clamp=2.5e-4,
                            ki_proportional=1e-3, ki_degeneration=0.39)
    assert loop_design.ki_scale(loop, current) == pytest.approx(tail * 1.39 / (1 + 0.39 * tail), rel=1e-9)


def test_tail_law_takes_lanes_of_their_own():
    scale = loop_design.tail_scale(np.array([1e-2, 1e-2]), np.array([0.05, 0.05]), np.array([1.05e-4, 2.5e-4]),
                                   np.array([0.0, 1e-3]), np.array([0.0, 0.39]))
    assert scale == pytest.approx([1.0, 11 * 1.39 / (1 + 0.39 * 11)], rel=1e-9)


# START-UP BOOST
def test_boost_doubles_the_slow_loop():
    tables = loop_design.load_tables()
    loop = loop_design.cell_loop("tt", "fast")
    boosted = loop_design.replace(loop, slow_rate=loop.slow_rate * loop_design.BOOST[0])
    assert 1 / loop.slow_rate == pytest.approx(8.9e-12 / 1.52e-6, rel=1e-6)
    assert 1 / boosted.slow_rate == pytest.approx(8.9e-12 / 1.52e-6 / 2, rel=1e-6)
    normal = loop_design.corner_margins(loop, tables, ["tt"], "fast")
    fast = loop_design.corner_margins(boosted, tables, ["tt"], "fast")
    slow_normal = [r["crossover"] for r in normal if r["probe"] == "VA"]
    slow_fast = [r["crossover"] for r in fast if r["probe"] == "VA"]
    # The VA loop is gm_OTA/C_A over s times a fast loop near unity there, so its crossover doubles.
    for before, after in zip(slow_normal, slow_fast):
        assert after / before == pytest.approx(2.0, rel=0.1)
    # More slow-loop gain takes phase from the gate loop, so its worst margin falls.
    assert loop_design.worst_margin(fast)["margin"] < loop_design.worst_margin(normal)["margin"]


# CLASS-AB LOOP
def stand_in_tables(gm_id=10.0, ft_mhz=1000.0):
    """Flat tables at every length the cell uses: gm/ID and fT are the same at every density."""
    log_density = np.log(np.array([1e-3, 1e3]))
    table = {length: (log_density, np.full(2, gm_id), np.full(2, ft_mhz)) for length in (0.45, 1.0, 4.0)}
    return {(kind, "tt"): table for kind in ("nmos", "pmos")}


def test_device_point_of_known_table():
    gm, cgg = loop_design.device_point(stand_in_tables(12.0, 500.0), "nmos", "tt", 10.0, 1.0, 2e-6)
    assert gm == pytest.approx(24e-6, rel=1e-9)
    assert cgg == pytest.approx(24e-6 / (2 * math.pi * 500e6), rel=1e-9)


def test_device_point_outside_the_table_fails():
    with pytest.raises(loop_design.TableError):
        loop_design.device_point(stand_in_tables(), "nmos", "tt", 10.0, 1.0, 1e-1)
    with pytest.raises(loop_design.TableError):
        loop_design.device_point(stand_in_tables(), "nmos", "tt", 10.0, 2.5, 1e-6)


def test_committed_device_tables_load():
    tables = {(kind, "tt"): loop_design.device_table(kind, "tt") for kind in ("nmos", "pmos")}
    gm, cgg = loop_design.device_point(tables, "nmos", "tt", 10.0, 1.0, 10e-6)
    # The table gives gm/ID 11.8 at 1 uA/um and L 1 um at tt.
    assert gm / 10e-6 == pytest.approx(11.8, rel=0.05)
    assert 1e-15 < cgg < 1e-13


def test_missing_device_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_design, "TABLES", tmp_path)
    with pytest.raises(loop_design.TableError):
        loop_design.device_table("nmos", "tt")


def test_garbled_device_table_fails(tmp_path, monkeypatch):
    lines = (TABLES / "hv_nmos_tt.csv").read_text().splitlines()
    fields = lines[5].split(",")
    fields[2] = "x" + fields[2]
    lines[5] = ",".join(fields)
    (tmp_path / "hv_nmos_tt.csv").write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(loop_design, "TABLES", tmp_path)
    with pytest.raises(loop_design.TableError):
        loop_design.device_table("nmos", "tt")


def test_pedestal_divides_the_low_frequency_gain():
    # With gm/ID flat, XMSELD at 1 + p units carries 1 + p times the current at the same density,
    # so r_AB and the loop gain below every pole fall by 1 + p.
    tables = stand_in_tables()
    omega = np.array([1e3])
    for state in loop_design.AB_STATES:
        plain = loop_design.classab_gain(tables, "tt", "fast", 1e-2, state, 0.0, omega)
        for pedestal, ratio in ((1.0, 2.0), (3.0, 4.0)):
            gain = loop_design.classab_gain(tables, "tt", "fast", 1e-2, state, pedestal, omega)
            assert abs(plain[0] / gain[0]) == pytest.approx(ratio, rel=1e-6)


def test_driven_state_takes_one_path_and_rest_a_quarter_of_both():
    # With fT out of reach every C_gg vanishes, so each gate holds C_M and its wiring alone, and
    # with gm/ID flat the sensing gm doubles at rest, where the sensing devices carry twice the current.
    tables = stand_in_tables(10.0, 1e12)
    omega = np.array([1e3])
    gains = {state: loop_design.classab_gain(tables, "tt", "fast", 0.0, state, 0.0, omega)[0]
             for state in loop_design.AB_STATES}
    for gain in gains.values():
        assert np.angle(gain, deg=True) == pytest.approx(-90, abs=0.01)
    assert abs(gains["quiescent"]) == pytest.approx((abs(gains["pmos driven"]) + abs(gains["nmos driven"])) / 2, rel=1e-6)
    # Driving the PMOS leaves the NMOS path, whose gate GN has less wiring than GP.
    c_gn = loop_design.AB_C_M + loop_design.AB_WIRING["gn"]
    c_gp = loop_design.AB_C_M + loop_design.AB_WIRING["gp"]
    assert abs(gains["pmos driven"]) / abs(gains["nmos driven"]) == pytest.approx(c_gp / c_gn, rel=1e-6)


def test_nmos_path_has_more_poles_in_either_order():
    tables = stand_in_tables()
    rows = {state: loop_design.phase_margin(loop_design.OMEGA, loop_design.classab_gain(
        tables, "tt", "fast", 1e-2, state, 1.0), 1) for state in ("pmos driven", "nmos driven")}
    # Driving the PMOS leaves the NMOS path with its three poles in the loop.
    assert rows["pmos driven"][0] < rows["nmos driven"][0]
    assert loop_design.worst_margin([{"margin": rows["pmos driven"][0]}, {"margin": rows["nmos driven"][0]}])["margin"] == rows["pmos driven"][0]
    assert loop_design.worst_margin([{"margin": rows["nmos driven"][0]}, {"margin": rows["pmos driven"][0]}])["margin"] == rows["pmos driven"][0]


def test_unknown_class_ab_state_fails():
    with pytest.raises(ValueError):
        loop_design.classab_gain(stand_in_tables(), "tt", "fast", 0.0, "both driven", 0.0)


def test_offset_error_doubles_with_one_pedestal():
    # gm/ID 10 at every density: 10 mV moves the selector's current by 10%, and by 20% once XMSELD
    # carries the pedestal of one reference current besides it.
    tables = stand_in_tables(10.0)
    assert loop_design.classab_offset_error(tables, "tt", "fast", 0.0, 0.0) == pytest.approx(0.10, rel=1e-9)
    assert loop_design.classab_offset_error(tables, "tt", "fast", 0.0, 1.0, (2.0, 1.0)) == pytest.approx(0.20, rel=1e-9)


# C_F INPUT AT NO LOAD
def test_cf_input_no_load_of_known_bias():
    # (1.1 pF + 0.3 pF) 1.35 kT/q at 27 C over 4 uA and 8.5 copies of 5 uA / 50.
    expected = 1.4e-12 * 1.35 * 8.617e-5 * 300.15 / (4e-6 + 8.5 * 0.1e-6)
    assert loop_design.cf_input_no_load("tt") == pytest.approx(expected, rel=1e-3)
    assert loop_design.cf_input_no_load("tt", top=0.5e-6) == pytest.approx(expected * 4.85 / 1.35, rel=1e-3)
    # Low-power mode's top source is a quarter of fast mode's.
    low_power = 1.4e-12 * 1.35 * 8.617e-5 * 300.15 / (1e-6 + 8.5 * 0.1e-6)
    assert loop_design.cf_input_no_load("tt", "low_power") == pytest.approx(low_power, rel=1e-3)


def test_cf_input_no_load_follows_temperature():
    assert loop_design.cf_input_no_load("fast") / loop_design.cf_input_no_load("slow") == pytest.approx(373.15 / 273.15, rel=1e-3)


def test_cf_input_without_current_fails():
    with pytest.raises(ValueError):
        loop_design.cf_input_no_load("tt", top=-8.5 * loop_design.DIVIDER_CURRENT * loop_design.AB_COPY)
    with pytest.raises(KeyError):
        loop_design.cf_input_no_load("tt", "nomode")


def test_cell_loop_carries_the_no_load_entry():
    loop = loop_design.cell_loop("tt")
    assert loop.cf_input[loop_design.DIVIDER_CURRENT] == pytest.approx(loop_design.cf_input_no_load("tt"))
    low_power = loop_design.cell_loop("tt", "low_power")
    assert low_power.cf_input[loop_design.DIVIDER_CURRENT] == pytest.approx(loop_design.cf_input_no_load("tt", "low_power"))
    assert loop_design.pole_at(loop.gate, loop_design.DIVIDER_CURRENT) == pytest.approx(loop_design.pole_at(loop.gate, 1e-4))
    held = loop_design.cell_loop("tt", effects=("cf_pole",))
    assert not isinstance(held.cf_input, dict)
