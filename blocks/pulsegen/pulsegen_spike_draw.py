#!/usr/bin/env python3
"""Draws blocks/pulsegen/pulsegen_spike_template.sch and checks its wiring: every
wire group labelled once, no wire crossing one of another net."""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, "pulsegen_spike_template.sch")

VREG_Y = -800
VSS_Y = 0
X_LEFT = -120

PINS = {
    "nmos": [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)],
    "pmos": [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)],
    "npn": [("C", 20, -30), ("B", -20, 0), ("E", 20, 30), ("S", 20, 0)],
    "res": [("P", 0, -30), ("M", 0, 30)],
    "cap": [("c0", 0, -30), ("c1", 0, 30)],
}
SYM = {
    "nmos": "sg13g2_pr/sg13_lv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
    "npn": "sg13g2_pr/npn13G2.sym",
    "res": "sg13g2_pr/rppd.sym",
    "cap": "sg13g2_pr/cap_cmim.sym",
}
# orientation shorthands: (rot, flip)
MODE = {"n": (0, 0), "f": (0, 1), "v": (2, 1), "vf": (2, 0), "r2": (2, 0)}


def tf(px, py, rot, flip):
    if flip:
        px = -px
    if rot == 0:
        return px, py
    if rot == 1:
        return -py, px
    if rot == 2:
        return -px, -py
    return py, -px


instances = []   # (text, kind)
devpins = []     # (inst, pin, x, y, net)
wires = []       # (x1, y1, x2, y2, net)
labels = []      # (x, y, net, kind)
nlab = [0]


def dev(kind, name, x, y, mode, nets, props):
    rot, flip = MODE[mode]
    pts = {}
    for (pin, px, py), net in zip(PINS[kind], nets):
        dx, dy = tf(px, py, rot, flip)
        pts[pin] = (x + dx, y + dy)
        devpins.append((name, pin, x + dx, y + dy, net))
    body = "\n".join([f"name={name}"] + props)
    instances.append(f"C {{{SYM[kind]}}} {x} {y} {rot} {flip} {{{body}\n}}")
    return pts


def ph(key):
    return "@\\{" + key + "\\}"


def mos(kind, name, x, y, mode, nets, w, l, ng="1", m="1"):
    val = lambda v: ph(v) if v[0].isalpha() else v
    props = [f"model=sg13_lv_{kind}", "spiceprefix=X", f"w={ph(w)}", f"l={ph(l)}",
             f"ng={val(ng)}", f"m={val(m)}"]
    return dev(kind, name, x, y, mode, nets, props)


def npn(name, last, x, y, mode, nets):
    return dev("npn", f"{name}[{ph(last)}:0]", x, y, mode, nets,
               ["model=npn13G2", "spiceprefix=X", "Nx=1"])


def res(name, x, y, nets, w, l, flip=False):
    return dev("res", name, x, y, "f" if flip else "n", nets,
               ["model=rppd", "spiceprefix=X", "body=VSS", "b=0", "m=1", f"w={ph(w)}", f"l={ph(l)}"])


def cap(name, x, y, mode, nets, w, l):
    return dev("cap", name, x, y, mode, nets,
               ["model=cap_cmim", "spiceprefix=X", f"w={ph(w)}", f"l={ph(l)}", "m=1"])


def w(net, *pts):
    for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
        assert x1 == x2 or y1 == y2, (net, pts)
        wires.append((x1, y1, x2, y2, net))


def lab(net, x, y, right=False):
    nlab[0] += 1
    labels.append((x, y, net, "lab_pin"))
    instances.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{nlab[0]} lab={net}}}")


def port(kind, name, net, x, y, rot, flip):
    labels.append((x, y, net, kind))
    instances.append(f"C {{{kind}.sym}} {x} {y} {rot} {flip} {{name={name} lab={net}}}")


def to_vreg(x, y):
    w("VREG", (x, y), (x, VREG_Y))


def to_vss(x, y):
    w("VSS", (x, y), (x, VSS_Y))


def body_loop(p, side, net):
    """Tie a MOS body to its source beside the device."""
    bx, by = p["B"]
    sx, sy = p["S"]
    ox = bx + 20 * side
    w(net, (bx, by), (ox, by), (ox, sy), (sx, sy))


# ports
port("iopin", "p1", "VREG", X_LEFT, VREG_Y, 0, 1)
port("iopin", "p2", "VSS", X_LEFT, VSS_Y, 0, 1)

