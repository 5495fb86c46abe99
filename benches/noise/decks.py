"""Transients of the noise budget: the DCO with its charge kicks, and the divider and reference
buffer with every inner node saved."""

from model import decks

SPLIT = ".options method=trap\n"


def kicked_dco_deck(header, netlist, kicked_cell, band, fine, stop, max_step, wrdata, vectors):
    """The DCO with the loads of the model bench's dco runs: clk into outdrv and the lane, div
    into presc45 dividing by 4. kicked_cell is the file with the subcircuit dco_kicked."""
    return f"""noise budget dco with charge kicks, band {band} fine {fine}
{decks.includes(header, netlist)}
.include {kicked_cell}
.param supply={{vdd}}

* supplies and codes ramp together before the enable edge
Vdco vdco 0 pwl(0 0 40p {{supply}})
Vload vload 0 pwl(0 0 40p {{supply}})
Vss vss 0 0
Vss_dco vss_dco 0 0
{decks.code_sources("band", band, 5)}
{decks.code_sources("fine", fine, 7)}
{decks.code_sources("fine_sub", 0, 4)}
Ven en_src 0 pwl(0 0 140p 0 160p {{supply}})
Ren en_src en 1k
Cen en vss 10f

xdco band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine_sub0 fine_sub1 fine_sub2 fine_sub3 en clk div vdco vss_dco dco_kicked
xoutdrv clk clk_out vload vss outdrv
Cout clk_out vss {{1f*wscale}}
Clane clk_out vss {{200f*cscale}}
xpresc div mc presc_out vload vss presc45
Rmc mc vss 1k

{decks.control(stop, max_step, wrdata, vectors)}"""


def with_vectors(text, stop, max_step, wrdata, vectors):
    """A model bench deck with its control block replaced by one that saves `vectors`."""
    if text.count(SPLIT) != 1:
        raise RuntimeError("the model bench deck does not have exactly one control block")
    return text.split(SPLIT)[0] + decks.control(stop, max_step, wrdata, vectors)


def divider_deck(header, netlist, levels, period, ratio_p, ratio_s, stop, max_step, wrdata, vectors):
    text = decks.divider_deck(header, netlist, levels, period, ratio_p, ratio_s, stop, max_step, wrdata)
    return with_vectors(text, stop, max_step, wrdata, vectors)


def refbuf_deck(header, netlist, levels, reference, high, start_high, stop, max_step, wrdata, vectors):
    """The model bench's TDC deck with start and reference edges together."""
    text = decks.tdc_deck(header, netlist, levels, reference, reference, high, [start_high] * len(reference),
                          stop, max_step, wrdata)
    return with_vectors(text, stop, max_step, wrdata, vectors)
