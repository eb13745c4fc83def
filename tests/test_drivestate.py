"""tx_driver state decks and the code search, on the behavioural stand-in of tests/cases."""

import shutil

import numpy as np

import pytest

from sst_tx import balance, deemph, drivestate, lines, spice
from sst_tx.drivestate import Load, State, StateError

STANDIN = spice.ROOT / "tests" / "cases" / "standin_driver.spice"
RUNS = spice.BUILD / "tests" / "drivestate"


def standin_setup(name):
    folder = RUNS / name
    shutil.rmtree(folder, ignore_errors=True)
    return folder, drivestate.setup("tt", folder, files=[STANDIN], cells=[])


def test_setting_16_levels_of_the_standin():
    # transition bits: 1.2 V open circuit behind 50 ohm a pad into 100 ohm gives 0.6 V.
    # Non-transition bits of setting 16 open-circuit at 3/4 and 1/4 vdd, so 0.3 V.
    folder, setup = standin_setup("levels")
    levels = drivestate.settle("tt", folder, drivestate.drive_states(16, 25, 20), setup_=setup)
    diff = {label: drivestate.differential(value) for label, value in levels.items()}
    # vmid's 20 ns time constant leaves a few tens of microvolts after each change of state
    assert diff["transition_high"] == pytest.approx(0.6, abs=2e-4)
    assert diff["transition_low"] == pytest.approx(-0.6, abs=2e-4)
    assert diff["steady_high"] == pytest.approx(0.3, abs=2e-4)
    assert diff["steady_low"] == pytest.approx(-0.3, abs=2e-4)
    # DC current of a non-transition bit is 1 - x^2 + 2s = 1.0 of a transition bit at x = 1/2 and
    # s = 1/8, plus 60 uA of divider. Without the s2a/s2b pair it would be 0.75.
    ratio = (levels["steady_high"]["i_vddtx"] - 60e-6) / (levels["transition_high"]["i_vddtx"] - 60e-6)
    assert ratio == pytest.approx(1.0, abs=1e-3)


def test_drv_en_low_turns_the_pads_off():
    folder, setup = standin_setup("off")
    levels = drivestate.settle("tt", folder, {"off": State(1, 0, 16, 25, 20, drv_en=0)}, setup_=setup)
    assert abs(drivestate.differential(levels["off"])) < 1e-6


def test_impedance_and_codes_of_the_standin():
    folder, setup = standin_setup("codes")
    z = drivestate.pad_impedance("tt", folder, 25, 20, setup_=setup)
    for name in ("txp_pu", "txn_pu", "txp_pd", "txn_pd"):
        assert z[name] == pytest.approx(50.0, abs=1e-3)
    # pull-ups at code 57 are 50 * 57 / 89 ohm, pull-downs at code 20 stay 50 ohm
    z = drivestate.pad_impedance("tt", folder, 57, 20, setup_=setup)
    assert z["txp_pu"] == pytest.approx(50 * 57 / 89, abs=0.02)
    assert z["txn_pd"] == pytest.approx(50.0, abs=1e-3)
    found = drivestate.find_codes("tt", folder, setup_=setup)
    assert (found["pu"], found["pd"]) == (25, 20)
    assert found["pu_ohm"] == pytest.approx(50.0, abs=1e-3)
    assert not found["pu_at_end"] and not found["pd_at_end"]
    found = drivestate.find_codes("tt", folder, target=40.0, setup_=setup)
    # 50 * 57 / (c + 32) nearest 40 ohm is code 39 (40.14), and 50 * 52 / (c + 32) is code 33 (40.0)
    assert (found["pu"], found["pd"]) == (39, 33)