# --- delta-VBE cell, start-up, VP branch
p = mos("pmos", "M3", 60, -700, "n", ["SU", "PG", "VREG", "VREG"], "mirror_w", "mirror_l")
to_vreg(80, -730)
body_loop(p, 1, "VREG")
w("PG", (40, -700), (20, -700))
lab("PG", 20, -700)
w("SU", (80, -670), (80, -640))
w("SU", (80, -640), (120, -640))
w("SU", (120, -640), (200, -640))
w("SU", (200, -640), (280, -640), (280, -570))
lab("SU", 200, -640)
w("SU", (120, -640), (120, -480), (60, -480), (60, -400))
w("SU", (60, -400), (80, -400))
w("SU", (60, -400), (60, -320), (80, -320))

p = mos("pmos", "M41", 100, -400, "n", ["KICK", "SU", "VREG", "VREG"], "startup_inverter_p_w", "startup_inverter_l")
body_loop(p, 1, "VREG")
w("VREG", (120, -430), (120, -450))
lab("VREG", 120, -450)
p = mos("nmos", "M42", 100, -320, "n", ["KICK", "SU", "VSS", "VSS"], "startup_inverter_n_w", "startup_inverter_l")
body_loop(p, 1, "VSS")
to_vss(120, -290)
w("KICK", (120, -370), (120, -360))
w("KICK", (120, -360), (120, -350))
w("KICK", (120, -360), (160, -360), (160, -380), (200, -380))
lab("KICK", 160, -360)

p = mos("nmos", "M5", 220, -380, "n", ["PG", "KICK", "VSS", "VSS"], "startup_kick_w", "startup_kick_l")
w("PG", (240, -410), (240, -440))
lab("PG", 240, -440)
to_vss(240, -350)
body_loop(p, 1, "VSS")

p = mos("nmos", "M4", 300, -540, "f", ["SU", "VREG", "VSS", "VSS"], "startup_sink_w", "startup_sink_l")
to_vss(280, -510)
body_loop(p, -1, "VSS")
w("VREG", (320, -540), (340, -540))
lab("VREG", 340, -540, right=True)

p = mos("pmos", "M2", 440, -700, "f", ["NB", "PG", "VREG", "VREG"], "mirror_w", "mirror_l")
to_vreg(420, -730)
body_loop(p, -1, "VREG")
w("NB", (420, -670), (420, -620))
w("NB", (420, -620), (420, -590))
npn("QB", "ptat_few_last", 440, -560, "f", ["NB", "NB", "VSS", "VSS"])
w("VSS", (420, -560), (380, -560), (380, -500), (420, -500))
w("VSS", (420, -530), (420, -500))
to_vss(420, -500)
w("NB", (420, -620), (480, -620), (480, -560))
w("NB", (460, -560), (480, -560))
w("NB", (480, -560), (520, -560))
w("NB", (520, -560), (580, -560))
lab("NB", 520, -560)

p = mos("pmos", "M1", 600, -700, "n", ["PG", "PG", "VREG", "VREG"], "mirror_w", "mirror_l")
to_vreg(620, -730)
body_loop(p, 1, "VREG")
w("PG", (460, -700), (510, -700))
w("PG", (510, -700), (560, -700))
lab("PG", 510, -700)
w("PG", (560, -700), (580, -700))
w("PG", (620, -670), (620, -640))
w("PG", (620, -640), (620, -590))
w("PG", (620, -640), (560, -640), (560, -700))
w("PG", (620, -640), (720, -640), (720, -700), (740, -700))
npn("QA", "ptat_many_last", 600, -560, "n", ["PG", "NB", "EA", "VSS"])
w("VSS", (620, -560), (660, -560), (660, VSS_Y))
w("EA", (620, -530), (620, -500))
w("EA", (620, -500), (620, -230))
lab("EA", 620, -500)
res("R1", 620, -200, ["EA", "VSS"], "ptat_res_w", "ptat_res_l", flip=True)
to_vss(620, -170)

p = mos("pmos", "M6", 760, -700, "n", ["VP", "PG", "VREG", "VREG"], "mirror_w", "mirror_l")
to_vreg(780, -730)
body_loop(p, 1, "VREG")
w("VP", (780, -670), (780, -620))
w("VP", (780, -620), (780, -230))
w("VP", (780, -620), (840, -620))
lab("VP", 840, -620, right=True)
res("R2", 780, -200, ["VP", "VSS"], "rail_res_w", "rail_res_l")
to_vss(780, -170)

