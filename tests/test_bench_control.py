import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def control(bench):
    """The .control block of a bench, as written."""
    text = (ROOT / "benches" / bench).read_text()
    found = re.search(r"(?ms)^\.control$.*?^\.endc$", text)
    if not found:
        raise ValueError(f"{bench} has no .control block")
    return found.group(0)


def run(tmp_path, bench, circuit):
    """The bench's own .control code run on a small circuit with a known answer."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "known.sp"
    deck.write_text(f"known circuit for {bench}\n{circuit}\n{control(bench)}\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def figure(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
    return float(found[-1]) if found else None


# LOOP GAIN AND PHASE MARGIN

A0 = 1e4
POLE_HZ = (1e3, 20e6)


def margin(beta):
    """Phase margin of A0 beta / ((1 + s/p1)(1 + s/p2)), in degrees."""
    def gain(f):
        return A0 * beta / abs((1 + 1j * f / POLE_HZ[0]) * (1 + 1j * f / POLE_HZ[1]))
    low, high = POLE_HZ[0], 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gain(middle) > 1 else (low, middle)
    crossing = math.sqrt(low * high)
    return 180 - math.degrees(math.atan(crossing / POLE_HZ[0]) + math.atan(crossing / POLE_HZ[1]))


def loop_circuit(output, beta_phi2, beta_phi1, a0=A0):
    """An ideal amplifier with two poles, broken by the bench's Tian probe at its output,
    whose feedback factor follows the phase source as the switches do."""
    c1 = 1 / (2 * math.pi * 1e3 * POLE_HZ[0])
    c2 = 1 / (2 * math.pi * 1e3 * POLE_HZ[1])
    return f"""vtarget target 0 0
vphase phase 0 dc 0
bsum sum 0 v = v({output})*({beta_phi2} + ({beta_phi1 - beta_phi2})*v(phase))
e1 n1 0 sum 0 {-a0}
r1 n1 n2 1k
c1 n2 0 {c1}
e2 n3 0 n2 0 1
r2 n3 oa 1k
c2 oa 0 {c2}
vprobe {output} oa dc 0 ac 0
iprobe 0 oa dc 0 ac 0
iamm 0 amm dc 150u
vamm amm 0 0
ibias 0 bias dc 5u
vibp bias 0 0"""


def block_circuit(beta_phi2, beta_phi1, a0=A0, target=0):
    """The same amplifier closed inside a block by a 1 pF feedback capacitor, with capacitance
    at its input node xint.sum that each phase switches in through a 1 S conductance, as the
    drawn integrator 1 is. Its output resistance is small, so that the feedback capacitor
    hardly loads the second pole."""
    c1 = 1 / (2 * math.pi * 1e3 * POLE_HZ[0])
    c2 = 1 / (2 * math.pi * 10 * POLE_HZ[1])
    cp2, cp1 = (1e-12 * (1 / beta - 1) for beta in (beta_phi2, beta_phi1))
    return f"""vtarget target 0 {target}