def test_hold_levels_step_between_states():
    # 50 ohm pads against 50 ohm holds: each pad sits halfway between its rail and its hold level
    folder, setup = standin_setup("holds")
    apart = Load("hold", 50, 0.75, 0.25)
    states = {"mid": State(1, 1, 0, 25, 20), "apart": State(1, 1, 0, 25, 20), "low": State(0, 0, 0, 25, 20)}
    levels = drivestate.settle("tt", folder, states, drivestate.HOLD, setup, "holds", loads={"apart": apart})
    assert (levels["mid"]["vp"], levels["mid"]["vn"]) == pytest.approx((0.9, 0.3), abs=1e-4)
    assert (levels["apart"]["vp"], levels["apart"]["vn"]) == pytest.approx((1.05, 0.15), abs=1e-4)
    assert (levels["low"]["vp"], levels["low"]["vn"]) == pytest.approx((0.3, 0.9), abs=1e-4)
    # the start state takes the first state's load, so a run that begins apart reads the same
    first = {"apart": State(1, 1, 0, 25, 20), "mid": State(1, 1, 0, 25, 20)}
    levels = drivestate.settle("tt", folder, first, drivestate.HOLD, setup, "holds_first", loads={"apart": apart})
    assert (levels["apart"]["vp"], levels["apart"]["vn"]) == pytest.approx((1.05, 0.15), abs=1e-4)
    assert (levels["mid"]["vp"], levels["mid"]["vn"]) == pytest.approx((0.9, 0.3), abs=1e-4)


def test_stepped_holds_refuse_other_loads():
    _, setup = standin_setup("holds_bad")
    starts = [0.0, 3e-9]
    assert drivestate.stepped_holds(setup, [drivestate.HOLD, Load("hold", 50, 0.5)], starts) is None
    p, n = drivestate.stepped_holds(setup, [drivestate.HOLD, Load("hold", 50, 1.0, 0.0)], starts)
    assert p == "pwl(0.000p 0.6 2950.000p 0.6 3050.000p 1.2)"
    assert n == "pwl(0.000p 0.6 2950.000p 0.6 3050.000p 0)"
    for other in (drivestate.DIFF, Load("hold", 200, 0.5), Load("hold", 50, 0.5, ac=True)):
        with pytest.raises(StateError):
            drivestate.stepped_holds(setup, [drivestate.HOLD, other], starts)
    with pytest.raises(StateError):
        drivestate.settle("tt", RUNS / "holds_bad", {"a": State(1, 1)}, drivestate.HOLD, setup,
                          loads={"b": drivestate.HOLD})
    with pytest.raises(StateError):
        drivestate.settle("tt", RUNS / "holds_bad", {"a": State(1, 1), "b": State(0, 0)}, drivestate.DIFF, setup,
                          loads={"b": drivestate.HOLD})
    with pytest.raises(StateError):
        drivestate.DIFF.lines(1.2, ("dc 0", "dc 0"))


def test_nearest_code_in_both_orders_and_ties():
    assert drivestate.nearest({10: 60.0, 11: 52.0, 12: 49.0, 13: 45.0}) == 12
    assert drivestate.nearest({13: 45.0, 12: 49.0, 11: 52.0, 10: 60.0}) == 12
    assert drivestate.nearest({4: 51.0, 5: 49.0}) == 4
    assert drivestate.nearest({0: 40.0, 1: 30.0}) == 0


def test_nearest_refuses_rising_or_bad_impedance():
    with pytest.raises(StateError):
        drivestate.nearest({0: 50.0, 1: 52.0})
    with pytest.raises(StateError):
        drivestate.nearest({0: 60.0, 1: -5.0})
    with pytest.raises(StateError):
        drivestate.nearest({})


def test_impedance_refuses_pads_that_do_not_drive():
    levels = {"high": {"vp": 0.55, "vn": 0.3}, "low": {"vp": 0.3, "vn": 0.9}}
    with pytest.raises(StateError):
        drivestate.impedances(levels, 1.2, drivestate.HOLD)
    with pytest.raises(StateError):
        drivestate.impedances(levels, 1.2, drivestate.DIFF)


# vddtx, pull-up and pull-down in ohm: the pads held through 50 ohm at vddtx/2
@pytest.mark.parametrize("vddtx,pull_up,pull_down", [(1.2, 60.0, 40.0), (1.14, 50.0, 40.0)])
def test_known_impedance_from_levels(vddtx, pull_up, pull_down):
    hold = vddtx / 2
    up = hold + hold * 50 / (50 + pull_up)
    down = hold - hold * 50 / (50 + pull_down)
    z = drivestate.impedances({"high": {"vp": up, "vn": down}, "low": {"vp": down, "vn": up}},
                              vddtx, drivestate.HOLD)
    assert z["txp_pu"] == pytest.approx(pull_up, abs=1e-9)
    assert z["txn_pu"] == pytest.approx(pull_up, abs=1e-9)
    assert z["txn_pd"] == pytest.approx(pull_down, abs=1e-9)
    assert z["txp_pd"] == pytest.approx(pull_down, abs=1e-9)


