import math

import pytest

from conftest import KIT_STAND_INS, bench_with_cells, bench_with_dut, run_deck

# the OTA bench's load: the follower, the string and the tail diode, with junction areas as the kit takes them
OTA_LOAD_STAND_INS = (KIT_STAND_INS
                      .replace("sky130_fd_pr__nfet_01v8 d g s b l=1 w=1 nf=1", "sky130_fd_pr__nfet_01v8 d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0")
                      .replace("sky130_fd_pr__pfet_01v8_lvt d g s b l=1 w=1 nf=1", "sky130_fd_pr__pfet_01v8_lvt d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0")
                      + """
.subckt sky130_fd_pr__res_high_po r0 r1 body w=1 l=1
rbody r0 r1 10k
.ends
""")


def with_parameter(deck, assignment):
    """The deck with one more parameter beside vdd, as a corner's params would give it."""
    return deck.replace(".param vdd=1.8", f".param vdd=1.8 {assignment}", 1)


def buffer_stand_in(rise_ohm, fall_ohm):
    """A non-inverting buffer into the bench's 100 fF through one resistance rising and another falling."""
    return {
        "xdriver_p": "bdrive in 0 v = v(vdd) - v(drive)",
        "xdriver_n": "* one ideal driver",
        "xdut": "\n".join([
            "bhigh target 0 v = v(in) > v(vdd)/2 ? v(vdd) : 0",
            f"bout target out i = (v(target) - v(out)) / (v(target) > v(out) ? {rise_ohm} : {fall_ohm})"]),
    }


@pytest.mark.parametrize("rise_ohm, fall_ohm", [(1e3, 2e3), (2e3, 1e3)])
def test_outbuf_known_edges(tmp_path, rise_ohm, fall_ohm):
    figures, log = run_deck(bench_with_dut("outbuf.sp", buffer_stand_in(rise_ohm, fall_ohm)), tmp_path)
    ten_to_ninety = math.log(9) * 100e-15 * 1e9
    assert figures["edge_ns"] == pytest.approx([rise_ohm * ten_to_ninety, fall_ohm * ten_to_ninety], rel=0.03), log


def test_outbuf_stuck_output_fails(tmp_path):
    stuck = buffer_stand_in(1e3, 1e3)
    stuck["xdut"] = "rstuck out 0 1k"
    figures, log = run_deck(bench_with_dut("outbuf.sp", stuck), tmp_path)
    assert "edge_ns" not in figures and "exit status 0" not in log, log


def ota_stand_in(gain, pole):
    """An OTA of the given DC gain and one pole, its output in the follower's range."""
    resistance = 1e6
    return OTA_LOAD_STAND_INS + "\n".join([
        ".subckt ct_ota vdd vss en inp inn out tail",
        f"gstage vss stage inp inn {gain / resistance}",
        f"rstage stage vss {resistance}",
        f"cstage stage vss {1 / (2 * math.pi * pole * resistance)}",
        "eout out vss stage vss 1",
        ".ends"]) + "\n"


@pytest.mark.parametrize("gain, pole", [(1e3, 1e4), (3e3, 2e3)])
def test_ota_known_gain(tmp_path, gain, pole):
    figures, log = run_deck(with_parameter(bench_with_cells("ota.sp", ota_stand_in(gain, pole)), "itail=2.5u"), tmp_path)
    assert figures["ota_gain_db"] == [pytest.approx(20 * math.log10(gain), abs=0.1)], log
    assert figures["ota_unity_mhz"] == [pytest.approx(gain * pole / 1e6, rel=0.03)], log


def test_ota_without_gain_fails(tmp_path):
    figures, log = run_deck(with_parameter(bench_with_cells("ota.sp", ota_stand_in(0.5, 1e4)), "itail=2.5u"), tmp_path)
    assert "ota_unity_mhz" not in figures and "exit status 0" not in log, log


def bias_stand_in(current, delay):
    """A PTAT output that rises as 1 - exp(-t/delay) once en passes half supply, into the bench's diode."""
    return KIT_STAND_INS.replace(".subckt ct_bias vdd vss en tail_ota iptat\nrtail tail_ota vss 1meg\nriptat iptat vss 1meg\n.ends\n", "") + "\n".join([
        ".subckt ct_bias vdd vss en tail_ota iptat",
        "bgood good vss v = v(en) > 0.9 ? 1 : 0",
        "rlate good late 1k",
        f"clate late vss {delay / 1e3}",
        f"biptat vdd iptat i = {current}*v(late)*(1 + 0.003*(temper - 27))",
        "rtail tail_ota vss 1meg",
        ".ends"]) + "\n"


@pytest.mark.parametrize("delay", [50e-9, 150e-9])
def test_bias_known_start(tmp_path, delay):
    figures, log = run_deck(bench_with_cells("bias.sp", bias_stand_in(10e-6, delay)), tmp_path)
    # en crosses 0.9 V at the middle of its 1 ns edge, and of the 100 ns ramp in the second case
    enable = 0.5e-9 + delay * math.log(2)
    ramp = 50e-9 + delay * math.log(2)
    assert figures["start_us"] == [pytest.approx(max(enable, ramp) * 1e6, abs=0.002)], log
    assert figures["iptat_ua"] == [pytest.approx(10, rel=0.01)]
    assert figures["iptat_hot_ua"] == [pytest.approx(10 * (1 + 0.003 * 98), rel=0.01)]


def test_bias_dead_fails(tmp_path):
    figures, log = run_deck(bench_with_cells("bias.sp", bias_stand_in(0, 50e-9)), tmp_path)
    assert "start_us" not in figures and "exit status 0" not in log, log


def reference_stand_in(copies_ua, follower=True):
    """A ct_ref whose top follows its gate less 0.7 V, and whose three copies source the given currents."""
    icharge, tail_a, tail_b = copies_ua
    top = "btop top vss v = v(gate) - 0.7" if follower else "rtop top vss 1k"
    return KIT_STAND_INS + "\n".join([
        ".subckt ct_ref vdd vss en gate top iptat icharge tail_a tail_b pg sfo ready",
        top,
        f"icharge vdd icharge {icharge}u",
        f"itail_a vdd tail_a {tail_a}u",
        f"itail_b vdd tail_b {tail_b}u",
        "rpg pg vss 1meg",
        "rready ready vss 1meg",
        "rdrain drain vss 1meg",
        ".ends"]) + "\n"


@pytest.mark.parametrize("copies", [(40, 41, 42), (42, 40, 41), (41, 42, 40)])
def test_reference_known_spread(tmp_path, copies):
    figures, log = run_deck(with_parameter(bench_with_cells("reference.sp", reference_stand_in(copies)), "iptat=10u"), tmp_path)
    assert figures["gate_v"] == [pytest.approx(1.15, abs=0.001)], log
    assert [figures["icharge_ua"][0], figures["tail_a_ua"][0], figures["tail_b_ua"][0]] == pytest.approx(copies, rel=1e-3)
    assert figures["copies_spread_pct"] == [pytest.approx(2 / 41 * 100, rel=1e-3)]


def test_reference_without_follower_fails(tmp_path):
    deck = bench_with_cells("reference.sp", reference_stand_in((40, 40, 40), follower=False))
    figures, log = run_deck(with_parameter(deck, "iptat=10u"), tmp_path)
    assert "copies_spread_pct" not in figures and "exit status 0" not in log, log