# --- NMOS bias
X = 980
p = mos("pmos", "M7", X, -700, "n", ["NBIAS", "PG", "VREG", "VREG"], "mirror_w", "mirror_l")
to_vreg(X + 20, -730)
body_loop(p, 1, "VREG")
w("PG", (X - 20, -700), (X - 60, -700))
lab("PG", X - 60, -700)
w("NBIAS", (X + 20, -670), (X + 20, -600))
w("NBIAS", (X + 20, -600), (X + 20, -560))
w("NBIAS", (X + 20, -560), (X + 20, -490))
w("NBIAS", (X + 20, -600), (X - 40, -600), (X - 40, -460), (X - 20, -460))
w("NBIAS", (X + 20, -560), (X + 80, -560))
lab("NBIAS", X + 80, -560, right=True)
p = mos("nmos", "M8", X, -460, "n", ["NBIAS", "NBIAS", "VSS", "VSS"], "bias_w", "bias_l")
to_vss(X + 20, -430)
body_loop(p, 1, "VSS")


def regulator(L, P, names, nets):
    """Five-transistor OTA, pass device, sink and decap."""
    (mdiode, mload, mleft, mright, mtail, mpass, msink, mdecap) = names
    (diode_net, out_net, tail_net, left_in, right_in, reg_out) = nets
    R = L + 220   # pins of the output side
    p = mos("pmos", mdiode, L, -700, "f", [diode_net, diode_net, "VREG", "VREG"], "load_w", "load_l")
    to_vreg(L - 20, -730)
    body_loop(p, -1, "VREG")
    p = mos("pmos", mload, R - 20, -700, "n", [out_net, diode_net, "VREG", "VREG"], "load_w", "load_l")
    to_vreg(R, -730)
    body_loop(p, 1, "VREG")
    w(diode_net, (L + 20, -700), (L + 80, -700))
    w(diode_net, (L + 80, -700), (R - 40, -700))
    w(diode_net, (L - 20, -670), (L - 20, -640))
    w(diode_net, (L - 20, -640), (L - 20, -550))
    w(diode_net, (L - 20, -640), (L + 30, -640))
    w(diode_net, (L + 30, -640), (L + 80, -640), (L + 80, -700))
    lab(diode_net, L + 30, -640)

    mos("nmos", mleft, L - 40, -520, "n", [diode_net, left_in, tail_net, "VSS"], "pair_w", "pair_l")
    w(left_in, (L - 60, -520), (L - 100, -520))
    lab(left_in, L - 100, -520)
    mos("nmos", mright, R + 20, -520, "f", [out_net, right_in, tail_net, "VSS"], "pair_w", "pair_l")
    w(right_in, (R + 40, -520), (R + 80, -520))
    lab(right_in, R + 80, -520, right=True)
    w("VSS", (L - 20, -520), (L + 110, -520))
    w("VSS", (L + 110, -520), (R, -520))
    lab("VSS", L + 110, -520)

    w(tail_net, (L - 20, -490), (L - 20, -460), (L + 30, -460))
    w(tail_net, (L + 30, -460), (L + 100, -460))
    w(tail_net, (L + 100, -460), (R, -460), (R, -490))
    w(tail_net, (L + 100, -460), (L + 100, -390))
    lab(tail_net, L + 30, -460)
    p = mos("nmos", mtail, L + 80, -360, "n", [tail_net, "NBIAS", "VSS", "VSS"], "tail_w", "bias_l", ng="tail_ng")
    to_vss(L + 100, -330)
    body_loop(p, 1, "VSS")
    w("NBIAS", (L + 60, -360), (L + 20, -360))
    lab("NBIAS", L + 20, -360)

    w(out_net, (R, -670), (R, -640))
    w(out_net, (R, -640), (R, -550))
    w(out_net, (R, -640), (P - 100, -640))
    w(out_net, (P - 100, -640), (P - 40, -640), (P - 40, -700), (P - 20, -700))
    lab(out_net, P - 100, -640)
    p = mos("pmos", mpass, P, -700, "n", [reg_out, out_net, "VREG", "VREG"], "pass_w", "gate_l", ng="pass_ng")
    to_vreg(P + 20, -730)
    body_loop(p, 1, "VREG")
    w(reg_out, (P + 20, -670), (P + 20, -600))
    w(reg_out, (P + 20, -600), (P + 20, -400))
    w(reg_out, (P + 20, -400), (P + 20, -330))
    p = mos("nmos", msink, P, -300, "n", [reg_out, "NBIAS", "VSS", "VSS"], "sink_w", "bias_l", ng="sink_ng")
    to_vss(P + 20, -270)
    body_loop(p, 1, "VSS")
    w("NBIAS", (P - 20, -300), (P - 60, -300))
    lab("NBIAS", P - 60, -300)
    w(reg_out, (P + 20, -400), (P + 120, -400), (P + 120, -300), (P + 140, -300))
    p = mos("nmos", mdecap, P + 160, -300, "n", ["VSS", reg_out, "VSS", "VSS"], "decap_w", "decap_l", m="decap_m")
    w("VSS", (P + 180, -330), (P + 180, -350), (P + 200, -350))
    w("VSS", (P + 200, -350), (P + 200, -300))
    w("VSS", (P + 200, -300), (P + 200, -250))
    w("VSS", (P + 180, -300), (P + 200, -300))
    w("VSS", (P + 180, -270), (P + 180, -250), (P + 200, -250))
    to_vss(P + 200, -250)


