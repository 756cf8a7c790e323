import numpy as np
import pytest

from gulf_sense import macro, raw
from tests import rawfile

VDD = 1.8
STEP = 20e-12


RAMP = 100e-12
PRE_B_NS = 0.2
LINE_NS = 0.5
FIRE_NS = 1.5


def ramp(time, rise, fall):
    """0 to VDD in RAMP from rise, back to 0 in RAMP from fall."""
    return VDD * (np.clip((time - rise) / RAMP, 0, 1) - np.clip((time - fall) / RAMP, 0, 1))


def ideal_run(access=None, split=None, current=None, flip_during_write=None, wrong_read=None,
              extra_ns=0.0, idle_current=2e-6, pre_b=None, wordline=None, replica=None,
              write_enable=None):
    """A macro that behaves as specified, with chosen slow bits, small splits, hungry cycles and
    early or late control edges (ns after the access's clock edge)."""
    access = access or {}
    split = split or {}
    current = current or {}
    pre_b = pre_b or {}
    wordline = wordline or {}
    replica = replica or {}
    write_enable = write_enable or {}
    cycles = macro.pattern()
    stop = (macro.FIRST_EDGE_NS + macro.PERIOD_NS * (len(cycles) + 1) + extra_ns) * 1e-9
    time = np.arange(0, stop + STEP / 2, STEP)
    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    phase = (time - macro.FIRST_EDGE_NS * 1e-9) % (macro.PERIOD_NS * 1e-9)
    clock = np.where((time >= macro.FIRST_EDGE_NS * 1e-9 - STEP / 2) & (phase < 5e-9), VDD, 0.0)
    vectors["v(clk)"] = clock
    q = np.zeros((16, len(time)))
    sae = np.zeros_like(time)
    bitline = np.full((16, len(time)), VDD)
    bitline_bar = np.full((16, len(time)), VDD)
    supply = np.full_like(time, -idle_current)
    precharge = np.zeros_like(time)
    lines = {name: np.zeros_like(time) for name in [f"wl{row}" for row in range(16)] + ["rwl", "wen"]}
    for index, (operation, word, value) in enumerate(cycles):
        edge = (macro.FIRST_EDGE_NS + macro.PERIOD_NS * (index + 1)) * 1e-9
        fire = edge + FIRE_NS * 1e-9
        precharge += ramp(time, edge + pre_b.get(index, PRE_B_NS) * 1e-9, edge + 5e-9)
        close = fire if operation == "read" else edge + 5e-9
        lines[f"wl{word}"] += ramp(time, edge + wordline.get(index, LINE_NS) * 1e-9, close)
        if operation != "read":
            lines["wen"] += ramp(time, edge + write_enable.get(index, LINE_NS) * 1e-9, close)
            supply[(time >= edge) & (time < edge + 10e-9)] = -current.get(index, 50e-6)
            continue
        lines["rwl"] += ramp(time, edge + replica.get(index, LINE_NS) * 1e-9, close)
        if wrong_read == index:
            value ^= 0x0100
        sae[(time >= fire) & (time < edge + 5e-9)] = VDD
        for bit in range(16):
            dv = split.get((index, bit), 0.2)
            low = bitline if not (value >> bit) & 1 else bitline_bar
            window = (time >= fire - 0.5e-9) & (time < edge + 5e-9)
            low[bit][window] = VDD - dv
            settle = edge + access.get((index, bit), 1.8e-9)
            q[bit][time >= settle] = VDD if (value >> bit) & 1 else 0.0
        supply[(time >= edge) & (time < edge + 10e-9)] = -current.get(index, 100e-6)
    if flip_during_write is not None:
        index, bit = flip_during_write
        edge = (macro.FIRST_EDGE_NS + macro.PERIOD_NS * (index + 2)) * 1e-9
        window = (time >= edge + 1e-9) & (time < edge + 1.5e-9)
        q[bit][window] = VDD - q[bit][window]
    vectors["v(xdut.sae)"] = sae
    vectors["v(xdut.pre_b)"] = precharge
    for name, line in lines.items():
        vectors[f"v(xdut.{name})"] = line
    vectors["i(vdd)"] = supply
    for bit in range(16):
        vectors[f"v(q{bit})"] = q[bit]
        vectors[f"v(xdut.bl{bit})"] = bitline[bit]
        vectors[f"v(xdut.blb{bit})"] = bitline_bar[bit]
    return vectors


