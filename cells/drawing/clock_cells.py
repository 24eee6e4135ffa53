import pathlib
import sys

from sheet import Sheet

GENERATOR = "cells/drawing/clock_cells.py"

SIZES = dict(
    cap_ring=3.7,
    p_units=2, sw_w=4, legs=11,
    delay_units=8, delay_cap=2,
    detector_p=2, detector_p_nf=1, detector_n=4, nor_p=3, sink_switch=1,
)


def ring(folder):
    s = Sheet()
    for kind, net in [("iopin", "vin"), ("iopin", "vss"), ("iopin", "ibias"), ("ipin", "range"),
                      ("ipin", "stop"), ("opin", "clk"), ("opin", "vbn")]:
        s.pin(kind, net)

    s.section("BIAS MIRROR")
    s.res("R1", "ibias", "vbn", 20, "keeps phase-generator kickback off the diode")
    s.nmos("M1", "ibias", "vbn", "vss", 1, 2, note="L=2u: unit mirror device")
    s.nmos("M2", "ibias", "vbn", "vss", 1, 2, note="diode is two units")
    s.nmos("M3", "vbp", "vbn", "vss", 1, 2, note="leg always on, low range")
    legs = int(SIZES["legs"])
    for k in range(legs):
        s.nmos(f"M{4 + k}", "vbp", "vbs", "vss", 1, 2, note=f"switched leg, {legs} of them" if k == 0 else None)
    n = 4 + legs
    for k in range(int(SIZES["p_units"])):
        s.pmos(f"M{n}", "vbp", "vbp", "vin", 4, 2, 4, note="unit 4/2, 1u fingers" if k == 0 else None)
        n += 1
    for k in range(int(SIZES["p_units"])):
        s.pmos(f"M{n}", "vbr", "vbp", "vin", 4, 2, 4, note="copy for the NMOS side" if k == 0 else None)
        n += 1
    s.nmos(f"M{n}", "vbr", "vbr", "vss", 8, 2, 4, note="one unit, stages take two")
    n += 1
    SIZES["n_next"] = n

    s.section("RANGE SWITCH")
    n = int(SIZES["n_next"])
    s.pmos(f"M{n}", "rangeb", "range", "vin", 1, 1, note="L=1u switch")
    s.nmos(f"M{n + 1}", "rangeb", "range", "vss", 1, 1, note="L=1u switch")
    s.nmos(f"M{n + 2}", "vbs", "range", "vbn", 1, 1, note="gate switched, carries no current")
    s.pmos(f"M{n + 3}", "vbs", "rangeb", "vbn", 1, 1, note="passes vbn at ss")
    s.nmos(f"M{n + 4}", "vbs", "rangeb", "vss", 1, 1, note="legs off in low range")
    n += 5

    s.section("RING")
    nodes = ["n5", "n1", "n2", "n3", "n4", "n5"]
    for k in range(1, 6):
        inp, out = nodes[k - 1], nodes[k]
        for u in range(int(SIZES["p_units"])):
            s.pmos(f"M{n}", out, "vbp", "vin", 4, 2, 4, note="always-on pull-up I" if u == 0 else None)
            n += 1
        if k == 1:
            s.nmos(f"M{n}", out, inp, "g1", SIZES["sw_w"], 0.35, note="sinks 2I against I")
            s.nmos(f"M{n + 1}", "g1", "enable", f"b{k}", SIZES["sw_w"], 0.35, note="gating input")
            n += 2
        else:
            s.nmos(f"M{n}", out, inp, f"b{k}", SIZES["sw_w"], 0.35, note="sinks 2I against I")
            n += 1
        for u in range(2):
            s.nmos(f"M{n}", f"b{k}", "vbr", "vss", 8, 2, 4, note="L=2u: starving" if u == 0 else None)
            n += 1
    for k in range(1, 6):
        c = SIZES["cap_ring"]
        s.mim(f"C{k}", f"n{k}", "vss", c, c, note="sets the stage delay")
    for k in range(1, 6):
        s.wire_load(f"C{5 + k}", f"n{k}", "2f")
    s.pmos(f"M{n}", "clk", "n5", "vin", 2, 0.5, note="squaring inverter")
    s.nmos(f"M{n + 1}", "clk", "n5", "vss", 1, 0.35)
    n += 2

    s.section("STOP LATCH")
    s.nmos(f"M{n}", "run", "stop", "vss", 1, 1, note="only gate on stop")
    s.pmos(f"M{n + 1}", "run", "vbp", "vin", 4, 2, 4, note="pull-up, one unit")
    s.pmos(f"M{n + 2}", "halt_req", "run", "vin", 1, 0.5)
    s.nmos(f"M{n + 3}", "halt_req", "run", "vss", 1, 0.35)
    n += 4
    s.nmos(f"M{n}", "enable", "halt", "vss", 1, 0.35)
    s.nmos(f"M{n + 1}", "enable", "halt_req", "s1", 1, 0.35, note="set while clk and n4 high")
    s.nmos(f"M{n + 2}", "s1", "clk", "s2", 1, 0.35)
    s.nmos(f"M{n + 3}", "s2", "n4", "vss", 1, 0.35)
    s.pmos(f"M{n + 4}", "s3", "halt", "vin", 1, 0.5, note="L=0.5u: leakage")
    s.pmos(f"M{n + 5}", "enable", "halt_req", "s3", 1, 0.5)
    s.pmos(f"M{n + 6}", "enable", "clk", "s3", 1, 0.5)
    s.pmos(f"M{n + 7}", "enable", "n4", "s3", 1, 0.5)
    n += 8
    s.nmos(f"M{n}", "halt", "enable", "vss", 1, 0.35)
    s.nmos(f"M{n + 1}", "halt", "run", "vss", 1, 0.35, note="release at any time")
    s.pmos(f"M{n + 2}", "s4", "run", "vin", 1, 0.5)
    s.pmos(f"M{n + 3}", "halt", "enable", "s4", 1, 0.5)
    n += 4
    for k, net in enumerate(["run", "halt_req", "enable", "halt", "clk"]):
        s.wire_load(f"C{11 + k}", net, "1f")
    s.write(folder / "ring_osc.sch", GENERATOR)