# --- rail regulator
L = 1260
P = L + 380
regulator(L, P, ["M14", "M15", "M11", "M12", "M13", "M16", "M17", "M18"],
          ["RA", "RG", "RT", "FB", "VP", "RAIL"])
DV = P + 300   # divider column
w("RAIL", (P + 20, -600), (DV, -600))
w("RAIL", (DV, -600), (DV + 60, -600))
lab("RAIL", DV + 60, -600, right=True)
w("RAIL", (DV, -600), (DV, -240))
res("R3", DV, -210, ["RAIL", "FB"], "rail_res_w", "divider_top_l")
w("FB", (DV, -180), (DV, -150))
w("FB", (DV, -150), (DV, -120))
w("FB", (DV, -150), (DV + 60, -150))
lab("FB", DV + 60, -150, right=True)
res("R4", DV, -90, ["FB", "VSS"], "rail_res_w", "divider_bottom_l")
to_vss(DV, -60)

# --- reset regulator and replica
L2 = DV + 340
P2 = L2 + 380
regulator(L2, P2, ["M22", "M23", "M19", "M20", "M21", "M24", "M25", "M26"],
          ["SA", "SG", "ST", "B", "R", "B"])
w("B", (P2 + 20, -600), (P2 + 80, -600))
lab("B", P2 + 80, -600, right=True)

Q = P2 + 320
p = mos("pmos", "M10", Q, -700, "n", ["R", "PG", "VREG", "VREG"], "ref_w", "mirror_l", ng="ref_ng")
to_vreg(Q + 20, -730)
body_loop(p, 1, "VREG")
w("PG", (Q - 20, -700), (Q - 60, -700))
lab("PG", Q - 60, -700)
w("R", (Q + 20, -670), (Q + 20, -640))
w("R", (Q + 20, -640), (Q + 20, -620))
w("R", (Q + 20, -620), (Q + 20, -590))
w("R", (Q + 20, -640), (Q + 80, -640))
lab("R", Q + 80, -640, right=True)
w("R", (Q + 20, -620), (Q - 40, -620), (Q - 40, -560), (Q - 20, -560))
npn("QR", "replica_last", Q, -560, "n", ["R", "R", "VSS", "VSS"])
w("VSS", (Q + 20, -560), (Q + 60, -560), (Q + 60, -500), (Q + 20, -500))
w("VSS", (Q + 20, -530), (Q + 20, -500))
to_vss(Q + 20, -500)

# --- Schmitt trigger
S = Q + 360
port("ipin", "p3", "CLK", S - 120, -500, 0, 0)
w("CLK", (S - 120, -500), (S - 60, -500))
w("CLK", (S - 60, -700), (S - 60, -580))
w("CLK", (S - 60, -580), (S - 60, -500))
w("CLK", (S - 60, -500), (S - 60, -420))
w("CLK", (S - 60, -420), (S - 60, -300))
for y in (-700, -580, -420, -300):
    w("CLK", (S - 60, y), (S - 40, y))
