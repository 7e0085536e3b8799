# Sense amplifier layout
from draw import Sheet, DIFF, LICON, POLY, POLY_END, NPC, NSDM, PSDM, NWELL, LI, MET1, MET2, IMPLANT

WIDTH = 6.5
XC = WIDTH / 2
WIRE = 0.23           # met1 and met2 wire width
GAP = 0.27            # diff island to island

# vertical met2 tracks
TRACK_VSS = 0.3
TRACK_VVDD = 6.2
SUPPLY_BAR = (WIDTH - TRACK_VVDD - 0.13, TRACK_VVDD + 0.13)
TRACK_OUTB = 1.2
TRACK_OUT = 5.3
TRACK_DP = XC - 0.865  # mirrored about XC
TRACK_DN = XC + 0.865
TRACK_XA = XC - 0.35
TRACK_XB = XC + 0.35
TRACK_MID = XC        # SAE below the tail, S above it
PIN_INP = XC - 1.2
PIN_INN = XC - 0.6

# DP, DN precharge and XA-XB equaliser on SAE, the narrowest pfet (column-08)
W_PRECHARGE = 0.42

# rows, bottom edge of each diffusion (um)
TAP_BOTTOM = 0.15
N_LOGIC = 1.01        # XI1N XI2N XS3 XS4 XS7 XS8, w 0.64
P_LOGIC = 2.85        # XI1P XI2P XS1 XS2 XS5 XS6, w 1.26
P_DRAIN = P_LOGIC + 1.26 + 1.75    # XM9 XM11 XM10 at the top of a 0.84 band
P_RESET = P_DRAIN + 0.84 + 1.0     # XM7 XM8, w 1
P_CROSS = P_RESET + 1.0 + 0.9      # XM5 XM6, w 1.5
NTAP = P_CROSS + 1.5 + 0.75        # well tap, 0.41 tall
N_CROSS = NTAP + 0.41 + 0.65       # XM3 XM4, w 6
TAIL = N_CROSS + 6 + 1.25          # XMT, w 1
PAIR = TAIL + 1 + 0.65             # XM1 XM2 and dummies, w 6
STAP = PAIR + 6 + 1.35             # substrate tap under the top VSS rail
HEIGHT = STAP + 0.41 + 0.14

# input quad: ten gates of l 0.3 on one diffusion, 0.135 um short of each cell edge so that a
# neighbour's copy stays 0.27 um away
PAIR_PITCH = 0.58
PAIR_HALF = XC - 0.135
PAIR_NAMES = ["XDV1", "XD1", "XM1L", "XM2L", "XD3", "XD4", "XM2R", "XM1R", "XD2", "XDV2"]
PAIR_GATES = len(PAIR_NAMES)


def pair_stress():
    """Each pair gate's name with its SA and SB (gate edge to each end of the diffusion, um)."""
    rows = []
    for i, name in enumerate(PAIR_NAMES):
        x = (i - (PAIR_GATES - 1) / 2) * PAIR_PITCH
        rows.append((name, round(PAIR_HALF + x - 0.15, 3), round(PAIR_HALF - x - 0.15, 3)))
    return rows


def islands(sheet, kind, y, w, l, specs):
    """Diff islands in a row centred on XC, each (gates, contacts); returns gates and regions."""
    pitch = l + 0.28
    lengths = [0.58 + g * l + (g - 1) * (pitch - l) for g, _ in specs]
    x = XC - (sum(lengths) + GAP * (len(specs) - 1)) / 2
    start = x
    gates, regions = [], []
    for (count, contacts), length in zip(specs, lengths):
        g, r = sheet.mos(kind, x, y, w, l, count, contacts=contacts)
        gates += g
        regions += r
        x += length + GAP
    implant = NSDM if kind == "n" else PSDM
    sheet.box(implant, start - IMPLANT, y - IMPLANT, x - GAP + IMPLANT, y + w + IMPLANT)
    return gates, regions


def hwire(sheet, layer, x0, x1, y, width=WIRE):
    sheet.box(layer, x0, y - width / 2, x1, y + width / 2)


def vwire(sheet, layer, x, y0, y1, width=WIRE):
    sheet.box(layer, x - width / 2, y0, x + width / 2, y1)