def nonoverlap(folder):
    s = Sheet()
    for kind, net in [("iopin", "vin"), ("iopin", "vss"), ("ipin", "clk"), ("ipin", "vbn"),
                      ("opin", "a1"), ("opin", "a2")]:
        s.pin(kind, net)
    s.section("INPUT")
    s.pmos("M1", "clkb", "clk", "vin", 3, 0.5, 3, note="3/0.5 in 1u fingers: strong bin at ss")
    s.nmos("M2", "clkb", "clk", "vss", 1, 0.35)
    n = 3
    s.section("NOR PAIR")
    for out, inp, fb in [("a1", "clkb", "d2"), ("a2", "clk", "d1")]:
        s.pmos(f"M{n}", f"p{out}", inp, "vin", SIZES["nor_p"], 0.5, SIZES["nor_p"], note="series pair, strong bin")
        s.pmos(f"M{n + 1}", out, fb, f"p{out}", SIZES["nor_p"], 0.5, SIZES["nor_p"])
        s.nmos(f"M{n + 2}", out, inp, "vss", 1, 0.35)
        s.nmos(f"M{n + 3}", out, fb, "vss", 1, 0.35)
        n += 4
    for idx, (src, dst) in enumerate([("a1", "d1"), ("a2", "d2")], start=1):
        s.section(f"DELAY {idx}")
        y, x, z = f"y{idx}", f"x{idx}", f"z{idx}"
        s.pmos(f"M{n}", y, src, "vin", 3, 0.5, 3)
        s.nmos(f"M{n + 1}", y, src, "vss", 1, 0.35)
        s.pmos(f"M{n + 2}", x, y, "vin", 2, 1, note="L=1u: its leakage fights the sink")
        s.nmos(f"M{n + 3}", x, y, f"w{idx}", SIZES["sink_switch"], 0.35)
        n += 4
        for u in range(int(SIZES["delay_units"])):
            s.nmos(f"M{n}", f"w{idx}", "vbn", "vss", 1, 2, note="L=2u: starving from vbn" if u == 0 else None)
            n += 1
        s.mim(f"C{idx}", x, "vss", SIZES["delay_cap"], SIZES["delay_cap"], note="sets the dead time")
        s.wire_load(f"C{2 + idx}", x, "1f")
        s.pmos(f"M{n}", z, x, "vin", SIZES["detector_p"], 0.5, SIZES["detector_p_nf"], note="weak pull-up: trip set by the NMOS")
        s.nmos(f"M{n + 1}", z, x, "vss", SIZES["detector_n"], 0.35, note="trips near its threshold at every corner")
        s.pmos(f"M{n + 2}", dst, z, "vin", 3, 0.5, 3)
        s.nmos(f"M{n + 3}", dst, z, "vss", 2, 0.35)
        n += 4
    s.write(folder / "nonoverlap.sch", GENERATOR)


def main(argv):
    folder = pathlib.Path(argv[1]) if len(argv) > 1 else pathlib.Path(__file__).resolve().parents[1]
    ring(folder)
    nonoverlap(folder)


if __name__ == "__main__":
    main(sys.argv)