p = mos("pmos", "M28", S - 20, -700, "n", ["SP", "CLK", "VREG", "VREG"], "schmitt_p_w", "gate_l")
to_vreg(S, -730)
body_loop(p, 1, "VREG")
mos("pmos", "M27", S - 20, -580, "n", ["S1", "CLK", "SP", "VREG"], "schmitt_p_w", "gate_l")
w("VREG", (S, -580), (S + 60, -580))
lab("VREG", S + 60, -580, right=True)
mos("nmos", "M29", S - 20, -420, "n", ["S1", "CLK", "SN", "VSS"], "schmitt_n_w", "gate_l")
w("VSS", (S, -420), (S + 60, -420))
lab("VSS", S + 60, -420, right=True)
p = mos("nmos", "M30", S - 20, -300, "n", ["SN", "CLK", "VSS", "VSS"], "schmitt_n_w", "gate_l")
to_vss(S, -270)
body_loop(p, 1, "VSS")
w("SP", (S, -670), (S, -640))
w("SP", (S, -640), (S, -610))
w("S1", (S, -550), (S, -500))
w("S1", (S, -500), (S, -450))
w("SN", (S, -390), (S, -360))
w("SN", (S, -360), (S, -330))

F = S + 200   # feedback devices, pins on column F
w("SP", (S, -640), (S + 90, -640))
w("SP", (S + 90, -640), (F, -640), (F, -610))
lab("SP", S + 90, -640)
p = mos("pmos", "M31", F - 20, -580, "v", ["SP", "S1", "VSS", "VREG"], "schmitt_fp_w", "gate_l")
w("VREG", (F, -580), (F + 20, -580), (F + 20, VREG_Y))
w("VSS", (F, -550), (F, -520))
lab("VSS", F, -520, right=True)
w("SN", (S, -360), (S + 90, -360))
w("SN", (S + 90, -360), (F, -360), (F, -370))
lab("SN", S + 90, -360)
p = mos("nmos", "M32", F - 20, -400, "v", ["SN", "S1", "VREG", "VSS"], "schmitt_fn_w", "gate_l")
w("VSS", (F, -400), (F + 20, -400), (F + 20, VSS_Y))
w("VREG", (F, -430), (F, -470))
lab("VREG", F, -470, right=True)
w("S1", (S, -500), (S + 50, -500))
w("S1", (S + 50, -500), (F - 60, -500))
lab("S1", S + 50, -500)
w("S1", (F - 60, -580), (F - 60, -500))
w("S1", (F - 60, -500), (F - 60, -400))
w("S1", (F - 60, -580), (F - 40, -580))
w("S1", (F - 60, -400), (F - 40, -400))


def inverter(x, names, nin, nout, rail, sizes, in_from, label_out):
    """Inverter with pins on column x and a gate bus at x - 60."""
    pn, nn = names
    (pw, png), (nw, nng) = sizes
    p = mos("pmos", pn, x - 20, -580, "n", [nout, nin, rail, rail], pw, "gate_l", ng=png)
    body_loop(p, 1, rail)
    if rail == "VREG":
        to_vreg(x, -610)
    else:
        w(rail, (x, -610), (x, -660))
        lab(rail, x, -660)
    p = mos("nmos", nn, x - 20, -420, "n", [nout, nin, "VSS", "VSS"], nw, "gate_l", ng=nng)
    to_vss(x, -390)
    body_loop(p, 1, "VSS")
    w(nin, (in_from, -500), (x - 60, -500))
    w(nin, (x - 60, -580), (x - 60, -500))
    w(nin, (x - 60, -500), (x - 60, -420))
    w(nin, (x - 60, -580), (x - 40, -580))
    w(nin, (x - 60, -420), (x - 40, -420))
    w(nout, (x, -550), (x, -500))
    w(nout, (x, -500), (x, -450))
    return (x, -500)


I1 = F + 200
inverter(I1, ("M33", "M34"), "S1", "S2", "VREG",
         (("first_p_w", "first_p_ng"), ("first_n_w", "first_n_ng")), F - 60, None)
I2 = I1 + 160
w("S2", (I1, -500), (I1 + 50, -500))
lab("S2", I1 + 50, -500)
inverter(I2, ("M35", "M36"), "S2", "S3", "VREG",
         (("second_p_w", "second_p_ng"), ("second_n_w", "second_n_ng")), I1 + 50, None)
I3 = I2 + 160
w("S3", (I2, -500), (I2 + 50, -500))
lab("S3", I2 + 50, -500)
inverter(I3, ("M37", "M38"), "S3", "D", "RAIL",
         (("driver_p_w", "driver_p_ng"), ("driver_n_w", "driver_n_ng")), I2 + 50, None)