def strap(sheet, x, track, y):
    """Contact at x joined in met1 to a via on a met2 track."""
    sheet.mcon(x, y)
    sheet.via(track, y)
    hwire(sheet, MET1, min(x, track), max(x, track), y, 0.29)


def vvdd_bar(sheet, xs, y):
    """Sources at xs onto a full-width met1 bar, joined to the VVDD track."""
    for x in xs:
        sheet.mcon(x, y)
    hwire(sheet, MET1, *SUPPLY_BAR, y)
    sheet.via(TRACK_VVDD, y)


def pad(sheet, x, y):
    """Poly pad across a narrow gate, its long side vertical."""
    sheet.poly_contact(x, y, along_x=False)


def rail(sheet, kind, y0, y1, track):
    """Full-width tap with its met1 rail, joined to a met2 track."""
    sheet.tap(kind, 0.2, y0, WIDTH - 0.2, y1)
    implant = PSDM if kind == "p" else NSDM
    sheet.box(implant, 0, y0 - IMPLANT, WIDTH, y1 + IMPLANT)
    yc = (y0 + y1) / 2
    sheet.box(MET1, 0, y0 + 0.03, WIDTH, y1 - 0.03)
    x = 0.5
    while x < WIDTH - 0.4:
        sheet.mcon(x, yc)
        x += 0.68
    sheet.via(track, yc)
    return yc