def first_read():
    return next(i for i, c in enumerate(macro.pattern()) if c[0] == "read")


def last_read():
    return max(i for i, c in enumerate(macro.pattern()) if c[0] == "read")


def run_figures(tmp_path, **kwargs):
    rawfile.write(tmp_path / macro.RAW_NAME, ideal_run(**kwargs))
    values, _ = macro.figures(raw.read_last(tmp_path / macro.RAW_NAME))
    return values


def test_pattern_covers_both_patterns_with_aliasing_order():
    cycles = macro.pattern()
    assert len(cycles) == 64
    reads = [c for c in cycles if c[0] == "read"]
    assert len(reads) == 32
    middle = [c[1] for c in cycles[16:48] if c[0] == "read"]
    assert middle == [0, 2, 4, 6, 8, 10, 12, 14, 1, 3, 5, 7, 9, 11, 13, 15]
    assert {c[2] for c in reads[:16]} == {0x5555, 0xAAAA}
    assert all(c[2] == macro.inverse(macro.checkerboard(c[1])) for c in reads[16:])


def test_input_data_holds_through_the_next_read():
    cycles = macro.pattern()
    levels = macro.input_levels(cycles)
    for index in range(17, 47, 2):
        written = cycles[index][2]
        held = sum(levels[index + 1][f"D{bit}"] << bit for bit in range(16))
        assert held == written


# PRE_B reaches VDD - 0.45 V three quarters up its ramp, a line 20 % of VDD a fifth up its ramp
DEFAULT_LEAD_PS = (LINE_NS - PRE_B_NS) * 1e3 + (0.2 - 0.75) * RAMP * 1e12


def test_ideal_macro(tmp_path):
    values = run_figures(tmp_path)
    assert values["words_ok"] == 32
    assert values["t_access_ns"] == pytest.approx(1.8, abs=0.03)
    assert values["precharge_lead_ps"] == pytest.approx(DEFAULT_LEAD_PS, abs=2)
    assert values["t_clk_wl_ns"] == pytest.approx(LINE_NS + 0.05, abs=0.02)
    assert values["t_wl_sae_ns"] == pytest.approx(FIRE_NS - LINE_NS - 0.05, abs=0.02)
    assert values["t_sae_q_ns"] == pytest.approx(1.8 - FIRE_NS, abs=0.02)
    assert values["split_mv"] == pytest.approx(200, abs=1)
    assert values["e_read_pj"] == pytest.approx(100e-6 * VDD * 10e-9 * 1e12, rel=0.01)
    assert values["e_write_pj"] == pytest.approx(50e-6 * VDD * 10e-9 * 1e12, rel=0.01)


def first_write():
    return next(i for i, c in enumerate(macro.pattern()) if c[0] == "write")


def last_write():
    return max(i for i, c in enumerate(macro.pattern()) if c[0] == "write")


@pytest.mark.parametrize("which", [first_write, last_write])
def test_worst_write_found_wherever_it_is(tmp_path, which):
    values = run_figures(tmp_path, current={which(): 400e-6})
    assert values["e_write_pj"] == pytest.approx(400e-6 * VDD * 10e-9 * 1e12, rel=0.01)
    assert values["e_read_pj"] == pytest.approx(100e-6 * VDD * 10e-9 * 1e12, rel=0.01)


@pytest.mark.parametrize("which", [first_read, last_read])
def test_worst_case_found_wherever_it_is(tmp_path, which):
    index = which()
    values = run_figures(tmp_path, access={(index, 6): 2.6e-9}, split={(index, 5): 0.095},
                         current={index: 300e-6})
    assert values["t_access_ns"] == pytest.approx(2.6, abs=0.03)
    assert values["split_mv"] == pytest.approx(95, abs=1)
    assert values["e_read_pj"] == pytest.approx(300e-6 * VDD * 10e-9 * 1e12, rel=0.01)


def test_q_disturbed_by_following_write_is_not_counted(tmp_path):
    index = first_read()
    values = run_figures(tmp_path, flip_during_write=(index, 3))
    assert values["words_ok"] == 31