def test_circuit_feeds_vddtx_apart(tmp_path):
    setup = drivestate.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", [drivestate.DRIVER], 1.26, False,
                             1.14)
    lines = drivestate.circuit(setup, drivestate.State(1, 1, 0, 20, 20), drivestate.HOLD)
    assert "vvddtx vddtx 0 dc 1.14" in lines and "vvdd vdd 0 dc 1.26" in lines and "vvdd_seg vdd_seg 0 dc 1.26" in lines
    assert "vholdp holdp 0 dc 0.57" in lines and "vholdn holdn 0 dc 0.57" in lines
    assert "vs_drv_en drv_en_src 0 dc 1.26" in lines
    setup.output_supply = None
    assert "vvddtx vddtx 0 dc 1.26" in drivestate.circuit(setup, drivestate.State(1, 1, 0, 20, 20), drivestate.HOLD)


def test_bad_states_and_inputs_fail():
    with pytest.raises(StateError):
        State(2, 0).pins()
    with pytest.raises(StateError):
        State(1, 0, pu=64).pins()
    with pytest.raises(ValueError):
        State(1, 0, setting=17).pins()
    folder = RUNS / "missing"
    with pytest.raises(StateError):
        drivestate.setup("tt", folder, files=[RUNS / "no_such_driver.spice"], cells=[])
    folder, setup = standin_setup("labels")
    with pytest.raises(StateError):
        drivestate.settle("tt", folder, {"a b": State(1, 0)}, setup_=setup)
    with pytest.raises(StateError):
        drivestate.settle("tt", folder, {}, setup_=setup)


def test_garbled_driver_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(STANDIN.read_text().replace("bpup vddtx txp", "bpup vddtx txp_open"))
    folder, _ = standin_setup("broken")
    setup = drivestate.setup("tt", folder, files=[broken], cells=[])
    with pytest.raises((StateError, spice.SimulationError)):
        drivestate.find_codes("tt", folder, setup_=setup)


def test_enables_reach_every_port():
    assert drivestate.PORTS[:10] == lines.LINES + ("trans_steady", "drv_en")
    assert drivestate.PORTS[10:31] == deemph.ENABLE_PINS
    assert drivestate.PORTS[43:51] == tuple(f"b{name}{i}" for name in ("s", "ts") for i in range(4))
    assert drivestate.PORTS[-6:] == ("txp", "txn", "vdd_seg", "vdd", "vddtx", "vss")
    assert len(drivestate.PORTS) == 57


def test_ports_are_the_drivers_own():
    text = drivestate.DRIVER.read_text().replace("\n+", " ")
    header = next(line for line in text.splitlines() if line.lower().startswith(".subckt tx_driver "))
    assert tuple(header.split()[2:]) == drivestate.PORTS


def test_a_state_holds_the_lines_of_its_bits():
    # the bit dm after the bit dp
    rising = State(1, 0, 16, 25, 20).pins()
    assert {name: rising[name] for name in lines.LINES} == {
        "data": 1, "data_b": 0, "rise": 1, "rise_b": 0, "fall": 0, "fall_b": 1, "trans": 1, "trans_b": 0}
    falling = State(0, 1, 16, 25, 20).pins()
    assert (falling["fall"], falling["rise"], falling["trans"], falling["data"]) == (1, 0, 1, 0)
    steady = State(1, 1, 16, 25, 20).pins()
    assert (steady["trans"], steady["trans_b"], steady["rise"], steady["fall"]) == (0, 1, 0, 0)
    assert "dm" not in steady and "dp" not in steady
    for bit in (True, 1.0, None):
        with pytest.raises(StateError):
            State(bit, 0).pins()


