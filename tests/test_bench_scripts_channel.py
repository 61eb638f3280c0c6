"""Known-answer tests of the whole-channel benches' reductions (channel, selftest, offset, supply tone):
each bench's .control block, unchanged, run on a synthetic circuit of ideal sources."""

from dataclasses import dataclass, replace

import pytest

from benchscript import control_block, printed, run, stop_at

P2A_FALL = 95.926e-6   # P2A's last fall through VDD/2 in the synthetic circuit (5.924 us + 45 periods + 2 ns)


@dataclass
class Run:
    """What one run of a bench reads from the synthetic circuit."""
    outd: float = 0.0        # OUTP - OUTN averaged over 94.4-96.4 us, V
    shd: float = 0.0         # SHP - SHN held at 96.4 us, V
    settle_uv: float = 10.0  # SHP - SHN at 92.4 us less at 96.4 us, uV
    vexc: float = 3.3        # mean of the EXP and EXN steps from P1 to P2, V
    cm_uv: float = 0.0       # (AOP + AON)/2 - VR at P2A's last fall, uV


def per_run(runs, field):
    """An expression that takes the field's value of the run whose flag node (r1, r2, r3) is 1."""
    return "(" + " + ".join(f"{getattr(r, field)!r}*v(r{k + 1})" for k, r in enumerate(runs)) + ")"


def readout_circuit(decoder, runs, cf_pf=1.44, absent=(), p2a_on="1", extra=""):
    """The nodes that the channel-level benches save, as ideal sources. decoder sets the flag nodes r1, r2,
    r3 from what the bench alters between runs. OUTP carries a 3 mV ripple at the clock frequency, which
    the average over one period removes; SHP - SHN moves linearly by settle_uv from 92.4 to 96.4 us; AOP
    and AON move at 1 mV/us, so only P2A's last fall reads cm_uv. A node in absent is left out; P2A pulses
    where the expression p2a_on is 1 and stays low where it is 0."""
    lines = {
        "outp": f"1.2 + {per_run(runs, 'outd')}/2 + 3m*sin(2*pi*500k*(time - 4u))",
        "outn": f"1.2 - {per_run(runs, 'outd')}/2",
        "exp": f"1.65 + ({per_run(runs, 'vexc')} + 0.05)/2*v(sq)",
        "exn": f"1.65 - ({per_run(runs, 'vexc')} - 0.05)/2*v(sq)",
        "sns": "1.2",
        "shp": f"1.2 + ({per_run(runs, 'shd')} + 1e-6*{per_run(runs, 'settle_uv')}*(96.4u - time)/4u)/2",
        "shn": f"1.2 - ({per_run(runs, 'shd')} + 1e-6*{per_run(runs, 'settle_uv')}*(96.4u - time)/4u)/2",
        "vr": "1.19",
        "aop": f"1.44 + 1e-6*{per_run(runs, 'cm_uv')} + 1e3*(time - {P2A_FALL!r})",
        "aon": f"0.94 + 1e-6*{per_run(runs, 'cm_uv')} + 1e3*(time - {P2A_FALL!r})",
        "vctl": "1.5",
        "vb": "0.8",
    }
    node = {name: f"B{name} {name}{'_absent' if name in absent else ''} 0 V = {expr}"
            for name, expr in lines.items()}
    return f"""* Run flags r1 r2 r3
{decoder}
* Supply, P1/P2 (sq = -1 in P1, +1 in P2: CLK rises at 4 us + 2 us*k)
Vdd vdd 0 3.3
Vsq sq 0 PULSE(-1 1 5u 1n 1n 999n 2u)
{node['exp']}
{node['exn']}
{node['sns']}
{node['outp']}
{node['outn']}
* Cf probe: {cf_pf} pF charged at 1 V/us
Vcf cfr0 0 PWL(0 0 1u 1)
Rcf cfr0 cfr 1
Ccf cfr 0 {cf_pf}p
* The channel's internal nodes
.subckt cm
{node['vb']}
.ends
.subckt core
Xcm cm
.ends
.subckt syn r1 r2 r3
{node['shp']}
{node['shn']}
{node['vr']}
{node['aop']}
{node['aon']}
Vp2a p2a0 0 PULSE(0 3.3 5.02u 4n 4n 0.9u 2u)
Bp2a p2a 0 V = v(p2a0)*{p2a_on}
{node['vctl']}
Xcore core
.ends
Xdut r1 r2 r3 syn
{extra}"""


