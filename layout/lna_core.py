import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "resistor": (66, 13),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# every figure below is in nm
SD = 300
BAR_Y = 180
BAR_H = 350
PAD_Y = 180
RISER = 400
SPACE3 = 300
BUS_H = 400
BUS_PITCH = 1000


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("lna_core")
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.labels = {name: self.layout.layer(*spec) for name, spec in LABELS.items()}
        self.met3 = []
        self.landings = {}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((round(x1), round(x2)))
        y1, y2 = sorted((round(y1), round(y2)))
        self.top.shapes(self.layers[layer]).insert(db.Box(x1, y1, x2, y2))

    def cut(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        # fill a region with a centred array of cuts
        def places(lo, hi):
            count = max(1, int((hi - lo - size) // (size + space)) + 1)
            span = count * size + (count - 1) * space
            start = 5 * round((lo + (hi - lo - span) / 2 + size / 2) / 5)
            return [start + i * (size + space) for i in range(count)]
        for x in places(x1, x2):
            for y in places(y1, y2):
                self.cut(layer, x, y, size)

    def label(self, layer, net, x, y):
        self.top.shapes(self.labels[layer]).insert(db.Text(net, db.Trans(db.Vector(round(x), round(y)))))

    def via(self, x, y):
        self.box("met1", x - 130, y - 160, x + 130, y + 160)
        self.cut("via", x, y, 150)
        self.box("met2", x - 160, y - 130, x + 160, y + 130)

    def via2(self, x, y):
        self.box("met2", x - 200, y - 200, x + 200, y + 200)
        self.cut("via2", x, y, 200)
        self.box("met3", x - RISER / 2, y - RISER / 2, x + RISER / 2, y + RISER / 2)

    def riser(self, net, x_range, y_from, y_to, from_met1=False, start_via=True, taps=(), jog=None, jog4=None, step=50):
        # a met3 riser at the first free x in x_range, clear of every other riser and of other nets' plates
        y1, y2 = sorted((y_from, y_to))
        y1, y2 = y1 - RISER / 2, y2 + RISER / 2
        x = 10 * round(x_range[0] / 10)
        while x <= x_range[1]:
            a, b = x - RISER / 2, x + RISER / 2
            if all((other == net and plate) or b + space <= ox1 or ox2 + space <= a or y2 + space <= oy1 or oy2 + space <= y1
                   for other, ox1, oy1, ox2, oy2, space, plate in self.met3):
                break
            x += step
        else:
            raise RuntimeError(f"no free met3 track for {net} in {x_range}")
        if jog is not None:
            self.via(jog, y_from)
            self.box("met2", min(jog, x) - 200, y_from - 200, max(jog, x) + 200, y_from + 200)
        if jog4 is not None:
            self.box("met4", min(jog4, x) - 200, y_from - 200, max(jog4, x) + 200, y_from + 200)
            self.cut("via3", x, y_from, 200)
        if from_met1:
            self.via(x, y_from)
        if start_via:
            self.via2(x, y_from)
        for y in (y_to, *taps):
            self.via2(x, y)
            self.landings.setdefault(y, []).append(x)
        self.box("met3", a, y1, b, y2)
        self.met3.append((net, a, y1, b, y2, SPACE3, False))
        return x

    def bridge(self, net, x, width, landings):
        # a wide met3 strap at x, with an array of via2 on each met2 landing (y1, y2) it joins
        for y1, y2 in landings:
            self.box("met2", x - width / 2, y1, x + width / 2, y2)
            self.cuts("via2", x - width / 2 + 100, y1 + 100, x + width / 2 - 100, y2 - 100, 200, 200)
        y1, y2 = min(y for y, _ in landings), max(y for _, y in landings)
        self.box("met3", x - width / 2, y1, x + width / 2, y2)
        self.met3.append((net, x - width / 2, y1, x + width / 2, y2, SPACE3, False))

    def island(self, x, y1, y2):
        # a kept source column's own met2, reached through via1 along its met1; its bridge lands here
        self.cuts("via", x - 75, y1 + 85, x + 75, y2 - 85, 150, 170)
        return (y1, y2)

    def keep(self, net, x1, y1, x2, y2):
        # a mim bottom plate wants 1.2 um to any other met3
        self.met3.append((net, x1, y1, x2, y2, 1200, True))


class Mos:
    """one row of fingers with a dummy at each end, the gates joined by a poly bar on the drain side"""

    def __init__(self, core, x0, y0, kind, w, l, nf, flip=False, one_strap=False, short_source=False, full=False, kept=()):
        self.core, self.x0, self.y0, self.w, self.l, self.nf = core, x0, y0, w, l, nf
        self.sign = -1 if flip else 1
        pitch = l + SD
        gates = nf + 2
        self.width = (gates + 1) * SD + gates * l
        self.columns = [k * pitch + SD / 2 for k in range(gates + 1)]
        self.gates = [SD + i * pitch + l / 2 for i in range(gates)]
        implant = "nsdm" if kind == "n" else "psdm"
        # an odd row ends on a drain: its diffusion stops there and the last dummy stands on the field, so that no
        # dummy joins the drain
        odd = nf % 2 == 1 and not one_strap
        if odd:
            self.gates[-1] += 100
        end = self.columns[gates - 1] + 125 if odd else self.width

        self.rect("diff", 0, 0, end, w)
        self.rect(implant, -125, -125, end + 125, w + 125)

        # gates and bar
        bar = (w + BAR_Y, w + BAR_Y + BAR_H)
        for i, x in enumerate(self.gates):
            if 1 <= i <= nf:
                self.rect("poly", x - l / 2, -130, x + l / 2, bar[1])
            else:
                self.rect("poly", x - l / 2, -(PAD_Y + BAR_H), x + l / 2, w + 130)
                self.rect("poly", x - 135, -(PAD_Y + BAR_H), x + 135, -PAD_Y)
                if odd and i == gates - 1:
                    continue
                self.rect("licon", x - 85, -(PAD_Y + 260), x + 85, -(PAD_Y + 90))
                self.rect("npc", x - 185, -(PAD_Y + 360), x + 185, -(PAD_Y - 10))
        first, last = self.gates[1], self.gates[nf]
        self.bar_y = (bar[0] + bar[1]) / 2
        self.rect("poly", first - 135, bar[0], last + 135, bar[1])
        for x in self.gates[1:nf + 1]:
            self.rect("licon", x - 85, self.bar_y - 85, x + 85, self.bar_y + 85)
        self.rect("npc", first - 185, bar[0] - 10, last + 185, bar[1] + 10)
        self.rect("li", first - 165, self.bar_y - 85, last + 165, self.bar_y + 85)
        self.span_cuts("mcon", first - 85, self.bar_y, last + 85, 170, 190)
        self.rect("met1", min(first - 145, 0), self.bar_y - 145, max(last + 145, self.width), self.bar_y + 145)

        # source and drain columns
        source_band = (150, min(w / 2 - 150, 1500))
        drain_band = (max(w / 2 + 150, w - 1500), w - 150)
        licons = self.places(60, w - 60, 170, 170)
        mcons = self.places(100, w - 100, 170, 190)
        bottom = min(licons[0] - 165, mcons[0] - 85)
        top = max(licons[-1] + 165, mcons[-1] + 85)
        for k, x in enumerate(self.columns):
            if odd and k == gates:
                continue
            outer = k in ((0, 1) if odd else (0, 1, gates - 1, gates))
            for y in licons:
                self.rect("licon", x - 85, y - 85, x + 85, y + 85)
            self.rect("li", x - 85, -(PAD_Y + 260) if outer else bottom, x + 85, top)
            if k in (0, gates):
                continue
            # a drain, and a source off the rails, reaches its strap in li alone outside the strap's band;
            # in series with a transistor's drain or a switch the li is harmless, and it keeps the metal of
            # the two sides from running beside each other
            # a range switch keeps full-length metal on both sides, since its drain carries a stage's current
            held = mcons
            if not (one_strap or full) and k % 2 == 0:
                held = [y for y in mcons if y > drain_band[0] - 200]
            elif not (one_strap or full) and short_source:
                held = [y for y in mcons if y < source_band[1] + 200]
            for y in held:
                self.rect("mcon", x - 85, y - 85, x + 85, y + 85)
            self.rect("met1", x - 130, held[0] - 145, x + 130, held[-1] + 145)
        for a, b in ((0, 1),) if odd else ((0, 1), (gates - 1, gates)):
            self.rect("li", self.columns[a] - 85, -(PAD_Y + 260), self.columns[b] + 85, -(PAD_Y + 90))

        # straps
        inner = (mcons[0] - 60, mcons[-1] + 60)
        if one_strap:
            self.source = self.drain = self.strap(range(1, gates), (150, w - 150), inner)
            return
        # an odd row's last column is a drain
        self.drain = self.strap(range(2, gates, 2), drain_band, inner)
        # kept source columns stand alone, and the others are strapped in runs between them
        self.kept = [self.gx(self.columns[k]) for k in kept]
        runs = [[]]
        for k in range(1, gates, 2):
            if k in kept:
                runs.append([])
            else:
                runs[-1].append(k)
        straps = [self.strap(run, source_band, inner) for run in runs if run]
        self.source = straps if kept else straps[0]

    def places(self, lo, hi, size, space):
        count = max(1, int((hi - lo - size) // (size + space)) + 1)
        span = count * size + (count - 1) * space
        start = 5 * round((lo + (hi - lo - span) / 2 + size / 2) / 5)
        return [start + i * (size + space) for i in range(count)]

    def gx(self, x):
        return self.x0 + x

    def gy(self, y):
        return self.y0 + self.sign * y

    def rect(self, layer, x1, y1, x2, y2):
        self.core.box(layer, self.gx(x1), self.gy(y1), self.gx(x2), self.gy(y2))

    def span_cuts(self, layer, x1, y, x2, size, space):
        for x in self.places(x1, x2, size, space):
            self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def strap(self, columns, band, inner):
        lo, hi = max(band[0], inner[0]) + 85, min(band[1], inner[1]) - 85
        columns = list(columns)
        for k in columns:
            x = self.columns[k]
            for y in self.places(lo, hi, 150, 170):
                self.rect("via", x - 75, y - 75, x + 75, y + 75)
                self.rect("met1", x - 130, y - 160, x + 130, y + 160)
        x1, x2 = self.columns[columns[0]] - 130, self.columns[columns[-1]] + 130
        self.rect("met2", x1, band[0], x2, band[1])
        return (self.gx(x1), self.gx(x2), self.gy((band[0] + band[1]) / 2), self.gy(band[0]), self.gy(band[1]))

    @property
    def gate(self):
        return (self.gx(130), self.gx(self.width - 130), self.gy(self.bar_y))

    def band(self, a, b):
        # a band of the fingers in global y, lower edge first
        return tuple(sorted((self.gy(a), self.gy(b))))


class ResistorUnit:
    """a res_high_po unit standing upright with a head at each end, 1.41 by 3.15 um unless told"""

    W = 1410
    BODY = 3150

    def __init__(self, core, x, y, width=W, body=BODY):
        half_w, half_l = width / 2, body / 2 + 2080
        core.box("poly", x - half_w, y - half_l, x + half_w, y + half_l)
        core.box("resistor", x - half_w, y - body / 2, x + half_w, y + body / 2)
        slots = [(-450, -260), (260, 450)] if width > 1000 else [(-95, 95)]
        mcon_x = [-540, -180, 180, 540] if width > 1000 else [0]
        self.heads = []
        for s in (1, -1):
            inner, outer = y + s * body / 2, y + s * (half_l - 30)
            for a, b in slots:
                core.box("licon", x + a, inner, x + b, inner + s * 2000)
            core.box("li", x - half_w, inner - s * 80, x + half_w, y + s * half_l)
            for mx in mcon_x:
                for j in range(6):
                    my = inner + s * (95 + j * 360)
                    core.cut("mcon", x + mx, my, 170)
            m1 = max(half_w - 50, 130)
            core.box("met1", x - m1, inner - s * 55, x + m1, outer)
            self.heads.append(outer)
        self.top, self.bottom = self.heads


def resistor_area(core, x1, y1, x2, y2):
    core.box("rpm", x1 - 905, y1 - 200, x2 + 905, y2 + 200)
    core.box("psdm", x1 - 905, y1 - 200, x2 + 905, y2 + 200)
    core.box("npc", x1 - 800, y1 - 95, x2 + 800, y2 + 95)


class Mim:
    """cap_mim_m3_1 with its top plate on met4; the bottom plate is the met3 under it"""

    def __init__(self, core, x, y, side):
        core.box("capm", x, y, x + side, y + side)
        core.box("met4", x + 195, y + 195, x + side - 195, y + side - 195)
        core.cuts("via3", x + 300, y + 300, x + side - 300, y + side - 300, 200, 200)


def tap_strip(core, kind, x1, y1, x2, y2):
    # a substrate or well tap joined to a met2 rail on top of it
    implant = "psdm" if kind == "p" else "nsdm"
    core.box("tap", x1, y1, x2, y2)
    core.box(implant, x1 - 125, y1 - 125, x2 + 125, y2 + 125)
    yc = (y1 + y2) / 2
    core.cuts("licon", x1 + 100, y1 + 120, x2 - 100, y2 - 120, 170, 170)
    core.box("li", x1, y1, x2, y2)
    core.cuts("mcon", x1 + 100, y1 + 100, x2 - 100, y2 - 100, 170, 190)
    core.box("met1", x1, y1, x2, y2)
    core.cuts("via", x1 + 200, yc - 75, x2 - 200, yc + 75, 150, 170)
    core.box("met2", x1, y1, x2, y2)


def interleave(counts):
    # spread each kind evenly along the half array, by the fractional position of each unit
    order = sorted(((i + 0.5) / n, kind) for kind, n in counts.items() for i in range(n))
    return [kind for _, kind in order]


def draw():
    core = Core()

    # bands, bottom to top
    nmos_y = 0
    # each signal line runs between quiet ones; lg and lgb, still while the amplifier is awake, come first
    channel = ["lgb", "lg", "pd", "in", "g1", "vbnl", "n1", "g2", "pre", "n2", "vbp3", "y", "vyp", "vbp1", "vbp2", "preb"]
    bus = {net: nmos_y + 4300 + i * BUS_PITCH for i, net in enumerate(channel)}
    pmos_y = bus[channel[-1]] + 2500
    # the nmos range switches stand under the sources they serve, drains up
    switch_top = nmos_y - 1380
    rail_vss = (switch_top - 5000 - 1500, switch_top - 5000 - 900)
    tap_nmos = (nmos_y + 3100, nmos_y + 3700)
    tap_pmos = (pmos_y - 1700, pmos_y - 1100)
    # sw1p stands over mp1 in two rows of 120 fingers: row a drains down, a tap strip, row b drains up
    # the tap strip sits as low as the rules let it, since mp1's upper end leans on it for latch-up
    a_bottom = pmos_y + 16000 + 1350
    tap_mid = (a_bottom + 10000 + 900, a_bottom + 10000 + 1500)
    b_bottom = tap_mid[1] + 1200
    rail_vdd = (b_bottom + 10000 + 1200, b_bottom + 10000 + 1800)

    # m1 and mp1 interleave their kept and steered fingers by source strip. kept: the left end strip's single
    # finger and the strips at source columns 19, 35, 51 and 65 of 75, two fingers each; nine of 74 fingers has
    # no mirror-symmetric pattern, and this one puts the kept fingers' centroid 0.06 finger from the row's centre
    kept_strips = (1, 19, 35, 51, 65)

    # nmos row, the devices of y at its left end; the gaps beside m1 leave room for sw1n and its gate
    nmos = {}
    x = 2000
    for name, nf, l, gap in (("mpd", 2, 150, 1000), ("mhold", 8, 150, 1000), ("mls", 6, 150, 1000),
                             ("m3x", 7, 500, 1000), ("m3", 14, 500, 1000), ("m2", 18, 150, 2500),
                             ("m1", 74, 150, 2500), ("mpre1", 12, 150, 1000), ("mpre2", 8, 150, 1000),
                             ("mpre4", 4, 150, 1000)):
        nmos[name] = Mos(core, x, nmos_y, "n", 2000, l, nf, kept=kept_strips if name == "m1" else (),
                         short_source=name not in ("m1", "m2", "m3", "m3x", "mpd"))
        x += nmos[name].width + gap
    right = x
    m1, m3x = nmos["m1"], nmos["m3x"]
    sw1n = Mos(core, m1.x0 + m1.width / 2 - 18600, switch_top - 5000, "n", 5000, 150, 80, full=True)
    sw3n = Mos(core, m3x.x0 + 500, switch_top - 5000, "n", 5000, 150, 8, full=True)

    # pmos row, mp1 centred over m1 and the devices of y at the left end; mpre5 stands clear of m3x's risers, and
    # sw3p, wider than mp3x, overhangs mpre5 and the gap to mp3, which its plane must not reach. mp2 stands 9.6 um
    # clear of mp1, because any closer the tab of sw3p's gates finds no free met3 track among the nmos row's risers
    before = (("mholdp", 4000, 150, 8, 1000), ("mpre5", 4000, 150, 4, 4000), ("mp3x", 4000, 180, 14, 2000),
              ("mp3", 4000, 180, 40, 1000), ("mp2", 6000, 180, 18, 9640))
    after = (("mp1", 16000, 180, 74, 2500), ("mpre1p", 2000, 150, 32, 1000), ("mpre3", 4000, 150, 8, 1000))
    pmos = {}
    x = m1.x0 + m1.width / 2 - (77 * SD + 76 * 180) / 2
    for name, w, l, nf, gap in before[::-1]:
        x -= (nf + 3) * SD + (nf + 2) * l + gap
        pmos[name] = Mos(core, x, pmos_y + w, "p", w, l, nf, flip=True, short_source=name not in ("mp2", "mp3", "mp3x"))
    x = m1.x0 + m1.width / 2 - (77 * SD + 76 * 180) / 2
    for name, w, l, nf, gap in after:
        pmos[name] = Mos(core, x, pmos_y + w, "p", w, l, nf, flip=True, kept=kept_strips if name == "mp1" else (),
                         short_source=name != "mp1")
        x += pmos[name].width + gap
    mp1, mp3x = pmos["mp1"], pmos["mp3x"]
    sw1p = [Mos(core, mp1.x0, a_bottom + 10000, "p", 10000, 150, 120, flip=True, full=True),
            Mos(core, mp1.x0, b_bottom, "p", 10000, 150, 120, full=True)]
    sw3p = Mos(core, mp3x.x0 + mp3x.width / 2 - 4200, pmos_y + 4000 + 1600 + 10000, "p", 10000, 150, 16,
               flip=True, full=True)
    left = min(0, pmos["mholdp"].x0 - 2000)
    right = max(right, x, sw1p[0].x0 + sw1p[0].width + 2500) + 1000

    # taps around the stages
    for y1, y2 in (rail_vss, tap_nmos):
        tap_strip(core, "p", left, y1, right, y2)
    for y1, y2 in (tap_pmos, rail_vdd):
        tap_strip(core, "n", left, y1, right, y2)
    for x1 in (left, right - 600):
        tap_strip(core, "p", x1, rail_vss[1], x1 + 600, tap_nmos[0])
        tap_strip(core, "n", x1, tap_pmos[1], x1 + 600, rail_vdd[0])

    # gate line bypass, stacked over the pmos row
    # an n tap above each capacitor keeps every p diffusion within the latch-up distance of one
    bypass = []
    below = rail_vdd[1]
    for net in ("vbp1", "vbp2", "vbp3"):
        device = Mos(core, left + 1000, below + 1200, "p", 20000, 4000, 12, one_strap=True)
        bypass.append((net, device, below))
        below = device.gy(20000 + BAR_Y + BAR_H + 1000)
        tap_strip(core, "n", left, below - 600, device.gx(device.width + 300), below)
    core.box("met2", left, rail_vdd[0], left + 600, below)
    y = below + 600
    bypass_right = left + 1000 + bypass[0][1].width
    core.box("nwell", left - 300, tap_pmos[0] - 300, right + 300, rail_vdd[1] + 300)
    core.box("nwell", left - 300, rail_vdd[1], bypass_right + 600, y)

    # resistor array under the nmos row
    array_bus = {net: rail_vss[0] - 650 - i * BUS_PITCH for i, net in enumerate(("sls", "in", "n2", "n1"))}
    array_y = array_bus["n1"] - 200 - 500 - 3625
    low_bus = {net: array_y - 4425 - i * BUS_PITCH for i, net in enumerate(("y", "vret1", "vret2"))}
    half = interleave({"r1": 6, "r2": 5, "rf": 1, "rls": 1})
    # r2 has nine units, so its unit nearest the centre on the right stands as a dummy
    right_half = half[::-1]
    right_half[right_half.index("r2")] = "dummy"
    kinds = ["dummy"] + half + ["rls"] + right_half + ["dummy"]
    units = []
    for kind in kinds:
        units += [kind, kind] if kind == "rls" else [kind]
    array_x = left + 3000
    xs = [array_x + i * 2000 for i in range(len(units))]
    gate_x = xs[-1] + 2000
    gate_y = array_y - 2500
    resistor_area(core, xs[0], min(array_y - 3655, gate_y - 10330), gate_x + 2000, max(array_y + 3655, gate_y + 7330))
    ends = {"r1": ("n1", "vret1"), "r2": ("n2", "vret2"), "rf": ("in", "y")}
    pair = []
    # each array line runs only as far as the units that land on it, so y and in stay between the two rf units
    users = {net: [] for net in (*array_bus, *low_bus)}
    for kind, x in zip(units, xs):
        unit = ResistorUnit(core, x, array_y)
        if kind == "dummy":
            core.box("met1", x - 655, unit.bottom, x + 655, unit.top)
            core.box("met1", x - 130, unit.top, x + 130, rail_vss[1])
            continue
        if kind == "rls":
            pair.append(x)
            if len(pair) == 2:
                core.box("met1", pair[0] - 655, unit.bottom, pair[1] + 655, array_y - 1520)
                core.box("met1", pair[1] - 130, unit.top, pair[1] + 130, rail_vss[1])
                core.box("met1", pair[0] - 130, unit.top, pair[0] + 130, array_bus["sls"] + 160)
                core.via(pair[0], array_bus["sls"])
                users["sls"].append(pair[0])
                pair = []
            continue
        high, low = ends[kind]
        users[high].append(x)
        users[low].append(x)
        core.box("met1", x - 130, unit.top, x + 130, array_bus[high] + 160)
        core.via(x, array_bus[high])
        core.box("met1", x - 130, low_bus[low] - 160, x + 130, unit.bottom)
        core.via(x, low_bus[low])
    span = {net: (min(x) - 1000, max(x) + 1000) for net, x in users.items() if x}

    # bias resistors rg1 and rg2 beside the array
    gates = {}
    for name, x, y in (("rg1", gate_x, gate_y), ("rg2", gate_x + 2000, gate_y - 3000)):
        gates[name] = (x, ResistorUnit(core, x, y, width=350, body=10500))

    # wiring
    def strap_riser(net, strap, y_to, count=1, **options):
        x1, x2, yc = strap[0] + 200, strap[1] - 200, strap[2]
        if x1 > x2:
            x1 = x2 = (strap[0] + strap[1]) / 2
        step = (x2 - x1) / count
        for i in range(count):
            core.riser(net, (x1 + i * step, x1 + (i + 1) * step), yc, y_to, **options)

    def gate_riser(net, device, y_to, count=1, margin=0):
        x1, x2, yc = device.gate
        step = (x2 - x1 - 2 * margin) / count
        for i in range(count):
            core.riser(net, (x1 + margin + i * step, x1 + margin + (i + 1) * step), yc, y_to, from_met1=True)

    def stub(strap, y):
        core.box("met2", strap[0], min(strap[3], strap[4], y), strap[1], max(strap[3], strap[4], y))

    tabs = []

    def tab(net, devices, x_range, y_to):
        # a range switch's gate bars run out past its source plane to one riser, drawn after the devices' own
        first = devices[0]
        x = core.riser(net, x_range, first.gate[2], y_to, from_met1=True, taps=[d.gate[2] for d in devices[1:]])
        for device in devices:
            if device is not first:
                core.via(x, device.gate[2])
            end = min((device.gx(0), device.gx(device.width)), key=lambda e: abs(e - x))
            core.box("met1", min(end, x - 130), device.gate[2] - 145, max(end, x + 130), device.gate[2] + 145)

    # stage 1 range switches: the steered source strips of m1 and mp1 join their switch's drains through a met2
    # plane as wide as the row, and each kept strip reaches its rail on a met3 bridge over the plane
    y0 = m1.gy(0)
    plane = (min(sw1n.drain[0], m1.source[0][0]), max(sw1n.drain[1], m1.source[-1][1]))
    core.box("met2", plane[0], min(sw1n.drain[3:]), plane[1], y0)
    for strap in m1.source:
        core.box("met2", strap[0], y0, strap[1], min(strap[3:]))
    for x in m1.kept:
        core.bridge("vss", x, 800, [core.island(x, *m1.band(170, 830)), rail_vss])
    stub(sw1n.source, rail_vss[1])
    tabs.append(("lgb", [sw1n], (plane[1] + 550, plane[1] + 3000), bus["lgb"]))

    a, b = sw1p
    y0, b_top = mp1.gy(0), b.gy(10000)
    plane = (min(a.drain[0], mp1.source[0][0]), max(a.drain[1], mp1.source[-1][1]))
    core.box("met2", plane[0], y0, plane[1], max(a.drain[3:]))
    for strap in mp1.source:
        core.box("met2", strap[0], max(strap[3:]), strap[1], y0)
    # the two rows' sources share a vdd plane on a well tap strip between them
    tap_strip(core, "n", a.x0, tap_mid[0], a.x0 + a.width, tap_mid[1])
    vdd_plane = (min(a.source[3:]), max(b.source[3:]))
    core.box("met2", a.source[0], vdd_plane[0], a.source[1], vdd_plane[1])
    vdd_plane = (vdd_plane[0] + 50, vdd_plane[1] - 50)
    for x in mp1.kept:
        core.bridge("vdd", x, 800, [core.island(x, *mp1.band(300, 1450)), vdd_plane, rail_vdd])
    # between the kept bridges, bridges from the lower s1p plane to row b's drains alternate with bridges from
    # the vdd plane to the rail
    links = ("s1p", [(y0 + 100, max(a.drain[3:]) - 100), (b_top - 1450, b_top - 200)])
    supply = ("vdd", [vdd_plane, rail_vdd])
    x, turn = a.x0 + 1500, 0
    while x < a.x0 + a.width - 1200:
        if all(abs(x - k) > 1400 for k in mp1.kept):
            net, landings = (links, supply)[turn % 2]
            core.bridge(net, x, 1200, landings)
            turn += 1
        x += 2400
    tabs.append(("lg", [b, a], (a.x0 + a.width + 550, a.x0 + a.width + 8000), bus["lg"]))

    # stage 3 extension: each switch stands beside m3x's or mp3x's sources, joined to them by a met2 plane; sw3p
    # has its own well tap strip, since it stands out of the latch-up reach of the others
    plane = (min(m3x.source[0], sw3n.drain[0]), max(m3x.source[1], sw3n.drain[1]))
    core.box("met2", plane[0], min(sw3n.drain[3:]), plane[1], max(m3x.source[3:]))
    stub(sw3n.source, rail_vss[1])
    tabs.append(("lg", [sw3n], (plane[1] + 550, plane[1] + 2500), bus["lg"]))
    y0 = mp3x.gy(0) + 100
    plane = (min(mp3x.source[0], sw3p.drain[0]), max(mp3x.source[1], sw3p.drain[1]))
    core.box("met2", plane[0], y0, plane[1], max(sw3p.drain[3:]))
    core.box("met2", mp3x.source[0], max(mp3x.source[3:]), mp3x.source[1], y0)
    stub(sw3p.source, rail_vdd[0])
    y0 = sw3p.gy(0)
    tap_strip(core, "n", sw3p.x0 - 300, y0 + 1200, sw3p.x0 + sw3p.width + 300, y0 + 1800)
    tabs.append(("lgb", [sw3p], (sw3p.x0 - 1500, plane[0] - 550), bus["lgb"]))

    # cf stands in the band over the short pmos devices, beside the channel, so that y reaches it on a short
    # riser; its plate is kept before the risers that pass it are placed. cc2 stays in the top row, since its
    # g2 plate would face the met2 of mp2's and mp3's sources here
    cf_x, cf_y = left + 3600, pmos_y + 7000
    cf_plate = (cf_x - 300, cf_y - 200, cf_x + 12300, cf_y + 12200)
    core.box("met3", *cf_plate)
    core.keep("in", *cf_plate)

    lo, hi = max(m1.drain[0], mp1.drain[0]) + 200, min(m1.drain[1], mp1.drain[1]) - 200
    step = (hi - lo) / 6
    for i in range(6):
        core.riser("n1", (lo + i * step, lo + (i + 1) * step), m1.drain[2], mp1.drain[2], taps=(bus["n1"],))
    gate_riser("in", m1, bus["in"], count=3)
    # g1's risers stand midway between n1's, since a coupling from n1 to g1 is multiplied by the stage gain
    for i in (0, 2, 4):
        core.riser("g1", (lo + (i + 0.5) * step, lo + (i + 1) * step), mp1.gate[2], bus["g1"], from_met1=True)

    nmos_nets = {"m2": ("n2", "n1", "vss"), "m3": ("y", "n2", "vss"), "m3x": ("y", "n2", None),
                 "mls": ("in", "vbnl", "sls"), "mpd": ("y", "pd", "vss"), "mhold": ("y", "pre", "vyp"),
                 "mpre1": ("in", "pre", "n1"), "mpre2": ("g1", "pre", "vbp1"), "mpre4": ("g2", "pre", "vbp2")}
    pmos_nets = {"mp2": ("n2", "g2", "vdd"), "mp3": ("y", "vbp3", "vdd"), "mp3x": ("y", "vbp3", None),
                 "mholdp": ("y", "preb", "vyp"), "mpre1p": ("in", "preb", "n1"), "mpre3": ("g1", "preb", "vbp1"),
                 "mpre5": ("g2", "preb", "vbp2")}
    for devices, nets, rail in ((nmos, nmos_nets, rail_vss), (pmos, pmos_nets, rail_vdd)):
        for name, (drain, gate, source) in nets.items():
            device = devices[name]
            strap_riser(drain, device.drain, bus[drain], count=2 if device.nf > 12 else 1)
            gate_riser(gate, device, bus[gate])
            if source in ("vss", "vdd"):
                stub(device.source, rail[1] if source == "vss" else rail[0])
            elif source == "sls":
                strap_riser(source, device.source, array_bus["sls"])
            elif source:
                strap_riser(source, device.source, bus[source])
    for args in tabs:
        tab(*args)

    for net, device, below in bypass:
        stub(device.source, below)
        gate_riser(net, device, bus[net], margin=device.width / 3)

    for net, y in array_bus.items():
        if net != "sls" and net in span:
            users[net].append(core.riser(net, span[net], y, bus[net]))
    users["y"].append(core.riser("y", span["y"], low_bus["y"], bus["y"]))
    for name, top, low in (("rg1", "g1", "vbp1"), ("rg2", "g2", "vbp2")):
        x, unit = gates[name]
        for net, y in ((top, unit.top - 400), (low, unit.bottom + 400)):
            core.riser(net, (gate_x + 3500, gate_x + 20000), y, bus[net], jog=x)

    # capacitors
    def capacitor(x, y, side, top, bottom, x_range, plate=None, skirt=200):
        Mim(core, x, y, side)
        if plate is None:
            plate = (x - skirt, y - 200, x + side + skirt, y + side + 200)
            core.box("met3", *plate)
            core.keep(bottom, *plate)
        tx, land = x + side / 2, plate[1] - 1700
        core.box("met4", tx - 200, land - 200, tx + 200, y + 400)
        core.riser(top, x_range, land, bus[top], start_via=False, jog4=tx)
        inside = (max(x_range[0], plate[0] + 200), min(x_range[1], plate[2] - 200))
        core.riser(bottom, inside, plate[1], bus[bottom] if bottom in bus else tap_nmos[0] + 300, start_via=False)

    cc1_x, cc1_y = bypass_right + 2500, rail_vdd[1] + 2500
    plate = (cc1_x - 200, cc1_y - 200, cc1_x + 31800, cc1_y + 2 * 31600 + 1500 + 200)
    core.box("met3", *plate)
    core.keep("g1", *plate)
    capacitor(cc1_x, cc1_y, 31600, "in", "g1", (cc1_x, cc1_x + 31600), plate=plate)
    Mim(core, cc1_x, cc1_y + 31600 + 1500, 31600)
    core.box("met4", cc1_x + 1000, cc1_y + 31000, cc1_x + 1400, cc1_y + 31600 + 2000)

    capacitor(cf_x, cf_y, 12000, "y", "in", (cf_x - 1500, cf_x + 13500), plate=cf_plate)
    row_y = max(y, plate[3]) + 2500
    x = left + 1500
    for side, top, bottom in ((22400, "n1", "g2"), (31600, "vbnl", "vss")):
        end = x + side + 1500 if bottom != "vss" else cc1_x - 1000
        capacitor(x, row_y, side, top, bottom, (x - 1500, end), skirt=300)
        x += side + 3000

    # array lines, each as long as its units and risers
    for net, y in {**array_bus, **low_bus}.items():
        places = users[net] + core.landings.get(y, [])
        if places:
            core.box("met2", min(places) - 1000, y - BUS_H / 2, max(places) + 1000, y + BUS_H / 2)

    # channel lines, each as long as its landings
    for net, y in bus.items():
        x1, x2 = min(core.landings[y]) - 200, max(core.landings[y]) + 200
        core.box("met2", x1, y - BUS_H / 2, x2, y + BUS_H / 2)
        if net not in ("g1", "g2"):
            core.label("met2", net, x1 + 200, y)
    for net in ("vret1", "vret2"):
        core.label("met2", net, span[net][0] + 300, low_bus[net])
    core.label("met2", "vss", left + 300, sum(rail_vss) / 2)
    core.label("met2", "vdd", left + 300, sum(rail_vdd) / 2)
    return core


if __name__ == "__main__":
    path = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds")
    path.parent.mkdir(parents=True, exist_ok=True)
    draw().layout.write(str(path))