def sense_amp(layout):
    s = Sheet(layout, "sense_amp")
    pins = {}

    # substrate tap and VSS rail at the foot
    vss_foot = rail(s, "p", TAP_BOTTOM, TAP_BOTTOM + 0.41, TRACK_VSS)
    pins["VSS"] = (MET1, 0.1, vss_foot)

    # logic nfets: YA [XA] VSS [YA] OUTB [OUT] VSS | YB [XB] VSS [YB] OUT [OUTB] VSS
    ng, nr = islands(s, "n", N_LOGIC, 0.64, 0.15, [(3, None), (3, None)])
    top_n = N_LOGIC + 0.64
    for i in (0, 2, 5, 7):
        vwire(s, LI, nr[i], vss_foot, N_LOGIC + 0.1, 0.17)

    # logic pfets: OUTB [OUT] NA [YA] VVDD [XA] YA | YB [XB] VVDD [YB] NB [OUTB] OUT
    pg, pr = islands(s, "p", P_LOGIC, 1.26, 0.15, [(3, [0, 2, 3]), (3, [0, 1, 3])])
    top_p = P_LOGIC + 1.26
    for x in ng:
        s.box(POLY, x - 0.075, top_n, x + 0.075, P_LOGIC)

    # YA and YB: drains joined in li, gate pads in the channel
    level = top_n + 0.35
    for drain, gate in ((3, 1), (4, 4)):
        vwire(s, LI, nr[drain], top_n - 0.1, P_LOGIC + 0.2, 0.17)
        pad(s, ng[gate], level)
        s.box(LI, min(ng[gate], nr[drain]) - 0.085, level - 0.085,
              max(ng[gate], nr[drain]) + 0.085, level + 0.085)

    # OUTB and OUT drains in met1 across the channel, to their tracks
    joint = top_n + 0.7
    for p_drain, n_drain, track in ((0, 1, TRACK_OUTB), (7, 6, TRACK_OUT)):
        s.mcon(pr[p_drain], P_LOGIC + 0.29)
        s.mcon(nr[n_drain], top_n - 0.15)
        vwire(s, MET1, pr[p_drain], joint, P_LOGIC + 0.29)
        vwire(s, MET1, nr[n_drain], top_n - 0.15, joint)
        hwire(s, MET1, min(track, pr[p_drain], nr[n_drain]) - 0.115, max(track, pr[p_drain], nr[n_drain]) + 0.115, joint)
        s.via(track, joint)

    # logic pfet sources to VVDD
    vvdd_logic = P_LOGIC + 0.97
    vvdd_bar(s, (pr[2], pr[5]), vvdd_logic)

    # gate pads over the logic pfets: OUT, XA, XB, OUTB
    over = top_p + 0.35
    for x in (pg[0], pg[2], pg[3], pg[5]):
        s.box(POLY, x - 0.075, top_p, x + 0.075, over)
        pad(s, x, over)
        s.mcon(x, over)
    s.via(TRACK_XA, over)
    s.via(TRACK_XB, over)
    hwire(s, MET1, pg[2], TRACK_XA, over, 0.29)
    hwire(s, MET1, TRACK_XB, pg[3], over, 0.29)

    # OUTB gate over to the OUTB track in met1
    outb_level = top_p + 0.8
    vwire(s, MET1, pg[5], over, outb_level)
    hwire(s, MET1, TRACK_OUTB - 0.13, pg[5] + 0.115, outb_level)
    s.via(TRACK_OUTB, outb_level)
    vwire(s, MET2, TRACK_OUTB, 0, outb_level + 0.16)
    pins["OUTB"] = (MET2, TRACK_OUTB, 0.1)

    # OUT gate up in met2, across in met1 to the OUT track
    out_level = top_p + 1.25
    s.via(pg[0], over)
    vwire(s, MET2, pg[0], over, out_level)
    s.via(pg[0], out_level)
    hwire(s, MET1, pg[0], TRACK_OUT, out_level)
    s.via(TRACK_OUT, out_level)
    vwire(s, MET2, TRACK_OUT, 0, out_level + 0.16)
    pins["OUT"] = (MET2, TRACK_OUT, 0.1)

    # XM9 [SAE] | XM11 [SAE] | XM10 [SAE]: DP VVDD | XA XB | VVDD DN
    top_d = P_DRAIN + 0.84
    dg, dr = islands(s, "p", top_d - W_PRECHARGE, W_PRECHARGE, 0.15, [(1, None), (1, None), (1, None)])
    low, high = P_DRAIN + 0.06, top_d - 0.06
    vvdd_bar(s, (dr[1], dr[4]), low)

    # VVDD sources down to their bar in li
    for i in (1, 4):
        vwire(s, LI, dr[i], low, top_d - W_PRECHARGE + 0.2, 0.17)
    for i, track in ((0, TRACK_DP), (2, TRACK_XA), (3, TRACK_XB), (5, TRACK_DN)):
        strap(s, dr[i], track, high)

    # XM7 [SAE] VVDD [SAE] XM8: XA VVDD XB
    _, rr = islands(s, "p", P_RESET, 1.0, 0.15, [(2, None)])

    # SAE: one poly bar under the reset gates, its pad on the full-width SAE rail
    sae_level = top_d + 0.5
    s.box(POLY, 1.5 - 0.165, top_d + 0.13, dg[2] + 0.075, P_RESET - 0.13)
    s.poly_contact(1.5, sae_level)
    s.mcon(1.5, sae_level)
    hwire(s, MET1, 0, WIDTH, sae_level)
    s.via(TRACK_MID, sae_level)
    pins["SAE"] = (MET1, 0.1, sae_level)

    # reset pfets to VVDD and to XA, XB
    vvdd_bar(s, (rr[1],), P_RESET + 0.16)
    for i, track in ((0, TRACK_XA), (2, TRACK_XB)):
        strap(s, rr[i], track, P_RESET + 0.84)

    # XM5 [XB] VVDD [XA] XM6: XA VVDD XB
    cg, cr = islands(s, "p", P_CROSS, 1.5, 0.15, [(2, None)])
    top_c = P_CROSS + 1.5
    vvdd_bar(s, (cr[1],), P_CROSS + 0.4)
    for i, track in ((0, TRACK_XA), (2, TRACK_XB)):
        strap(s, cr[i], track, P_CROSS + 1.1)
    for gate, y, track in ((0, top_c + 0.35, TRACK_XB), (1, P_CROSS - 0.35, TRACK_XA)):
        x = cg[gate]
        s.box(POLY, x - 0.075, min(y, P_CROSS), x + 0.075, max(y, top_c))
        pad(s, x, y)
        strap(s, x, track, y)

    # well tap and VVDD rail; one well over every pfet
    vvdd = rail(s, "n", NTAP, NTAP + 0.41, TRACK_VVDD)
    s.box(NWELL, 0, top_n + 0.6, WIDTH, NTAP + 0.41 + 0.18)
    vwire(s, MET2, TRACK_VVDD, P_LOGIC + 0.8, vvdd + 0.16)
    pins["VVDD"] = (MET1, WIDTH - 0.1, vvdd)

    # XM3 [XB] | [XA] XM4: DP XA | XB DN, each gate strapped in li to the other drain
    xg, xr = islands(s, "n", N_CROSS, 6, 0.25, [(1, None), (1, None)])
    top_x = N_CROSS + 6
    s.poly_contact(xg[0], top_x + 0.3)
    s.box(POLY, xg[0] - 0.125, top_x, xg[0] + 0.125, top_x + 0.3)
    s.box(LI, xr[2] - 0.085, top_x - 0.2, xr[2] + 0.085, top_x + 0.385)
    s.box(LI, xg[0], top_x + 0.215, xr[2] + 0.085, top_x + 0.385)
    s.poly_contact(xg[1], N_CROSS - 0.3)
    s.box(POLY, xg[1] - 0.125, N_CROSS - 0.3, xg[1] + 0.125, N_CROSS)
    s.box(LI, xr[1] - 0.085, N_CROSS - 0.385, xr[1] + 0.085, N_CROSS + 0.2)
    s.box(LI, xr[1] - 0.085, N_CROSS - 0.385, xg[1], N_CROSS - 0.215)
    for i, track, y in ((0, TRACK_DP, N_CROSS + 1.5), (3, TRACK_DN, N_CROSS + 2.5)):
        strap(s, xr[i], track, y)
    xa_low = N_CROSS + 0.45
    for i, track in ((1, TRACK_XA), (2, TRACK_XB)):
        strap(s, xr[i], track, xa_low)
        vwire(s, MET2, track, over - 0.16, xa_low + 0.16, 0.14)

    # tail XMT: S [SAE] VSS
    tg, tr = islands(s, "n", TAIL, 1.0, 0.15, [(1, None)])
    top_t = TAIL + 1.0
    s.box(POLY, tg[0] - 0.075, TAIL - 0.3, tg[0] + 0.075, TAIL)
    s.poly_contact(tg[0], TAIL - 0.3)
    s.mcon(tg[0], TAIL - 0.3)
    s.via(TRACK_MID, TAIL - 0.3)
    vwire(s, MET2, TRACK_MID, sae_level - 0.16, TAIL - 0.14, 0.14)
    s.mcon(tr[1], TAIL + 0.16)
    hwire(s, MET1, *SUPPLY_BAR, TAIL + 0.16)
    s.via(TRACK_VSS, TAIL + 0.16)
    s.mcon(tr[0], top_t - 0.16)
    vwire(s, MET1, tr[0], top_t - 0.16, top_t + 0.3)
    hwire(s, MET1, tr[0] - 0.115, TRACK_MID + 0.13, top_t + 0.3)
    s.via(TRACK_MID, top_t + 0.3)

    # input quad on one diffusion across the cell, with dummies on VSS outside each A finger
    # and between the B fingers, so that DP and DN each hold two regions, two dummy gate edges
    # and a VSS region beyond each dummy:
    # VSS [d] VSS [d] DP [INP] S [INN] DN [d] VSS [d] DN [INN] S [INP] DP [d] VSS [d] VSS
    top_i = PAIR + 6
    ig = [XC + (i - (PAIR_GATES - 1) / 2) * PAIR_PITCH for i in range(PAIR_GATES)]
    ir = [ig[0] - 0.29] + [x + PAIR_PITCH / 2 for x in ig[:-1]] + [ig[-1] + 0.29]
    s.box(DIFF, XC - PAIR_HALF, PAIR, XC + PAIR_HALF, top_i)
    s.box(NSDM, XC - PAIR_HALF - IMPLANT, PAIR - IMPLANT, XC + PAIR_HALF + IMPLANT, top_i + IMPLANT)
    for x in ig:
        s.box(POLY, x - 0.15, PAIR - POLY_END, x + 0.15, top_i)
    for x in ir[1:-1]:
        s.contact_column(x, PAIR, 6)
    for name, sa, sb in pair_stress():
        print(f"sense_amp: {name} sa {sa:.3f} sb {sb:.3f} um")

    src, dp, dn = (ir[3], ir[7]), (ir[2], ir[8]), (ir[4], ir[6])
    dp_level, s_level, dn_level = PAIR + 0.35, PAIR + 0.85, PAIR + 1.35
    for x in src:
        s.mcon(x, s_level)
    hwire(s, MET1, src[0], src[-1], s_level, 0.32)
    s.via(TRACK_MID, s_level)

    # S track runs on under the DN bar, so that it crosses both drain bars
    vwire(s, MET2, TRACK_MID, top_t + 0.14, dn_level + 0.16, 0.14)

    # DP and DN: bars of one length over the pair, tracks of one length down to the precharge
    for xs, track, y in ((dp, TRACK_DP, dp_level), (dn, TRACK_DN, dn_level)):
        for x in xs:
            s.mcon(x, y)
        hwire(s, MET1, dp[0] - 0.145, dp[1] + 0.145, y, 0.32)
        s.via(track, y)
    for track in (TRACK_DP, TRACK_DN):
        vwire(s, MET2, track, high - 0.16, dn_level + 0.16)

    # gate pads above the pair, INN bar over the centre dummies' pads, INP bar above it
    gate_level, inn_level, inp_level = top_i + 0.3, top_i + 0.7, top_i + 1.09
    for x in ig:
        s.box(POLY, x - 0.15, top_i, x + 0.15, gate_level)
        s.poly_contact(x, gate_level)
    s.box(NPC, ig[0] - 0.185, gate_level - 0.185, ig[-1] + 0.185, gate_level + 0.185)
    a_gates, b_gates = (ig[2], ig[7]), (ig[3], ig[6])
    for x in a_gates + b_gates:
        s.mcon(x, gate_level)
    for x in b_gates:
        vwire(s, MET1, x, gate_level, inn_level, 0.29)
    hwire(s, MET1, b_gates[0] - 0.145, b_gates[1] + 0.145, inn_level)
    s.via(PIN_INN, inn_level, along_x=True)
    for x in a_gates:
        vwire(s, MET1, x, gate_level, inp_level, 0.29)
    hwire(s, MET1, a_gates[0] - 0.145, a_gates[1] + 0.145, inp_level)
    s.via(PIN_INP, inp_level, along_x=True)

    # dummies: gates and VSS regions joined in li over the gates. The VSS regions beyond the
    # drains' dummies hold full li columns, so that DP and DN each face VSS across a dummy gate;
    # a single contact there left DP 0.3 fF heavier than DN. The ends take one contact.
    for x in (ir[0], ir[-1]):
        s.square(LICON, x, top_i - 0.25, 0.17)
    for gates, regions in ((ig[:2], ir[:2]), (ig[4:6], ir[5:6]), (ig[-2:], ir[-2:])):
        for x in regions:
            s.box(LI, x - 0.085, top_i - 0.415, x + 0.085, gate_level)
        left, right = min(gates + regions), max(gates + regions)
        s.box(LI, left - 0.085, gate_level - 0.165, right + 0.085, gate_level + 0.165)

    # end dummies up to the head VSS rail in met1, centre dummies on met2
    for x in (ir[0], ir[-1]):
        s.mcon(x, gate_level)
        vwire(s, MET1, x, gate_level, STAP + 0.2)
    vss_head_level = STAP + 0.205
    s.mcon(XC, gate_level)
    s.via(XC, gate_level, along_x=True)
    vwire(s, MET2, XC, gate_level - 0.13, vss_head_level + 0.13, 0.14)
    s.via(XC, vss_head_level, along_x=True)

    # substrate tap and VSS rail at the head, VSS track between the rails
    rail(s, "p", STAP, STAP + 0.41, TRACK_VSS)
    vwire(s, MET2, TRACK_VSS, vss_foot - 0.16, vss_head_level + 0.16)

    # input pins to the top edge
    vwire(s, MET2, PIN_INP, inp_level - 0.13, HEIGHT, 0.2)
    vwire(s, MET2, PIN_INN, inn_level - 0.13, HEIGHT, 0.2)
    pins["INP"] = (MET2, PIN_INP, HEIGHT - 0.1)
    pins["INN"] = (MET2, PIN_INN, HEIGHT - 0.1)
    return s, pins