# ---- channel bench: +100 fF, -100 fF, then +100 fF from an ideal supply

CHANNEL_RUNS = """* The sensor, the package's R and L as the deck names them: a 1 V/us ramp's currents through C1 and C2
* give the sign of dC, the current through Rpkg tells the ideal supply (Rpkg = 1 mohm) from the package's
Vramp rmp 0 PWL(0 0 100u 1)
C1 rmp s1 5.1p
Vs1 s1 0 0
C2 rmp s2 4.9p
Vs2 s2 0 0
Vpk pk 0 1
Rpkg pk pks 0.5
Vpks pks 0 0
Lpkg pk lk 2n
Rlk lk 0 1k
Bd d 0 V = 50*(i(vs1) - i(vs2))/(i(vs1) + i(vs2) + 1e-20)
Bq q 0 V = abs(i(vpks)) > 100 ? 1 : 0
Br1 r1 0 V = (1 + v(d))/2*(1 - v(q))
Br2 r2 0 V = (1 - v(d))/2
Br3 r3 0 V = (1 + v(d))/2*v(q)"""

# Gain 9 mV/fF, offset +2 fF (-18 mV), vexc 3.3 V with the package and 2 % more with the ideal supply; run 3
# reads 4.5 mV above run 1 scaled by its vexc (dsupply +0.5 fF); the S/H output is half the pins' swing
CHANNEL = [Run(outd=-0.018 - 0.9, shd=-0.45, settle_uv=20, vexc=3.3, cm_uv=-300),
           Run(outd=-0.018 + 0.9, shd=0.44, settle_uv=35, vexc=3.3, cm_uv=700),
           Run(outd=(-0.018 - 0.9)*1.02 + 4.5e-3, shd=-0.46, settle_uv=12, vexc=3.3*1.02, cm_uv=5000)]


def channel(tmp_path, runs, **options):
    return run(tmp_path, readout_circuit(CHANNEL_RUNS, runs, **options), control_block("channel.sp"))


def test_channel_reads_known_figures(tmp_path):
    code, log = channel(tmp_path, CHANNEL)
    assert code == 0, log
    ideal = 4 * 100e-15 * 3.3 / 1.44e-12                        # 0.916667 V for 100 fF
    assert printed(log, "cf_pf") == pytest.approx(1.44, rel=1e-4)
    assert printed(log, "vexc") == pytest.approx(3.3, rel=1e-5)
    assert printed(log, "fs_pct") == pytest.approx(100 * 0.9 / ideal, rel=1e-4)       # 98.18 %
    assert printed(log, "fs_sh_pct") == pytest.approx(100 * 0.445 / ideal, rel=1e-4)   # 48.55 %
    assert printed(log, "gbuf") == pytest.approx(0.9 / 0.445, rel=1e-4)
    assert printed(log, "offset_ff") == pytest.approx(2.0, abs=1e-3)
    assert printed(log, "dsupply_ff") == pytest.approx(0.5, abs=1e-3)
    assert printed(log, "cm_err_uv") == pytest.approx(700, abs=0.5)    # worst of runs 1 and 2; run 3 not read
    assert printed(log, "settle_uv") == pytest.approx(35, abs=0.05)


def test_channel_twice_cf_halves_full_scale_not_offset(tmp_path):
    # Settle worst in run 1 this time (60 uV, still under 100 uV)
    runs = [replace(CHANNEL[0], settle_uv=60), CHANNEL[1], replace(CHANNEL[2], settle_uv=30)]
    code, log = channel(tmp_path, runs, cf_pf=2.88)
    assert code == 0, log
    assert printed(log, "cf_pf") == pytest.approx(2.88, rel=1e-4)
    assert printed(log, "fs_pct") == pytest.approx(100 * 0.9 / (4 * 100e-15 * 3.3 / 2.88e-12), rel=1e-4)  # 49.09
    assert printed(log, "offset_ff") == pytest.approx(2.0, abs=1e-3)    # referred with the measured gain
    assert printed(log, "settle_uv") == pytest.approx(60, abs=0.05)


