"""ngspice decks of the model bench's block runs."""

EDGE = 50e-12
CODE_EDGE = 20e-12


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def control(stop, max_step, wrdata, vectors, start_step=1e-12, options="method=trap"):
    """Transient with uic, the end-of-run echo that spice.finished_steps reads, and wrdata."""
    probes = " ".join(f"v({name})" for name in vectors)
    return f""".options {options}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save {" ".join(vectors)}
tran {start_step:.3g} {stop:.6e} 0 {max_step:.3e} uic
let steps = length(time)
let last = time[steps - 1]
echo "loop_steps = $&steps"
echo "loop_end = $&last"
wrdata {wrdata} {probes}
.endc
.end
"""


def includes(header, netlist, levels=()):
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in levels]
    return "\n".join(lines)


def code_sources(name, value, width):
    lines = []
    for k, bit in enumerate(bits(value, width)):
        level = "{supply}" if bit else "0"
        lines += [f"V{name}{k} {name}{k}_src 0 pwl(0 0 40p {level})",
                  f"R{name}{k} {name}{k}_src {name}{k} 1k",
                  f"C{name}{k} {name}{k} vss 10f"]
    return "\n".join(lines)


def dco_deck(header, netlist, band, fine, stop, max_step, wrdata, supply_scale=1.0, temp=None, fine_sub=0,
             dco_offset=0.0, ground_offset=0.0):
    """DCO with its real loads (clk into outdrv and the lane, div into presc45 dividing by 4).
    dco_offset moves the DCO's own supply (vdd_dco) alone and ground_offset its own return
    (vss_dco) alone, in volts."""
    title = f"model bench dco, band {band} fine {fine} fine_sub {fine_sub}, supply x{supply_scale:g}"
    if dco_offset:
        title += f", vdd_dco {dco_offset * 1e3:+g} mV"
    if ground_offset:
        title += f", vss_dco {ground_offset * 1e3:+g} mV"
    if temp is not None:
        title += f", {temp:g} C"
    # a .temp after the header's own one sets the temperature of this run
    temperature = f".temp {temp:g}\n" if temp is not None else ""
    return f"""{title}
{includes(header, netlist)}
{temperature}.param supply={{vdd*{supply_scale:.6g}}}
.param dco_supply={{vdd*{supply_scale:.6g}{dco_offset:+.6g}}}

* supplies and codes ramp together before the enable edge; the codes and loads stay on the
* logic's rails when vdd_dco or vss_dco moves
Vdco vdco 0 pwl(0 0 40p {{dco_supply}})
Vload vload 0 pwl(0 0 40p {{supply}})
Vss vss 0 0
Vss_dco vss_dco 0 {ground_offset:.6g}
{code_sources("band", band, 5)}
{code_sources("fine", fine, 7)}
{code_sources("fine_sub", fine_sub, 4)}
Ven en_src 0 pwl(0 0 140p 0 160p {{supply}})
Ren en_src en 1k
Cen en vss 10f

xdco band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine_sub0 fine_sub1 fine_sub2
+ fine_sub3 en clk div vdco vss_dco dco
xoutdrv clk clk_out vload vss outdrv
Cout clk_out vss {{1f*wscale}}
Clane clk_out vss {{200f*cscale}}
xpresc div mc presc_out vload vss presc45
Rmc mc vss 1k

{control(stop, max_step, wrdata, ["en", "clk", "div", "clk_out"])}"""


def pwl_clock(edges, high, vdd_expr, edge=EDGE):
    """PWL text of a clock whose rising source crossings are at edges, each high for high seconds
    (one time for every edge, or a list)."""
    low, top = "0", "{" + vdd_expr + "}"
    highs = list(high) if hasattr(high, "__len__") else [high] * len(edges)
    points = [(0.0, low)]
    for t, high in zip(edges, highs):
        points += [(t - edge / 2, low), (t + edge / 2, top),
                   (t + high - edge / 2, top), (t + high + edge / 2, low)]
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def divider_deck(header, netlist, levels, period, ratio_p, ratio_s, stop, max_step, wrdata):
    """Divider from a square input through a kit inverter like the DCO's div buffer, loaded by
    the TDC's start input (its first line stage and the arbiter flop)."""
    p_bits = bits(ratio_p, 3)
    s_bits = bits(ratio_s, 2)
    settings = "\n".join(
        f"V{name}{k} {name}{k}_src 0 pwl(0 0 10p 0 30p {{{bit}*vdd}})\nR{name}{k} {name}{k}_src {name}{k} 100"
        for name, values in (("p", p_bits), ("s", s_bits)) for k, bit in enumerate(values))
    return f"""model bench divider, input period {period * 1e12:.1f} ps, P {ratio_p} S {ratio_s}
{includes(header, netlist, levels)}

Vsup vdd 0 pwl(0 0 40p {{vdd}})
Vss vss 0 0

* input inverted by the buffer, so the source is a falling-edge clock
Vclk src 0 pulse({{vdd}} 0 {period / 2:.6e} {period / 4:.6e} {period / 4:.6e} {period / 4:.6e} {period:.6e})
Rsrc src srcr 50
Nb1 in srcr vdd vdd pmos_lvt l=20n nfin=7 asej={{7*1.19e-15}} adej={{7*1.19e-15}} psej={{7*54e-9}} pdej={{7*54e-9}}
Nb2 in srcr vss vss nmos_lvt l=20n nfin=6 asej={{6*1.19e-15}} adej={{6*1.19e-15}} psej={{6*54e-9}} pdej={{6*54e-9}}
Cin in vss {{0.15f*wscale}}

{settings}

xdut in p0 p1 p2 s0 s1 div_clk vdd vss divider

* tdc start input, with the stage after it and the arbiter flop held
xline0 div_clk line0 vdd vss tdc_stage
xline1 line0 line1 vdd vss tdc_stage
xarbiter div_clk vss vdd early vdd vss tdc_flop

{control(stop, max_step, wrdata, ["in", "div_clk"])}"""


def tdc_deck(header, netlist, levels, reference_edges, start_edges, high, start_high, stop,
             max_step, wrdata):
    """refbuf into the TDC stop and the retiming clock; the divider's output stages drive start.

    reference_edges and start_edges are the source crossings of each cycle's rising edge.
    """
    therm = " ".join(f"therm{k}" for k in range(16))
    words = " ".join(f"q{k}" for k in range(17))
    vectors = (["ref_in", "ref_clk", "start"] + [f"therm{k}" for k in range(16)]
               + ["early"] + [f"q{k}" for k in range(17)])
    return f"""model bench tdc, {len(reference_edges)} cycles
{includes(header, netlist, levels)}

Vsup vdd 0 pwl(0 0 40p {{vdd}})
Vss vss 0 0

* reference through 50 ohm with 50 ps edges
Vref ref_src 0 pwl({pwl_clock(reference_edges, high, "vdd")})
Rref ref_src ref_in 50
xrefbuf ref_in ref_clk vdd vss refbuf

* start through the divider's last inverter, as div_clk is driven
Vstart start_src 0 pwl({pwl_clock(start_edges, start_high, "vdd", edge=CODE_EDGE)})
Rstart start_src start_a 50
xstart_a start_a start_b vdd vss swallow_inv2
xstart_b start_b start vdd vss swallow_inv4
Cstart start vss {{1f*wscale}}

xtdc start ref_clk {therm} early vdd vss tdc
xretime {therm} early ref_clk {words} vdd vss retime

{control(stop, max_step, wrdata, vectors)}"""
