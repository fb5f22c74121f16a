import math
import pathlib
import re
import shutil
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

# resistors and capacitors named as the kit's devices, for decks run without the kit
KIT_STAND_INS = """
.subckt sky130_fd_pr__nfet_01v8 d g s b l=1 w=1 nf=1
rchannel d s 1k
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b l=1 w=1 nf=1
rchannel d s 10k
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
rchannel d s 10k
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
cplate c0 c1 2p
.ends
.subckt sky130_fd_pr__res_generic_po r0 r1 w=1 l=1 mult=1
Rsky130_fd_pr__res_generic_po r0 r1 50
.ends
.subckt ct_bias vdd vss en tail_ota iptat
rtail tail_ota vss 1meg
riptat iptat vss 1meg
.ends
"""


def bench_with_cells(bench, cells):
    """A bench deck as written, with stand-in subcircuits for its cells and kit devices after its title."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    return "\n".join([lines[0], ".param vdd=1.8", cells] + lines[1:]) + "\n"


def run_deck(text, folder, name="deck.sp"):
    """Run an ngspice deck in batch mode and return its printed figures as name -> list of floats."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    path = folder / name
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures.setdefault(match.group(1), []).append(value)
    return figures, result.stdout + result.stderr + f"\nexit status {result.returncode}\n"


def bench_with_dut(bench, replacements, vdd=1.8, temperature=27):
    """A bench deck with its models and cells left out and each DUT line replaced by a known stand-in.

    A behavioural stand-in has no state for the step control to follow through its edges, so the bench's
    1 ns step is cut to 0.1 ns here.
    """
    lines = []
    text = (ROOT / "benches" / bench).read_text().replace("$ROOT", str(ROOT))
    text = re.sub(r"\btran 1n\b", "tran 0.1n", text)
    for line in text.splitlines():
        if line.lower().startswith(".include") or line.lower().startswith(".ic v(xdut."):
            continue
        words = line.split()
        if words and words[0] in replacements:
            lines.append(replacements[words[0]])
            continue
        lines.append(line)
    options = tomllib.loads((ROOT / "signoff" / "cold_tick.toml").read_text())["spice"]["options"]
    lines.insert(1, f".param vdd={vdd}\n.temp {temperature}\n.option {options}")
    return "\n".join(lines) + "\n"


def clock(node, supply, frequency, start="0", duty=0.5):
    """A behavioural clock on node: zero before start, then a square wave of the given frequency and duty cycle."""
    phase = f"2*3.14159265*({frequency})*(time-({start}))"
    threshold = math.cos(math.pi * duty)
    return (f"b{node} {node} 0 v = ({supply})*(time < ({start}) ? 0 : "
            f"0.5 + 0.5*tanh(100*(sin({phase}) - ({threshold}))))")


def integrating_clock(node, supply, frequency):
    """A clock from a quadrature oscillator whose frequency may step, so its phase stays continuous."""
    omega = f"2*3.14159265*({frequency})"
    return "\n".join([
        f"bx_{node} 0 x_{node} i = {omega}*v(y_{node})",
        f"cx_{node} x_{node} 0 1",
        f"rx_{node} x_{node} 0 1e12",
        f"by_{node} 0 y_{node} i = -{omega}*v(x_{node})",
        f"cy_{node} y_{node} 0 1",
        f"ry_{node} y_{node} 0 1e12",
        f".ic v(x_{node})=0 v(y_{node})=1",
        f"b{node} {node} 0 v = ({supply})*(0.5 + 0.5*tanh(30*v(x_{node})))"])