def test_channel_output_rising_with_dc_reads_negative(tmp_path):
    # Runs 1 and 2 swap their outputs: +dC now pulls the output up; the offset keeps its sign in volts, and
    # the CM error is worst in run 1 and negative
    runs = [replace(CHANNEL[0], outd=CHANNEL[1].outd, shd=CHANNEL[1].shd, cm_uv=-700),
            replace(CHANNEL[1], outd=CHANNEL[0].outd, shd=CHANNEL[0].shd, cm_uv=300),
            replace(CHANNEL[2], outd=(-0.018 + 0.9) * 1.02 + 4.5e-3)]
    code, log = channel(tmp_path, runs)
    assert code == 0, log
    assert printed(log, "fs_pct") == pytest.approx(-100 * 0.9 / (4 * 100e-15 * 3.3 / 1.44e-12), rel=1e-4)
    assert printed(log, "offset_ff") == pytest.approx(-2.0, abs=1e-3)   # -(-18 mV)/(-9 mV/fF)
    assert printed(log, "dsupply_ff") == pytest.approx(-0.5, abs=1e-3)
    assert printed(log, "cm_err_uv") == pytest.approx(-700, abs=0.5)


def test_channel_withholds_full_scale_when_run_3_moves(tmp_path):
    runs = CHANNEL[:2] + [replace(CHANNEL[2], settle_uv=-150)]
    code, log = channel(tmp_path, runs)
    assert printed(log, "settle_uv") == pytest.approx(150, abs=0.05)
    assert printed(log, "fs_pct") is None


def test_channel_without_the_shn_node_gives_no_full_scale(tmp_path):
    code, log = channel(tmp_path, CHANNEL, absent=("shn",))
    assert printed(log, "fs_pct") is None


def test_channel_stopping_early_in_run_2_fails(tmp_path):
    code, log = channel(tmp_path, CHANNEL, extra=stop_at(30e-6, "v(r2) > 0.5"))
    assert code != 0
    assert "run 2 stopped early" in log
    assert printed(log, "fs_pct") is None


@pytest.mark.xfail(strict=True, reason="channel.sp: when P2A's last fall cannot be found in run 2, cm_err_uv is "
                   "printed from run 1 alone (the comparison with the empty run-2 string fails and is skipped)")
def test_channel_withholds_cm_error_when_a_run_has_no_p2a_fall(tmp_path):
    code, log = channel(tmp_path, CHANNEL, p2a_on="(1 - v(r2))")
    assert code != 0 or printed(log, "cm_err_uv") is None


# ---- self-test bench: TSTP high, then TSTN high; gain at the S/H output against 2/12

SELFTEST_RUNS = """* The test pins' sources as the deck names them: their outputs are the run flags
Vdd0 vdd0 0 1
Etp r1 0 vdd0 0 1
Etn r2 0 vdd0 0 0
Vr3 r3 0 0"""


def selftest_runs(gain_err_pct, offset_mv=5.0, settle=(20, 45)):
    """S/H outputs that read the given gain error against 2/12 over a mean excitation of 3.3 V (3.28 V in
    run 1, 3.32 V in run 2), around the given offset; Ct+ (run 1) pulls the output down."""
    half = 3.3 * (2 / 12) * (1 + gain_err_pct / 100)
    return [Run(shd=1e-3 * offset_mv - half, vexc=3.28, settle_uv=settle[0]),
            Run(shd=1e-3 * offset_mv + half, vexc=3.32, settle_uv=settle[1])]


def selftest(tmp_path, runs, **options):
    return run(tmp_path, readout_circuit(SELFTEST_RUNS, runs, **options), control_block("selftest.sp"))


def test_selftest_reads_a_known_gain_error(tmp_path):
    code, log = selftest(tmp_path, selftest_runs(0.6))
    assert code == 0, log
    assert printed(log, "vexc") == pytest.approx(3.3, rel=1e-5)
    assert printed(log, "gain") == pytest.approx(1.006 / 6, rel=1e-5)
    assert printed(log, "gain_err_pct") == pytest.approx(0.6, abs=1e-3)
    assert printed(log, "offset_sh_mv") == pytest.approx(5.0, abs=1e-3)
    assert printed(log, "settle_uv") == pytest.approx(45, abs=0.05)


