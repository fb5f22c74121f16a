"""ngspice decks of the model's block runs and of the whole circuit."""

import os

SUPPLIES = """\
vsupply vdd 0 {vdd}
vreference vref_source 0 0.45
rreference vref_source vref 1k
xdecouple0 vref 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xdecouple1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
venable en_source 0 {vdd}
renable en_source en 1k
"""

REFERENCE = """\
xbias vdd 0 en tail_ota iptat ct_bias
xota vdd 0 en vref top gate tail_ota ct_ota
xref vdd 0 en gate top iptat icharge tail_a tail_b pg sfo ready ct_ref
xbreak pg sfo sky130_fd_pr__res_generic_po w=1 l=1
"""

CORE = """\
xcore vdd 0 ready vref icharge tail_a tail_b g0 g1 g2 g3 g4 g5 g0 g1 g2 g3 g4 g5 clk ct_core
xbuffer vdd 0 clk clk_out ct_outbuf
cload clk_out 0 100f
"""


def _head(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n"


def _gates(level):
    """Bank gate sources through the drivers' output resistance."""
    return "".join(f"vgate{bit} g{bit}_source 0 {level}\nrgate{bit} g{bit}_source g{bit} 1k\n" for bit in range(6))


def _set_code(prefix, code_vector="code"):
    """Control lines that set six sources named PREFIX0..PREFIX5 to the bits of $&code."""
    return f"""\
  let bit = 0
  while bit < 6
    let level = supply*(floor({code_vector}/2^bit) - 2*floor({code_vector}/2^(bit+1)))
    alter {prefix}$&bit dc=$&level
    let bit = bit + 1
  end
"""


def capacitance(header, netlist, node, volts, frequency=1e6, drift=False):
    """Small-signal capacitance seen from icharge, held at each bias, for code 0 and each bit alone.

    Sources hold both latch outputs in the state that steers icharge to the node, because with both
    comparators low the latch's operating point is otherwise either state. They carry no current once the
    latch agrees.
    """
    high, low = ("xcore.q", "xcore.qb") if node == "b" else ("xcore.qb", "xcore.q")
    # charging current at mid ramp over the hold row's temperatures and supplies, code 0
    drift = "".join(f"""option temp={temp}
alter vsupply dc={supply}
alter venable dc={supply}
alter vhold_high dc={supply}
alter vnode dc=0.225
op
let amps = i(vnode)
echo "drift {temp} {supply} $&amps"
destroy all
""" for temp in (-40, 27, 125) for supply in (1.62, 1.8, 1.98)) if drift else ""
    biases = " ".join(f"{v:g}" for v in volts)
    return (_head("model capacitance and current, node " + node, header, netlist) + SUPPLIES + REFERENCE + CORE + _gates(0)
            + f"vnode icharge 0 dc 0.2 ac 1\nvhold_high {high} 0 {{vdd}}\nvhold_low {low} 0 0\n"
            + f""".csparam supply={{vdd}}
.control
set num_threads=1
let pattern = 0
while pattern < 7
  let code = 0
  if pattern > 0
    let code = 2^(pattern - 1)
  end
{_set_code("vgate")}  foreach volts {biases}
    alter vnode dc=$volts
    op
    let amps = i(vnode)
    let reference = v(vref)
    echo "current $&pattern $volts $&amps $&reference"
    ac lin 1 {frequency:g} {frequency:g}
    let farads = -imag(i(vnode))/(2*pi*{frequency:g})
    echo "capacitance $&pattern $volts $&farads"
    destroy all
  end
  let pattern = pattern + 1
end
{drift}.endc
.end
""")


def events(header, netlist, codes, files):
    """The core oscillating on ct_ref's current at each code, its nodes and latch written for the term fits."""
    runs = "".join(f"""
let code = {code}
{_set_code("vgate")}tran 1n {0.12e-6 + code * 3e-9:.4g}
wrdata {path} v(xcore.node_a) v(xcore.node_b) v(xcore.q) v(vref)
destroy all
""" for code, path in zip(codes, files))
    return (_head("model terms, the core at three codes", header, netlist) + SUPPLIES + REFERENCE + CORE + _gates(0)
            + """
* latch set and both nodes empty, so the operating point has no metastable latch to settle
.ic v(xcore.q)={vdd} v(xcore.qb)=0 v(xcore.node_a)=0 v(xcore.node_b)=0
.csparam supply={vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save xcore.node_a xcore.node_b xcore.q vref
""" + runs + """.endc
.end
""")


def whole_circuit(header, netlist, root, codes):
    """The whole circuit on transistors, clk_out's frequency at each code over three periods.

    Every code runs as long as code 63 needs, so that a code that behaves as a slower one still gives a figure.
    """
    stop = 0.15e-6 + 63 * 5e-9
    runs = "".join(f"""
let code = {code}
{_set_code("vcode")}tran 1n {stop:.4g}
meas tran periods trig v(clk_out) val=$&half rise=2 targ v(clk_out) val=$&half rise=5
let mhz = 3/periods/1e6
echo "frequency {code} $&mhz"
destroy all
""" for code in codes)
    sources = "".join(f"vcode{bit} code{bit}_source 0 0\nrcode{bit} code{bit}_source code{bit} 1k\n" for bit in range(6))
    return (_head("model agreement, the whole circuit at its codes", header, netlist)
            + f".include {root}/spice/ct_bankdrv.spice\n.include {root}/spice/cold_tick.spice\n"
            + f".include {os.environ['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n"
            + """vsupply vdd 0 {vdd}
vreference vref_source 0 0.45
rreference vref_source vref 1k
venable en_source 0 {vdd}
renable en_source en 1k
""" + sources + """xdut vdd 0 vref en code0 code1 code2 code3 code4 code5 clk_out cold_tick
cload clk_out 0 100f

* latch set and both nodes empty, so the operating point has no metastable latch to settle
.ic v(xdut.xcore.q)={vdd} v(xdut.xcore.qb)=0 v(xdut.xcore.node_a)=0 v(xdut.xcore.node_b)=0
* bank b's gate lines, closed while node b takes the first ramp, start at code 0, so that the first half
* period is the shortest and does not depend on the level that leakage gives a floating line
.ic v(xdut.gb0)=0 v(xdut.gb1)=0 v(xdut.gb2)=0 v(xdut.gb3)=0 v(xdut.gb4)=0 v(xdut.gb5)=0
.csparam supply={vdd}
.control
set num_threads=1
save clk_out
let half = supply/2
""" + runs + """.endc
.end
""")