vphase phase 0 dc 0
e1 n1 0 xint.sum 0 {-a0}
r1 n1 n2 1k
c1 n2 0 {c1}
e2 n3 0 n2 0 1
r2 n3 v1 10
c2 v1 0 {c2}
cf v1 xint.sum 1p
b2 xint.sum p2 i = v(xint.sum, p2)*(1 - v(phase))
cp2 p2 0 {cp2}
b1 xint.sum p1 i = v(xint.sum, p1)*v(phase)
cp1 p1 0 {cp1}
isum 0 xint.sum dc 0 ac 0
iv1 0 v1 dc 0 ac 0
vcint cint 0 dc 0 ac 1
vcint_far cint_far 0 dc 0
ccint cint cint_far 1p
iamm 0 amm dc 150u
vamm amm 0 0
ibias 0 bias dc 5u
vibp bias 0 0"""


@pytest.mark.parametrize("bench, circuit", [("opamp1_loop.sp", block_circuit),
                                            ("opamp2_loop.sp", lambda b2, b1: loop_circuit("v2", b2, b1))])
@pytest.mark.parametrize("beta_phi2, beta_phi1", [(0.57, 0.97), (0.97, 0.57)])
def test_loop_margin_of_a_known_loop(tmp_path, bench, circuit, beta_phi2, beta_phi1):
    code, log = run(tmp_path, bench, circuit(beta_phi2, beta_phi1))
    assert code == 0, log
    assert figure(log, "pm_phi2_deg") == pytest.approx(margin(beta_phi2), abs=0.3)
    assert figure(log, "pm_phi1_deg") == pytest.approx(margin(beta_phi1), abs=0.3)
    assert figure(log, "pm_deg") == pytest.approx(min(margin(beta_phi2), margin(beta_phi1)), abs=0.3)
    assert figure(log, "gain_db") == pytest.approx(80.0, abs=0.05)
    assert figure(log, "beta_phi2") == pytest.approx(beta_phi2, rel=1e-3)
    assert figure(log, "beta_phi1") == pytest.approx(beta_phi1, rel=1e-3)
    loop_at_10k = 20 * np.log10(A0 * beta_phi2 / abs(1 + 10j))
    assert figure(log, "loopgain_phi2_db") == pytest.approx(loop_at_10k, abs=0.2)


def test_a_loop_that_never_crosses_gives_no_margin(tmp_path):
    code, log = run(tmp_path, "opamp1_loop.sp", block_circuit(0.57, 0.97, a0=0.5))
    assert code == 0, log
    assert figure(log, "beta_phi2") == pytest.approx(0.57, rel=1e-3)
    assert figure(log, "pm_deg") is None and figure(log, "gain_db") is None


def test_a_servo_off_target_gives_no_margin(tmp_path):
    code, log = run(tmp_path, "opamp1_loop.sp", block_circuit(0.57, 0.97, target=0.01))
    assert code == 0, log
    assert figure(log, "pm_phi2_deg") == pytest.approx(margin(0.57), abs=0.3)
    assert figure(log, "pm_deg") is None


# SETTLING EXTRAPOLATION

CINT = 14e-12
FULL_SCALE_CHARGE = 2 * 1.25e-12 * 0.9
STEPS = {(0, 0): (0.012, 16e-9), (0, 1): (-0.020, 14e-9), (1, 0): (0.030, 18e-9), (1, 1): (-0.016, 25e-9)}
DRIFT = 0.4  # V/s, 0.4 uV per us


def settling_circuit(steps=STEPS, falls=True):
    """V1 steps by dv with time constant tau 2 ns into phi2 and drifts after it. The bench
    reads it 2 ns before phi2 ends."""
    def pick(values):
        (a, b), (c, d) = (values[(0, 0)], values[(0, 1)]), (values[(1, 0)], values[(1, 1)])
        return f"(1-span)*((1-bitval)*{a}+bitval*{b})+span*((1-bitval)*{c}+bitval*{d})"
    dv = pick({key: value[0] for key, value in steps.items()})
    tau = pick({key: value[1] for key, value in steps.items()})
    clock = ("pwl(0 1.2 {t1+half-0.5n} 1.2 {t1+half+0.5n} 0 {t2-0.5n} 0 {t2+0.5n} 1.2)"
             if falls else "dc 1.2")
    return f""".param period=195.3125n half={{period/2}} span=0 bitval=0 phase2={{half}} t1=1u