@pytest.mark.parametrize("runs, expected", [
    ([Run(shd=5e-3 - 2 * 0.553), Run(shd=5e-3 + 2 * 0.553)], 100 * (2 * 0.553 / 3.3 * 6 - 1)),   # twice: +101 %
    ([Run(shd=5e-3 + 0.553), Run(shd=5e-3 - 0.553)], 100 * (-0.553 / 3.3 * 6 - 1)),              # TSTP/TSTN swapped
])
def test_selftest_twice_or_reversed_reads_so(tmp_path, runs, expected):
    code, log = selftest(tmp_path, runs)
    assert code == 0, log
    assert printed(log, "gain_err_pct") == pytest.approx(expected, abs=1e-3)


def test_selftest_withholds_gain_when_run_1_moves(tmp_path):
    code, log = selftest(tmp_path, selftest_runs(0.6, settle=(-130, 40)))
    assert printed(log, "settle_uv") == pytest.approx(130, abs=0.05)
    assert printed(log, "gain_err_pct") is None


def test_selftest_without_the_shp_node_gives_no_gain(tmp_path):
    code, log = selftest(tmp_path, selftest_runs(0.6), absent=("shp",))
    assert printed(log, "gain_err_pct") is None


def test_selftest_stopping_early_fails(tmp_path):
    code, log = selftest(tmp_path, selftest_runs(0.6), extra=stop_at(30e-6))
    assert code != 0
    assert "run 1 stopped early" in log
    assert printed(log, "gain_err_pct") is None


# ---- offset bench: one run at dC = 0, referred with 4*vexc/Cf

OFFSET_RUN = "Vr1 r1 0 1\nVr2 r2 0 0\nVr3 r3 0 0"


def offset(tmp_path, the_run, **options):
    return run(tmp_path, readout_circuit(OFFSET_RUN, [the_run], **options), control_block("offset.sp"))


def test_offset_reads_a_known_offset(tmp_path):
    # 4*3.3 V/1.44 pF = 9.1667 mV/fF: -27.5 mV at the pins is +3 fF
    code, log = offset(tmp_path, Run(outd=-27.5e-3, vexc=3.3, cm_uv=1234, settle_uv=20))
    assert code == 0, log
    assert printed(log, "cf_pf") == pytest.approx(1.44, rel=1e-4)
    assert printed(log, "vexc") == pytest.approx(3.3, rel=1e-5)
    assert printed(log, "gain_mv_ff") == pytest.approx(4 * 3.3 / 1.44, rel=1e-5)
    assert printed(log, "offset_ff") == pytest.approx(3.0, abs=1e-3)
    assert printed(log, "e_mv") == pytest.approx(1.234, abs=5e-4)
    assert printed(log, "settle_uv") == pytest.approx(20, abs=0.05)


@pytest.mark.parametrize("outd, cf_pf, expected", [(27.5e-3, 1.44, -3.0), (-27.5e-3, 2.88, 6.0)])
def test_offset_sign_and_cf_read_so(tmp_path, outd, cf_pf, expected):
    code, log = offset(tmp_path, Run(outd=outd, vexc=3.3, cm_uv=-800), cf_pf=cf_pf)
    assert code == 0, log
    assert printed(log, "offset_ff") == pytest.approx(expected, abs=1e-3)
    assert printed(log, "e_mv") == pytest.approx(-0.8, abs=5e-4)


def test_offset_withholds_an_unsettled_figure(tmp_path):
    code, log = offset(tmp_path, Run(outd=-27.5e-3, settle_uv=-150))
    assert printed(log, "settle_uv") == pytest.approx(150, abs=0.05)
    assert printed(log, "offset_ff") is None


def test_offset_without_the_outn_node_gives_no_offset(tmp_path):
    code, log = offset(tmp_path, Run(outd=-27.5e-3), absent=("outn",))
    assert printed(log, "offset_ff") is None


def test_offset_stopping_early_fails(tmp_path):
    code, log = offset(tmp_path, Run(outd=-27.5e-3), extra=stop_at(90e-6))
    assert code != 0
    assert "stopped early" in log
    assert printed(log, "offset_ff") is None