def test_circuit_drives_every_line_from_its_own_source():
    folder, setup = standin_setup("deck")
    deck = drivestate.circuit(setup, State(0, 1, 16, 25, 20), drivestate.DIFF, sources={"rise": "pwl(0 0 1n 1.2)"})
    text = "\n".join(deck)
    for name in lines.DRIVER_LINES:
        assert f"rl_{name} {name}_src {name}_in {lines.SOURCE_OHM}" in text
    # a falling bit after a steady one holds fall and trans_steady high, and the PWL replaces rise's DC level
    assert f"vl_trans_steady trans_steady_src 0 dc {setup.vdd:.6g}" in deck
    assert "vl_trans_b trans_b_src 0 dc 0" in deck
    assert f"vl_fall fall_src 0 dc {setup.vdd:.6g}" in deck
    assert "vl_rise rise_src 0 pwl(0 0 1n 1.2)" in deck
    assert "vl_data data_src 0 dc 0" in deck
    assert ("xdrv " + " ".join(drivestate.PORTS) + " tx_driver") in deck
    with pytest.raises(StateError):
        drivestate.circuit(setup, State(0, 1), drivestate.DIFF, sources={"dm": "dc 0"})
    assert drivestate.alter_lines(setup, State(1, 1), State(1, 0)) == [
        "alter vl_rise dc = 1.2", "alter vl_rise_b dc = 0", "alter vl_trans dc = 1.2", "alter vl_trans_b dc = 0",
        "alter vl_trans_steady dc = 1.2"]


def test_stepped_sources_take_the_pin_edge_given():
    _, setup = standin_setup("edges")
    states = [State(1, 1, 0, 25, 20), State(1, 1, 0, 26, 20)]
    assert drivestate.stepped_sources(setup, states, [0.0, 3e-9]) == {
        "pu0": "pwl(0.000p 1.2 2950.000p 1.2 3050.000p 0)", "pu1": "pwl(0.000p 0 2950.000p 0 3050.000p 1.2)"}
    sources = drivestate.stepped_sources(setup, states, [0.0, 3e-9], pin_edge=40e-12)
    assert sources["pu0"] == "pwl(0.000p 1.2 2980.000p 1.2 3020.000p 0)"
    # the segment lines keep their own edge
    lines_only = drivestate.stepped_sources(setup, [State(1, 1), State(0, 1)], [0.0, 3e-9], pin_edge=100e-12)
    assert lines_only["data"] == "pwl(0.000p 1.2 2980.000p 1.2 3020.000p 0)"


def test_balance_pins_of_a_state():
    levels = State(1, 1, 16, 25, 20, bal=(0b1010, 0b0011)).pins()
    assert [levels[f"bs{i}"] for i in range(4)] == [0, 1, 0, 1]
    assert [levels[f"bts{i}"] for i in range(4)] == [1, 1, 0, 0]
    table = balance.load()
    for track in deemph.TRACKS:
        levels = State(1, 1, 16, 25, 20, track=track).pins()
        assert tuple(sum(levels[f"{prefix}{i}"] << i for i in range(4)) for prefix in ("bs", "bts")) == \
            table[track][16]
    for code in ((16, 0), (0, -1), (0, True), (2.0, 0), 10, (1, 2, 3)):
        with pytest.raises(StateError):
            State(1, 1, 16, 25, 20, bal=code).pins()


def test_candidates_around_the_interpolated_code():
    # conductance linear in the code: 1 / (50 * 57 / (c + 32)), so 50 ohm falls on code 25
    table = {c: 50 * 57 / (c + 32) for c in drivestate.COARSE}
    # codes 24 and 32 enclose it and are measured already
    assert drivestate.candidates(table) == [25, 26, 27]
    assert drivestate.candidates(table, target=10.0) == []


HOLD = drivestate.HOLD_TIME


def stepped(levels, hold=HOLD, late=None):
    """A stepped record holding each level for hold, with an optional late drift in one state."""
    time = np.arange(0, len(levels) * hold + 1e-12, 10e-12)
    vp = np.repeat(levels, int(round(hold / 10e-12)))
    vp = np.append(vp, levels[-1])
    if late is not None:
        index, size = late
        window = (time > (index + 0.75) * hold) & (time < (index + 1) * hold)
        vp[window] += size
    zero = np.zeros_like(time)
    return {"time": time, "v(txp)": vp, "v(txn)": zero, "i(vvdd_seg)": zero, "i(vvdd)": zero,
            "i(vvddtx)": -0.01 + zero}


def test_read_states_of_a_known_record():
    times = [0, HOLD, 2 * HOLD, 3 * HOLD]
    found = drivestate.read_states(stepped([0.9, 0.3, 0.75]), ["a", "b", "c"], times)
    assert [found[k]["vp"] for k in "abc"] == pytest.approx([0.9, 0.3, 0.75])
    assert found["b"]["i_vddtx"] == pytest.approx(0.01)