.param t2={{t1+half+phase2}} ts={{t1+half+2n}} dv={{{dv}}} tau={{{tau}}}
.csparam vsupply=1.2 vreference=0.9 t1value={{t1}} halfvalue={{half}}
vclk clk 0 {clock}
bv1 v1 0 v = 0.54 + u(time-{{ts}})*({{dv}}*(1 - exp(({{ts}}-time)/{{tau}})) + {DRIFT}*(time-{{ts}}))
r1 v1 0 1k"""


def missing_pct(dv, tau):
    return abs(dv) * math.exp(-(97.65625e-9 - 4e-9) / tau) * CINT / FULL_SCALE_CHARGE * 100


def test_settling_error_of_known_steps(tmp_path):
    code, log = run(tmp_path, "settling.sp", settling_circuit())
    assert code == 0, log
    for (span, bit), (dv, tau) in STEPS.items():
        assert figure(log, f"error_span{span}_bit{bit}_pct") == pytest.approx(missing_pct(dv, tau), rel=0.03)
        assert figure(log, f"step_span{span}_bit{bit}_mv") == pytest.approx(dv * 1e3, abs=0.005)
    worst = max(missing_pct(dv, tau) for dv, tau in STEPS.values())
    assert figure(log, "error_pct") == pytest.approx(worst, rel=0.03)


def test_settling_worst_in_the_other_order(tmp_path):
    steps = {(0, 0): (-0.016, 25e-9), (0, 1): (-0.020, 14e-9), (1, 0): (0.030, 18e-9), (1, 1): (0.012, 16e-9)}
    code, log = run(tmp_path, "settling.sp", settling_circuit(steps))
    assert code == 0, log
    worst = max(missing_pct(dv, tau) for dv, tau in steps.values())
    assert figure(log, "error_pct") == pytest.approx(worst, rel=0.03)


def test_settling_without_a_clock_edge_gives_no_figure(tmp_path):
    code, log = run(tmp_path, "settling.sp", settling_circuit(falls=False))
    assert figure(log, "error_pct") is None


# START-UP BAND

def startup_circuit(taus, finals=(6.8e-6, 6.8e-6, 200e-6, 60e-6)):
    """Four currents that rise exponentially after each start and vanish while EN is low."""
    lines = [".param t_off=10u t_on=14u t_end=24u",
             ".csparam vsupply=1.2 t_off={t_off} t_on={t_on} t_end={t_end} ibias_design=6.8u",
             "vsup vdd 0 pwl(0 0 1u 0 2u 1.2)",
             "ven en 0 pwl(0 0 1u 0 2u 1.2 {t_off} 1.2 {t_off+1n} 0 {t_on} 0 {t_on+1n} 1.2)",
             "vth vth 0 0.53",
             "imb 0 nb dc 6u",
             "vmb nb 0 0"]
    for meter, tau, final in zip(("vm1", "vm2", "vamp1", "vamp2"), taus, finals):
        first = f"(time > 1.9u)*(time < 10u)*(1 - exp(-(time - 1.9u)/{tau}))"
        second = f"(time > 14.0005u)*(1 - exp(-(time - 14.0005u)/{tau}))"
        lines.append(f"b{meter} 0 n{meter} i = {final}*({first} + {second})")
        lines.append(f"{meter} n{meter} 0 0")
    return "\n".join(lines)


@pytest.mark.parametrize("taus", [(20e-9, 10e-9, 30e-9, 5e-9), (10e-9, 20e-9, 5e-9, 40e-9)])
def test_startup_band_of_known_currents(tmp_path, taus):
    code, log = run(tmp_path, "bias_startup.sp", startup_circuit(taus))
    assert code == 0, log
    band = math.log(50)
    assert figure(log, "settle_us") == pytest.approx(max(taus[:2]) * band * 1e6, abs=0.006)
    assert figure(log, "amp_settle_us") == pytest.approx(max(taus) * band * 1e6, abs=0.006)
    assert figure(log, "i_final_ua") == pytest.approx(6.8, rel=1e-3)


def test_a_dead_bias_fails(tmp_path):
    """A bias left at leakage counts as never settled: the whole time after its start,
    8 us and 10 us here, far above the 5 us limit."""
    code, log = run(tmp_path, "bias_startup.sp", startup_circuit((20e-9,) * 4, (1e-11, 6.8e-6, 200e-6, 60e-6)))
    assert code == 0, log
    assert "outside its window" in log
    assert figure(log, "settle_us") == pytest.approx(10.0, abs=0.01)


def test_a_bias_twice_too_strong_fails(tmp_path):
    code, log = run(tmp_path, "bias_startup.sp", startup_circuit((20e-9,) * 4, (6.8e-6, 13.6e-6, 200e-6, 60e-6)))
    assert code == 0, log
    assert "outside its window" in log
    assert figure(log, "settle_us") == pytest.approx(10.0, abs=0.01)