# --- speed-up capacitor, transmission gate, node capacitor, mirror
C1X = I3 + 160
NY = -380
w("D", (I3, -500), (I3 + 60, -500))
w("D", (I3 + 60, -500), (C1X, -500), (C1X, -470))
lab("D", I3 + 60, -500)
cap("C1", C1X, -440, "r2", ["N", "D"], "speedup_cap_w", "speedup_cap_l")
w("N", (C1X, -410), (C1X, NY))

T1 = C1X + 220   # pins of M40
T2 = T1 + 340    # pins of M39
mos("pmos", "M40", T1 - 20, -440, "v", ["B", "S2", "N", "VREG"], "switch_p_w", "gate_l", ng="switch_p_ng")
mos("nmos", "M39", T2 + 20, -440, "f", ["B", "S1", "N", "VSS"], "switch_n_w", "gate_l", ng="switch_n_ng")
w("S2", (T1 - 40, -440), (T1 - 80, -440))
lab("S2", T1 - 80, -440)
w("VREG", (T1, -440), (T1 + 80, -440))
lab("VREG", T1 + 80, -440, right=True)
w("VSS", (T2, -440), (T2 - 80, -440))
lab("VSS", T2 - 80, -440)
w("S1", (T2 + 40, -440), (T2 + 80, -440))
lab("S1", T2 + 80, -440, right=True)
w("B", (T1, -470), (T1, -520), (T1 + 130, -520))
w("B", (T1 + 130, -520), (T2, -520), (T2, -470))
lab("B", T1 + 130, -520)
w("N", (T1, -410), (T1, NY))
w("N", (T2, -410), (T2, NY))

M9X = T2 + 180
p = mos("pmos", "M9", M9X - 20, -700, "n", ["N", "PG", "VREG", "VREG"], "ref_w", "mirror_l", ng="ref_ng")
to_vreg(M9X, -730)
body_loop(p, 1, "VREG")
w("PG", (M9X - 40, -700), (M9X - 80, -700))
lab("PG", M9X - 80, -700)
w("N", (M9X, -670), (M9X, NY))

C2X = M9X + 100
cap("C2", C2X, -300, "n", ["N", "VSS"], "node_cap_w", "node_cap_l")
w("N", (C2X, -330), (C2X, NY))
to_vss(C2X, -270)

QDX = C2X + 200   # QD pins
QTX = QDX + 180   # QT pins
npn("QD", "diode_last", QDX + 20, -300, "f", ["N", "N", "VSS", "VSS"])
w("N", (QDX, -330), (QDX, -350))
w("N", (QDX, -350), (QDX, NY))
w("N", (QDX, -350), (QDX + 60, -350), (QDX + 60, -300))
w("N", (QDX + 40, -300), (QDX + 60, -300))
w("N", (QDX + 60, -300), (QTX - 40, -300))
w("VSS", (QDX, -300), (QDX - 40, -300), (QDX - 40, -250), (QDX, -250))
w("VSS", (QDX, -270), (QDX, -250))
to_vss(QDX, -250)
npn("QT", "tail_last", QTX - 20, -300, "n", ["TAIL", "N", "VSS", "VSS"])
w("VSS", (QTX, -300), (QTX + 40, -300), (QTX + 40, -250), (QTX, -250))
w("VSS", (QTX, -270), (QTX, -250))
to_vss(QTX, -250)
w("TAIL", (QTX, -330), (QTX, -400), (QTX + 80, -400))
port("opin", "p4", "TAIL", QTX + 80, -400, 0, 0)

# N bus, split at every drop
drops = sorted({C1X, T1, T2, M9X, C2X, QDX})
lab_n = (T2 + M9X) // 2
pts = sorted(set(drops + [lab_n]))
for a, b in zip(pts, pts[1:]):
    w("N", (a, NY), (b, NY))
lab("N", lab_n, NY)

# rails, split at every drop
def rail(net, y):
    xs = {X_LEFT}
    for x1, y1, x2, y2, n in wires:
        if n == net and (y1 == y or y2 == y) and x1 == x2:
            xs.add(x1)
    xs = sorted(xs)
    for a, b in zip(xs, xs[1:]):
        w(net, (a, y), (b, y))


rail("VREG", VREG_Y)
rail("VSS", VSS_Y)