def test_read_states_refuses_unsettled_or_short_records():
    times = [0, HOLD, 2 * HOLD, 3 * HOLD]
    with pytest.raises(StateError):
        drivestate.read_states(stepped([0.9, 0.3, 0.75], late=(1, 3e-3)), ["a", "b", "c"], times)
    with pytest.raises(StateError):
        drivestate.read_states(stepped([0.9, 0.3]), ["a", "b", "c"], times)
    with pytest.raises(StateError):
        drivestate.read_states(stepped([0.9, 0.3, 0.75]), ["a", "b", "c"], times[:-1])
    with pytest.raises(StateError):
        drivestate.schedule(["a", "b"], {"b": 1e-9})
    assert drivestate.schedule(["a", "b"], {"b": 5 * HOLD}) == pytest.approx([0, HOLD, 6 * HOLD])


def test_driver_cells_are_the_ones_it_instantiates(tmp_path):
    cells = drivestate.driver_cells()
    assert "tx_outstage" in cells and "tx_segctl" in cells and "tx_balance" in cells
    assert "tx_segdata" not in cells and "tx_linedec" not in cells
    assert "tx_clkbuf" not in cells and "tx_ser8" not in cells
    deck = tmp_path / "driver.spice"
    deck.write_text(".subckt tx_driver a b\nxone a b\n+ vdd vss tx_outstage\nxkit a b vdd vss sg13g2_inv_2\n.ends\n")
    assert drivestate.driver_cells([deck]) == ["tx_outstage"]


def test_deck_solver_option():
    assert ".option klu" in drivestate.deck("title", ["r1 a 0 1"], ["op"])
    text = drivestate.deck("title", ["r1 a 0 1"], ["op"], solver="sparse")
    assert ".option sparse" in text and ".option klu" not in text
    with pytest.raises(StateError):
        drivestate.deck("title", ["r1 a 0 1"], ["op"], solver="nosuch")


def test_settle_reruns_a_timestep_failure_under_sparse(monkeypatch):
    folder, setup = standin_setup("rerun")
    real_run = spice.run
    decks = []

    def first_fails(text, run_folder, name="deck"):
        decks.append(text)
        if len(decks) == 1:
            raise spice.SimulationError("doAnalyses: TRAN:  Timestep too small; initial timepoint")
        return real_run(text, run_folder, name)

    monkeypatch.setattr(drivestate.spice, "run", first_fails)
    levels = drivestate.settle("tt", folder, drivestate.drive_states(16, 25, 20), setup_=setup)
    assert len(decks) == 2
    assert ".option klu" in decks[0] and ".option sparse" in decks[1]
    assert drivestate.differential(levels["transition_high"]) == pytest.approx(0.6, abs=2e-4)


def test_settle_does_not_rerun_other_failures(monkeypatch):
    folder, setup = standin_setup("norerun")
    calls = []

    def fails(text, run_folder, name="deck"):
        calls.append(name)
        raise spice.SimulationError("measure vswing failed")

    monkeypatch.setattr(drivestate.spice, "run", fails)
    with pytest.raises(spice.SimulationError):
        drivestate.settle("tt", folder, drivestate.drive_states(16, 25, 20), setup_=setup)
    assert len(calls) == 1


def test_channel_load_is_the_lanes(tmp_path):
    load = drivestate.ChannelLoad()
    lines = load.lines(1.14)
    assert lines[0] == f".include {drivestate.CHANNEL.resolve()}"
    assert "xch txp txn far_p far_n agg1_p agg1_n agg1f_p agg1f_n agg2_p agg2_n agg2f_p agg2f_n channel" in lines
    assert "rrx far_p far_n 100" in lines
    # quiet aggressors: 100 ohm across each end of both pairs, as in the lane's quiet decks
    for node in ("agg1", "agg1f", "agg2", "agg2f"):
        assert f"rq_{node} {node}_p {node}_n 100" in lines
    assert len(lines) == 7
    # the channel carries its own pads, so the load adds no pad capacitors
    assert not any(line.startswith("cpad") for line in lines)
    with pytest.raises(StateError):
        load.lines(1.2, ("pwl(0 0)", "pwl(0 0)"))
    with pytest.raises(StateError):
        drivestate.ChannelLoad(tmp_path / "nochannel.spice").lines(1.2)