def test_wrong_read_is_not_counted(tmp_path):
    values = run_figures(tmp_path, wrong_read=last_read())
    assert values["words_ok"] == 31


def test_missing_and_truncated_raw_fail(tmp_path):
    assert macro.main(["post", str(tmp_path)]) == 1
    rawfile.write(tmp_path / macro.RAW_NAME, ideal_run())
    blob = (tmp_path / macro.RAW_NAME).read_bytes()
    (tmp_path / macro.RAW_NAME).write_bytes(blob[: len(blob) // 2])
    assert macro.main(["post", str(tmp_path)]) == 1


def test_post_prints_figures(tmp_path, capsys):
    rawfile.write(tmp_path / macro.RAW_NAME, ideal_run())
    assert macro.main(["post", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "words_ok = 32" in out
    assert (tmp_path / macro.READS_NAME).is_file()


def test_idle_edge_after_the_last_access_is_ignored(tmp_path):
    rawfile.write(tmp_path / macro.RAW_NAME, ideal_run(extra_ns=2.0))
    values, _ = macro.figures(raw.read_last(tmp_path / macro.RAW_NAME))
    assert values["words_ok"] == 32


def test_missing_clock_edges_fail(tmp_path):
    vectors = ideal_run()
    vectors["v(clk)"][len(vectors["time"]) // 2:] = 0.0
    rawfile.write(tmp_path / macro.RAW_NAME, vectors)
    with pytest.raises(macro.BenchError):
        macro.figures(raw.read_last(tmp_path / macro.RAW_NAME))


@pytest.mark.parametrize("which", [first_write, last_read])
def test_late_precharge_release_found_wherever_it_is(tmp_path, which):
    values = run_figures(tmp_path, pre_b={which(): 0.5})
    assert values["precharge_lead_ps"] == pytest.approx(-55, abs=2)


def test_least_lead_is_taken_whatever_the_order(tmp_path):
    early, late = first_read(), last_read()
    values = run_figures(tmp_path, pre_b={early: 0.4, late: 0.3})
    assert values["precharge_lead_ps"] == pytest.approx(45, abs=2)
    values = run_figures(tmp_path, pre_b={early: 0.3, late: 0.4})
    assert values["precharge_lead_ps"] == pytest.approx(45, abs=2)


def test_early_write_enable_and_replica_wordline_count(tmp_path):
    values = run_figures(tmp_path, write_enable={first_write(): 0.3})
    assert values["precharge_lead_ps"] == pytest.approx(45, abs=2)
    values = run_figures(tmp_path, replica={last_read(): 0.3})
    assert values["precharge_lead_ps"] == pytest.approx(45, abs=2)


@pytest.mark.parametrize("which", [first_read, last_read])
def test_terms_come_from_the_slowest_read(tmp_path, which):
    index = which()
    other = last_read() if index == first_read() else first_read()
    values = run_figures(tmp_path, access={(index, 2): 2.6e-9, (other, 3): 2.4e-9},
                         wordline={index: 0.8, other: 0.6})
    assert values["t_access_ns"] == pytest.approx(2.6, abs=0.03)
    assert values["t_clk_wl_ns"] == pytest.approx(0.85, abs=0.02)
    assert values["t_wl_sae_ns"] == pytest.approx(FIRE_NS - 0.85, abs=0.02)
    assert values["t_sae_q_ns"] == pytest.approx(2.6 - FIRE_NS, abs=0.02)
    total = values["t_clk_wl_ns"] + values["t_wl_sae_ns"] + values["t_sae_q_ns"]
    assert total == pytest.approx(values["t_access_ns"], abs=0.02)


def test_missing_or_still_precharge_fails(tmp_path):
    vectors = ideal_run()
    del vectors["v(xdut.pre_b)"]
    rawfile.write(tmp_path / macro.RAW_NAME, vectors)
    assert macro.main(["post", str(tmp_path)]) == 1
    vectors = ideal_run()
    vectors["v(xdut.pre_b)"][:] = 0.0
    rawfile.write(tmp_path / macro.RAW_NAME, vectors)
    with pytest.raises(macro.BenchError):
        macro.figures(raw.read_last(tmp_path / macro.RAW_NAME))
