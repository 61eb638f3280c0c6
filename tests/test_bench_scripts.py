"""Known-answer tests of the benches' own reductions: each bench's .control block run on a synthetic circuit."""

import math

import pytest

from benchscript import control_block, printed, run


# ---- linearity bench: nine held S/H values, least-squares line, largest deviation

POINTS_FF = [-100 + 25 * k for k in range(9)]


def linearity_circuit(values, moved_uv=0.0, with_shn=True):
    """SHP - SHN holds values[k] around each point's reading time (96.4 us + 48 us*k); moved_uv adds a
    change between the settle reading (4 us earlier) and the last one, on the last point."""
    corners = [(0.0, 1.2 + values[0])]
    for k, value in enumerate(values):
        start = 96.5e-6 + 48e-6 * (k - 1) + 1e-6 if k else 1e-6
        end = 96.5e-6 + 48e-6 * k
        corners += [(start, 1.2 + value), (end - 3e-6, 1.2 + value)]
        last = value + (moved_uv * 1e-6 if k == len(values) - 1 else 0.0)
        corners += [(end - 2.9e-6, 1.2 + last), (end, 1.2 + last)]
    pwl = " ".join(f"{t:.9g} {v:.9g}" for t, v in corners)
    shn = "Vn shn 0 1.2" if with_shn else "Vn shx 0 1.2"
    return f""".subckt syn vdd
Vp shp 0 PWL({pwl})
{shn}
.ends
Vdd vdd 0 3.3
Xdut vdd syn
"""


def expected_inl(values):
    """Largest deviation from the least-squares line, in % of the fitted full scale (slope x 100 fF)."""
    xm = sum(POINTS_FF) / 9
    ym = sum(values) / 9
    slope = sum((x - xm) * (y - ym) for x, y in zip(POINTS_FF, values)) / sum((x - xm) ** 2 for x in POINTS_FF)
    offset = ym - slope * xm
    return 100 * max(abs(y - offset - slope * x) for x, y in zip(POINTS_FF, values)) / abs(slope * 100), slope


def test_linearity_reads_a_known_bow(tmp_path):
    values = [0.001 - 4.6e-3 * x + 2e-3 * (x / 100) ** 2 for x in POINTS_FF]
    code, log = run(tmp_path, linearity_circuit(values), control_block("linearity.sp"))
    inl, slope = expected_inl(values)
    assert code == 0, log
    assert printed(log, "inl_pct_fs") == pytest.approx(inl, rel=1e-3)
    assert inl == pytest.approx(0.2536, abs=1e-4)           # 7/12 of the 2 mV bow over 0.46 V of full scale
    assert printed(log, "gain_mv_ff") == pytest.approx(1e3 * slope, rel=1e-4)
    assert printed(log, "gain_mv_ff") < 0                    # +dC pulls the output down


def test_linearity_twice_the_bow_reads_twice(tmp_path):
    values = [0.001 - 4.6e-3 * x + 4e-3 * (x / 100) ** 2 for x in POINTS_FF]
    code, log = run(tmp_path, linearity_circuit(values), control_block("linearity.sp"))
    assert code == 0, log
    assert printed(log, "inl_pct_fs") == pytest.approx(2 * 0.2536, abs=2e-4)


def test_linearity_withholds_an_unsettled_figure(tmp_path):
    values = [-4.6e-3 * x for x in POINTS_FF]
    code, log = run(tmp_path, linearity_circuit(values, moved_uv=300), control_block("linearity.sp"))
    assert printed(log, "settle_uv") == pytest.approx(300, rel=1e-3)
    assert printed(log, "inl_pct_fs") is None


def test_linearity_without_the_shn_node_gives_no_figure(tmp_path):
    values = [-4.6e-3 * x for x in POINTS_FF]
    code, log = run(tmp_path, linearity_circuit(values, with_shn=False), control_block("linearity.sp"))
    assert printed(log, "inl_pct_fs") is None


# ---- power-up bench: cycles until the CM error and the S/H output settle

def powerup_circuit(cm_start=5e-3, cm_ratio=0.8, sh_ratio=0.7, with_aon=True):
    """Per cycle (2 us from 4 us), the CM error (AOP+AON)/2 - VR decays by cm_ratio from cm_start and the
    S/H output approaches -0.9 V by sh_ratio; P2A falls at 6 us + 2 us*k."""
    aon = "Van aon 0 1.2" if with_aon else "Van aox 0 1.2"
    return f""".subckt syn vdd
Baop aop 0 V = 1.2 + 2*{cm_start}*exp(ln({cm_ratio})*(time - 4u)/2u)
{aon}
Vvr vr 0 1.2
Vp2a p2a 0 PULSE(0 3.3 5u 1n 1n 999n 2u)
Bshp shp 0 V = 1.2 - 0.45*(1 - exp(ln({sh_ratio})*(time - 4u)/2u))
Bshn shn 0 V = 1.2 + 0.45*(1 - exp(ln({sh_ratio})*(time - 4u)/2u))
.ends
Vdd vdd 0 3.3
Xdut vdd syn
"""


def test_powerup_counts_known_cycles(tmp_path):
    code, log = run(tmp_path, powerup_circuit(), control_block("powerup.sp"))
    assert code == 0, log
    # 5 mV * 0.8^(k+1) exceeds 1 mV up to k = 6, 0.1 mV up to k = 16; 0.7^(k+1) exceeds 1e-3 up to k = 18
    assert printed(log, "cm_cycles") == 7
    assert printed(log, "cm_settle_cycles") == 17
    assert printed(log, "sh_cycles") == 19
    assert printed(log, "sh_last_mv") == pytest.approx(-900, abs=0.01)


def test_powerup_negative_cm_error_counts_alike(tmp_path):
    code, log = run(tmp_path, powerup_circuit(cm_start=-5e-3), control_block("powerup.sp"))
    assert code == 0, log
    assert printed(log, "cm_cycles") == 7
    assert printed(log, "cm_last_uv") < 0


def test_powerup_slower_loop_counts_more_cycles(tmp_path):
    code, log = run(tmp_path, powerup_circuit(cm_ratio=0.9), control_block("powerup.sp"))
    assert code == 0, log
    # 5 mV * 0.9^(k+1) exceeds 1 mV up to k = 14
    assert printed(log, "cm_cycles") == 15


def test_powerup_cm_never_within_1_mv_prints_no_count(tmp_path):
    circuit = powerup_circuit().replace("Vvr vr 0 1.2", "Vvr vr 0 1.198")
    code, log = run(tmp_path, circuit, control_block("powerup.sp"))
    assert printed(log, "cm_cycles") is None
    assert printed(log, "cm_last_uv") == pytest.approx(2000, abs=1)


def test_powerup_without_aon_gives_no_count(tmp_path):
    circuit = powerup_circuit(with_aon=False)
    code, log = run(tmp_path, circuit, control_block("powerup.sp"))
    assert printed(log, "cm_cycles") is None
    assert printed(log, "sh_cycles") is None


def test_expected_counts_follow_from_the_ratios():
    assert max(k for k in range(60) if 5e-3 * 0.8 ** (k + 1) > 1e-3) + 1 == 7
    assert max(k for k in range(60) if 0.7 ** (k + 1 - 0.005) > 1e-3) + 1 == 19
    assert math.isclose(0.7 ** 19, 1.14e-3, rel_tol=0.01)