# --- geometry checks
def on_seg(x, y, s):
    x1, y1, x2, y2, _ = s
    return min(x1, x2) <= x <= max(x1, x2) and min(y1, y2) <= y <= max(y1, y2) and (x1 == x2 or y1 == y2)


errors = []
points = [(x, y, net, f"{i}.{pin}") for (i, pin, x, y, net) in devpins]
points += [(x, y, net, f"{kind}:{net}") for (x, y, net, kind) in labels]
for (x, y, net, who) in points:
    touching = [s for s in wires if on_seg(x, y, s)]
    nets = {s[4] for s in touching}
    if not touching:
        others = [q for q in points if (q[0], q[1]) == (x, y) and q[3] != who]
        if not others:
            errors.append(f"{who} at {x},{y} is not connected")
    if nets - {net}:
        errors.append(f"{who} ({net}) at {x},{y} touches {nets}")
    for q in points:
        if (q[0], q[1]) == (x, y) and q[2] != net:
            errors.append(f"{who} touches {q[3]}")
for s in wires:
    for end in ((s[0], s[1]), (s[2], s[3])):
        for t in wires:
            if t is not s and on_seg(*end, t) and t[4] != s[4]:
                errors.append(f"wire {s} end touches wire {t}")
    # interior overlap of collinear wires of different nets
    for t in wires:
        if t is s or t[4] == s[4]:
            continue
        if s[0] == s[2] == t[0] == t[2] or s[1] == s[3] == t[1] == t[3]:
            if on_seg(t[0], t[1], s) or on_seg(t[2], t[3], s):
                errors.append(f"collinear overlap {s} {t}")

# union-find over wires to catch nets split without a label
parent = list(range(len(wires)))


def find(i):
    while parent[i] != i:
        parent[i] = parent[parent[i]]
        i = parent[i]
    return i


for i, s in enumerate(wires):
    for j, t in enumerate(wires):
        if i != j and (on_seg(s[0], s[1], t) or on_seg(s[2], s[3], t)):
            parent[find(i)] = find(j)
groups = {}
for i, s in enumerate(wires):
    groups.setdefault(find(i), []).append(s)
for g, segs in groups.items():
    net = segs[0][4]
    named = any(any(on_seg(x, y, s) for s in segs) for (x, y, n, k) in labels)
    if not named:
        errors.append(f"wire group of {net} has no label: {segs[0]}")

crossings = []
for i, s in enumerate(wires):
    for t in wires[i + 1:]:
        if s[4] == t[4]:
            continue
        if s[0] == s[2] and t[1] == t[3]:
            v, h = s, t
        elif s[1] == s[3] and t[0] == t[2]:
            v, h = t, s
        else:
            continue
        x, y = v[0], h[1]
        if min(h[0], h[2]) < x < max(h[0], h[2]) and min(v[1], v[3]) < y < max(v[1], v[3]):
            crossings.append((x, y, v[4], h[4]))

for e in errors:
    print("ERROR", e)
for c in crossings:
    print("crossing", c)

NOTE = ("T {Spike path of the pulse generator, biased by a delta-VBE cell with regulators for the PTAT rail RAIL and the reset level B.\n"
        "A Schmitt trigger on VREG squares CLK, the driver on RAIL kicks the base node N of the npn13G2 mirror through C1,\n"
        "and the transmission gate holds N at B while CLK is low.\n"
        "QD and QT are arrays of Nx=1 units, and sizes are filled in from pulsegen_spike.sizes by wellsizer.} -120 -1000 0 0 0.3 0.3 {}")

lines = ['v {xschem version=3.4.7 file_version=1.2 generated_by="blocks/pulsegen/pulsegen_spike_draw.py; edit the script, not this file"}', "G {}", "K {}", "V {}", "S {}", "E {}", NOTE]
for x1, y1, x2, y2, net in wires:
    lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")
nlab[0] += 1
title = f"C {{devices/title.sym}} {X_LEFT + 40} 140 0 0 {{name=l{nlab[0]} author=\"\"}}"
# ports first, then devices, labels, title
ports = [i for i in instances if "pin.sym}" in i and "lab_pin" not in i]
labs = [i for i in instances if "lab_pin" in i]
devs = [i for i in instances if i not in ports and i not in labs]
lines += ports + devs + labs + [title]
with open(OUT, "w") as f:
    f.write("\n".join(lines) + "\n")
print(f"{len(wires)} wires, {len(devs)} devices, {len(labs)} labels, {len(errors)} errors, {len(crossings)} crossings")
