import math

import pytest

from conftest import bench_with_dut, integrating_clock, run_deck

BOLTZMANN = 1.380649e-23
KELVIN = 300.15

# a core of 0.6 pF plus 30 fF a code on node a, charged by 40 uA with the white noise of a 10 kohm resistor,
# and a comparator whose input sees the kT/C noise of 100 kohm on 1 fF
BANK = "".join(f"bswitch{bit} node_a unit{bit} i = v(node_a, unit{bit})*(v(g{bit}) > 0.9 ? 1 : 1e-12)\n"
               f"cunit{bit} unit{bit} 0 {30 * 2**bit}f\n" for bit in range(6))

CORE = """\
.subckt standin_comparator in ref out vdd
rinput in sampled 100k
csampled sampled 0 1f
bstage stage 0 v = 100*(v(sampled) - v(ref))
bout out 0 v = v(vdd)/2*(1 + tanh(v(stage)))
.ends
.subckt standin_core vdd vss en vref icharge tail_a tail_b g0 g1 g2 g3 g4 g5 clk
rsteer icharge node_a 1
cbase node_a 0 0.6p
rleak node_a 0 1g
{bank}xcomp_a node_a vref set vdd standin_comparator
rq q 0 1meg
rqb qb 0 1meg
rnode_b node_b 0 1meg
.ends
""".replace("{bank}", BANK)

CODE = "(v(g0) + 2*v(g1) + 4*v(g2) + 8*v(g3) + 16*v(g4) + 32*v(g5))/v(vdd)"
# period 2 (0.6 pF + 30 fF code) 0.45 V / 40 uA
CLOCK = integrating_clock("clk", "v(vdd)", f"1/(2*(0.6p + 30f*{CODE})*0.45/40u)")

REFERENCE = """\
.subckt standin_reference vdd icharge
ibias vdd icharge 40u
vsense sense 0 0
rnoise sense 0 10k
fnoise vdd icharge vsense 1
.ends
"""


def standins(noisy_current=True):
    reference = REFERENCE if noisy_current else REFERENCE.replace("fnoise vdd icharge vsense 1", "fnoise vdd icharge vsense 0")
    return {
        "xbias": "* no bias stand-in",
        "xota": "* no OTA stand-in",
        "xdecouple0": "cdecouple vref 0 2p",
        "xdecouple1": "* one decoupling capacitor",
        "xref": reference + "xref vdd icharge standin_reference",
        "xbreak": "* no break resistor",
        "xcore": CORE + "xcore vdd 0 en vref icharge tail_a tail_b g0 g1 g2 g3 g4 g5 core_clk standin_core\n" + CLOCK,
    }


def expected(code):
    capacitance = 0.6e-12 + 30e-15 * code
    slope = 40e-6 / capacitance
    charging = capacitance * 0.45 / 40e-6
    comparator = math.sqrt(2) * math.sqrt(BOLTZMANN * KELVIN / 1e-15) / slope
    # one-sided white current noise integrated over both nodes' charging, 2 t, has variance S t
    current = math.sqrt(4 * BOLTZMANN * KELVIN / 10e3 * charging) / 40e-6
    return comparator * 1e12, current * 1e12


def test_jitter_known_noise(tmp_path):
    figures, log = run_deck(bench_with_dut("jitter.sp", standins()), tmp_path)
    # 13.5 ns + 0.675 ns a code is nearest 31.25 ns at code 26
    assert figures["trim_code"] == [26], log
    comparator, current = expected(26)
    assert figures["comp_ps"] == [pytest.approx(comparator, rel=0.05)], log
    assert figures["current_ps"] == [pytest.approx(current, rel=0.1)], log
    assert figures["rms_ps"] == [pytest.approx(math.hypot(comparator, current), rel=0.1)]


def test_jitter_without_current_noise(tmp_path):
    figures, log = run_deck(bench_with_dut("jitter.sp", standins(noisy_current=False)), tmp_path)
    comparator, _ = expected(26)
    assert figures["current_ps"][0] < 0.05 * comparator, log
    assert figures["rms_ps"] == [pytest.approx(comparator, rel=0.05)]


def test_jitter_dead_comparator_gives_no_figure(tmp_path):
    dead = standins()
    dead["xcore"] = dead["xcore"].replace("bout out 0 v = v(vdd)/2*(1 + tanh(v(stage)))", "bout out 0 v = 0")
    figures, log = run_deck(bench_with_dut("jitter.sp", dead), tmp_path)
    assert "rms_ps" not in figures
    assert "never trips" in log
