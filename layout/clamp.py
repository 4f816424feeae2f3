#!/usr/bin/env python3
import draw
from draw import M1, M2, box, label, metal, mos, ntap, place, stack

# sizes in um, as in ip/clamp.sp
MOS = {
    "xmn": dict(w=16, l=0.13, ng=8, kind="nmos"),
    "xmp": dict(w=16, l=0.13, ng=8, kind="pmos"),
}
NWELL = 31
NWELL_OVER_PACTIV = 0.31  # NW.c
PSD_OVER_ACTIV = 0.3  # the pmos PCell's pSD past its diffusion
TIE_SPACE = 0.2  # ntap1 from that pSD, over pSD.d1
TIE_WIDTH = 1.0


def main():
    top = draw.start("clamp")
    parts = {name: mos(name, **size) for name, size in MOS.items()}
    layout(top, parts)
    draw.write({"PAD": "INOUT"})


def layout(top, parts):
    nmos, pmos = parts["xmn"], parts["xmp"]
    width, height = nmos.size

    # nmos below and pmos turned above it, with the two drain buses meeting in one bar
    y_pmos = nmos.ports["d"][3] + pmos.ports["d"][3] - height
    mn = place(nmos, 0, 0)
    mp = place(pmos, 0, y_pmos, turned=True)
    pad = (0, mn["d"][1], width, mp["d"][3])
    metal(M2, *pad)

    # gates to their sources, vss on the left and vdd on the right
    g, s = mn["g"], mn["s"]
    metal(M1, -0.5, s[1], -0.2, g[3])
    metal(M1, -0.5, s[1], s[0] + 0.2, s[3])
    metal(M1, -0.5, g[1], g[0] + 0.2, g[3])
    g, s = mp["g"], mp["s"]
    metal(M1, width + 0.2, g[1], width + 0.5, s[3])
    metal(M1, s[2] - 0.2, s[1], width + 0.5, s[3])
    metal(M1, g[2] - 0.2, g[1], width + 0.5, g[3])

    # vdd tie over the pmos source bus
    tie = ntap("tie", width, TIE_WIDTH)
    y_tie = y_pmos + height + PSD_OVER_ACTIV + TIE_SPACE
    placed_tie = place(tie, 0, y_tie)
    vdd_bus = metal(M1, 0, s[1], width, placed_tie["tie"][3])

    # one nwell over the pmos and its tie
    well = NWELL_OVER_PACTIV
    box(top, NWELL, -well, y_pmos - well, width + well, y_tie + TIE_WIDTH + well)

    # ptap ring, strapped to the nmos source bus
    s = mn["s"]
    straps = [(x - 0.3, s[1], x + 0.3) for x in (width / 4, 3 * width / 4)]
    (rx0, ry0, rx1, ry1), vss_side = draw.tap_ring(straps)

    # pad out to the right edge and vdd to the left edge, over the ring
    right, left = rx1 + 1.0, rx0 - 1.0
    pad_edge = metal(M2, pad[2], pad[1], right, pad[1] + 1.0)
    y_vdd = (vdd_bus[1] + vdd_bus[3]) / 2
    stack((0.2, y_vdd - 0.3, 1.4, y_vdd + 0.3), M1, M2)
    vdd_edge = metal(M2, left, y_vdd - 0.3, 1.4, y_vdd + 0.3)

    # ports
    label(M1, "VSS", vss_side)
    label(M2, "VDD", (left, vdd_edge[1], left + 1.5, vdd_edge[3]))
    label(M2, "PAD", (right - 1.5, pad_edge[1], right, pad_edge[3]))


if __name__ == "__main__":
    main()
