"""Types xschem/split_dac.sch and xschem/dac_drive.sch; run by make."""

import sys

GATES = [f"{name}{k}" for name in ("vm_gate", "up_ref_b", "dn_ref_b", "up_vss", "dn_vss")
         for k in range(8, -1, -1)]

PORTS = {
    "split_dac": [
        ("iopin", "avdd"), ("iopin", "avss"), ("iopin", "vref"), ("iopin", "vm"),
        ("iopin", "vinp"), ("iopin", "vinn"), ("ipin", "vgp"), ("ipin", "vgn"),
        ("opin", "topp"), ("opin", "topn"), ("ipin", "s_top"), ("ipin", "s_in_b"), ("ipin", "tie"),
    ] + [("ipin", net) for net in GATES],
    "dac_drive": [
        ("iopin", "avdd"), ("iopin", "avss"), ("ipin", "s_in"), ("ipin", "pd"),
    ] + [("ipin", f"up{k}") for k in range(8, -1, -1)] + [("ipin", f"dn{k}") for k in range(8, -1, -1)]
    + [("opin", "s_in_b"), ("opin", "tie")] + [("opin", net) for net in GATES],
}

SIDES = ("p", "n")

# unit capacitor, kit model at typical: 1.5 fF/um2 area, 40 aF/um edge on both sides
CAREA = 1.5
CEDGE = 0.04
UNIT_UM = 10.0

# off top switch on X1 or X2 (1.8 fF in a tt ac run) and its tie
SWITCH_X = 2.1


def mim(w_um, l_um, area_ff=CAREA):
    return area_ff * w_um * l_um + 2 * CEDGE * (w_um + l_um)


CU = mim(UNIT_UM, UNIT_UM)

# bridges solved on the extracted array (array_caps bench) so that the weights are binary,
# drawn on the generator's 10 nm grid
B1_W, B1_L = 10.7, 10.71
B2_W, B2_L = 10.6, 10.59
B1 = mim(B1_W, B1_L)
B2 = mim(B2_W, B2_L)

# bit k: top node of its group, units, and settling time constant of its legs (ns);
# MSB steps need 6.9 tau in 5.5 ns, MID 4.9 tau and LSB 2.8 tau
BITS = {
    8: ("top", 4, 0.55), 7: ("top", 2, 0.55), 6: ("top", 1, 0.55),
    5: ("x1", 4, 0.8), 4: ("x1", 2, 0.8), 3: ("x1", 1, 0.8),
    2: ("x2", 4, 1.2), 1: ("x2", 2, 1.2), 0: ("x2", 1, 1.2),
}

# on-resistance times width at slow_cold (ohm um): vref pmos, vss nmos, vm nmos at l = 0.5 um
RW_REF = 2980.0
RW_VSS = 870.0
RW_VM = 7600.0
L_VM = 0.5

# bottom-plate node per unit with drains and plate parasitic (fF)
C_PLATE_UNIT = CU + 8.0

# late s_in, pull-up and load of its slow node
DELAY_W = 0.15
DELAY_L = 1.0
DELAY_C_UM = 2.2


def grid(width_um):
    return max(0.15, round(width_um / 0.05) * 0.05)


# the kit's magic generator puts the gate contact of a device under 0.6 um wide too close
# to its source and drain contacts, so drawn devices are at least 0.6 um wide
DRAWN_MIN = 0.6


def drawn(width_um):
    return max(DRAWN_MIN, grid(width_um))


def legs(units, tau_ns):
    resistance = tau_ns * 1e-9 / (units * C_PLATE_UNIT * 1e-15)
    return grid(RW_REF / resistance), grid(RW_VSS / resistance), grid(RW_VM / resistance)


def drawn_legs(k):
    """Drawn widths of the vref, vss, vm and input legs of bit k (no input leg below the msb group)."""
    node, units, tau = BITS[k]
    w_ref, w_vss, w_vm = legs(units, tau)
    return drawn(w_ref), drawn(w_vss), w_vm, grid(0.6 * units) if node == "top" else 0.0


# switches as (w, l) in um
CS_INPUT = (grid(0.6), 0.13)
CS_VM = (legs(1, 0.55)[2], L_VM)
TOP_SWITCH = (6.0, L_VM)
X_SWITCH = (2.0, L_VM)
TIE = (DRAWN_MIN, 0.13)
VM_TIE = (2.0, 0.13)


def top_name(node, side):
    return {"top": f"top{side}", "x1": f"x1{side}", "x2": f"x2{side}"}[node]


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0
        self.names = {}

    def text(self, words, x, y, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, flip=1):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def name(self, prefix):
        self.names[prefix] = self.names.get(prefix, 0) + 1
        return f"{prefix}{self.names[prefix]}"

    def mos(self, kind, x, y, drain, gate, source, bulk, w, l, reason=None, ng=1):
        model = f"sg13_lv_{kind}"
        self.lines.append(
            f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={self.name('M')} l={l:g}u w={w:g}u "
            f"ng={ng} m=1 model={model} spiceprefix=X}}")
        upper, lower = (drain, source) if kind == "nmos" else (source, drain)
        self.label(x + 20, y - 30, upper)
        self.label(x - 20, y, gate, flip=0)
        self.label(x + 20, y + 30, lower)
        self.label(x + 20, y, bulk)
        if reason:
            self.text(reason, x + 40, y + 40)

    def cap(self, x, y, plus, minus, w_um, l_um, reason=None):
        self.lines.append(
            f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={self.name('C')} model=cap_cmim "
            f"w={w_um:g}e-6 l={l_um:g}e-6 m=1 spiceprefix=X}}")
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)
        if reason:
            self.text(reason, x + 20, y + 40)


def array(sheet, side, x0, y0):
    col = 0

    def place():
        nonlocal col
        col += 1
        return x0 + 160 * col

    top, x1, x2 = top_name("top", side), top_name("x1", side), top_name("x2", side)
    for k, (node, units, _) in BITS.items():
        for unit in range(units):
            reason = f"bit {k}, {units} cu" if unit == 0 else None
            sheet.cap(place(), y0, top_name(node, side), f"b{k}{side}", UNIT_UM, UNIT_UM, reason)
    sheet.cap(place(), y0, top, f"bs{side}", UNIT_UM, UNIT_UM, "cs, samples the input")
    sheet.cap(place(), y0, x2, "avss", UNIT_UM, UNIT_UM, "dummy, fills x2 to 8 cu")
    sheet.cap(place(), y0, x1, top, B1_W, B1_L, f"b1 {B1:.2f} ff, top plate on x1")
    sheet.cap(place(), y0, x1, x2, B2_W, B2_L, f"b2 {B2:.2f} ff, top plate on x1")


def gate_names(k):
    return f"vm_gate{k}", f"up_ref_b{k}", f"up_vss{k}", f"dn_ref_b{k}", f"dn_vss{k}"


def switches(sheet, x0, y0):
    """Bottom-plate legs of both sides, p side on top of n side."""
    for column, (k, (node, units, tau)) in enumerate(BITS.items()):
        x = x0 + 900 * column
        w_ref, w_vss, w_vm, w_in = drawn_legs(k)
        vm_gate, up_ref, up_vss, dn_ref, dn_vss = gate_names(k)
        sheet.text(f"bit {k}: {units} cu on {node}, legs sized for tau {tau:g} ns at slow_cold",
                   x, y0 - 120, 0.3)
        for row, side in enumerate(SIDES):
            yy = y0 + 200 * row
            plate = f"b{k}{side}"
            ref_gate = up_ref if side == "p" else dn_ref
            vss_gate = dn_vss if side == "p" else up_vss
            sheet.mos("pmos", x, yy, plate, ref_gate, "vref", "avdd", w_ref, 0.13,
                      "vref leg" if row == 0 else None)
            sheet.mos("nmos", x + 200, yy, plate, vss_gate, "avss", "avss", w_vss, 0.13,
                      "vss leg" if row == 0 else None)
            sheet.mos("nmos", x + 400, yy, plate, vm_gate, "vm", "avss", w_vm, L_VM,
                      "vm leg, long channel for vth" if row == 0 else None)
            if w_in:
                sheet.mos("nmos", x + 600, yy, plate, f"vg{side}", f"vin{side}", "avss",
                          w_in, 0.13, "input leg, 1 ns track tau" if row == 0 else None)


def top_switches(sheet, x0, y0):
    for row, side in enumerate(SIDES):
        yy = y0 + 200 * row
        sheet.mos("nmos", x0, yy, f"bs{side}", f"vg{side}", f"vin{side}", "avss", *CS_INPUT,
                  "cs input leg" if row == 0 else None)
        sheet.mos("nmos", x0 + 200, yy, f"bs{side}", "s_in_b", "vm", "avss", *CS_VM,
                  "cs vm leg" if row == 0 else None)

    # top nodes to vm while s_top is high
    x = x0 + 500
    for row, side in enumerate(SIDES):
        yy = y0 + 200 * row
        sheet.mos("nmos", x, yy, top_name("top", side), "s_top", "vm", "avss", *TOP_SWITCH,
                  "t tracks vm in 3 clocks at slow_cold, no wider for low leakage" if row == 0 else None)
        sheet.mos("nmos", x + 200, yy, top_name("x1", side), "s_top", "vm", "avss", *X_SWITCH,
                  "x error counts 1/8" if row == 0 else None)
        sheet.mos("nmos", x + 400, yy, top_name("x2", side), "s_top", "vm", "avss", *X_SWITCH)

    # power-down ties, the vm tie in two halves so that the sides stay mirrored
    x += 700
    for row, side in enumerate(SIDES):
        yy = y0 + 200 * row
        sheet.mos("nmos", x, yy, "vm", "tie", "avss", "avss", *VM_TIE,
                  "ties every plate through its vm leg" if row == 0 else None)
        for i, node in enumerate(("top", "x1", "x2")):
            sheet.mos("nmos", x + 200 + 200 * i, yy, top_name(node, side), "tie",
                      "avss", "avss", *TIE, "top ties" if row == 0 and i == 0 else None)


def drivers(sheet, x0, y0):
    """Break-before-make gate drivers, one set for each bit and shared by both sides."""
    for column, (k, (node, units, tau)) in enumerate(BITS.items()):
        x = x0 + 900 * column
        w_ref, w_vss, w_vm = legs(units, tau)
        msb = node == "top"
        vm_gate, up_ref, up_vss, dn_ref, dn_vss = gate_names(k)
        sheet.text(f"bit {k}: drives legs sized for tau {tau:g} ns", x, y0 - 120, 0.3)

        # vm gate: fast break through the nmos on up, dn (and s_in); the pmos stack waits
        # for both vss gates (and s_in_late), so the vm leg makes only after the vss leg
        # (and the input leg) breaks
        w_pull = grid(0.2 * w_vm)
        w_stack = grid((0.6 if msb else 0.35) * w_vm)
        inputs = ["up", "dn"] + (["s_in"] if msb else [])
        for i, name in enumerate(inputs):
            signal = name if name == "s_in" else f"{name}{k}"
            sheet.mos("nmos", x + 200 * i, y0, vm_gate, signal, "avss", "avss", w_pull, 0.13,
                      "ratioed 6:1 over the stack" if i == 0 else None)
        stack = (["s_in_late"] if msb else []) + [up_vss, dn_vss]
        upper = "avdd"
        for i, gate in enumerate(stack):
            lower = vm_gate if i == len(stack) - 1 else f"vm_stack{k}_{i}"
            sheet.mos("pmos", x + 200 * i, y0 + 200, lower, gate, upper, "avdd", w_stack, 0.13,
                      "three high on the msb group, so wider there" if i == 0 and msb else
                      "vm gate rise in 0.5 ns" if i == 0 else None)
            upper = lower

        # vref gates: the pull-down returns through vm_gate, so the vref leg makes after the vm leg breaks
        y = y0 + 400
        w_ref_pull = grid(max(0.3, 0.3 * w_ref))
        w_vss_drive = grid(max(0.3, 0.5 * w_vss))
        for i, (control, ref_gate, vss_gate) in enumerate(((f"up{k}", up_ref, up_vss),
                                                            (f"dn{k}", dn_ref, dn_vss))):
            xx = x + 400 * i
            sheet.mos("pmos", xx, y, ref_gate, control, "avdd", "avdd", w_ref_pull, 0.13,
                      "vref gate" if i == 0 else None)
            sheet.mos("nmos", xx, y + 200, ref_gate, control, vm_gate, "avss", w_ref_pull, 0.13)
            sheet.mos("pmos", xx + 200, y, vss_gate, ref_gate, "avdd", "avdd", w_vss_drive, 0.13,
                      "vss gate, follows vref gate" if i == 0 else None)
            sheet.mos("nmos", xx + 200, y + 200, vss_gate, ref_gate, "avss", "avss",
                      grid(max(0.3, 0.3 * w_vss_drive)), 0.13)


def shared_drivers(sheet, x0, y0):
    x = x0
    sheet.mos("pmos", x, y0, "cs_stack", "s_in_late", "avdd", "avdd", 1.0, 0.13, "cs vm gate")
    sheet.mos("pmos", x, y0 + 200, "s_in_b", "s_in", "cs_stack", "avdd", 1.0, 0.13)
    sheet.mos("nmos", x, y0 + 400, "s_in_b", "s_in", "avss", "avss", 0.5, 0.13)

    # late s_in: rises with s_in and falls after the boosted gates, so the vm legs and
    # the tie make only once the input legs are open
    x += 300
    sheet.mos("pmos", x, y0, "s_in_late_b", "s_in", "avdd", "avdd", DELAY_W, DELAY_L,
              "long channel, slow rise tracks the bootstrap")
    sheet.mos("nmos", x, y0 + 200, "s_in_late_b", "s_in", "avss", "avss", 0.3, 0.13)
    sheet.cap(x + 200, y0, "s_in_late_b", "avss", DELAY_C_UM, DELAY_C_UM,
              "sets 1.4 ns at fast_hot")
    sheet.mos("pmos", x + 400, y0, "s_in_late", "s_in_late_b", "avdd", "avdd", 1.0, 0.13)
    sheet.mos("nmos", x + 400, y0 + 200, "s_in_late", "s_in_late_b", "avss", "avss", 0.5, 0.13)

    # power-down tie, held off until the input legs are open
    x += 700
    sheet.mos("pmos", x, y0, "pd_b", "pd", "avdd", "avdd", 0.3, 0.13)
    sheet.mos("nmos", x, y0 + 200, "pd_b", "pd", "avss", "avss", 0.3, 0.13)
    sheet.mos("pmos", x + 200, y0, "tie_stack", "s_in_late", "avdd", "avdd", 0.6, 0.13,
              "tie waits for s_in_late low")
    sheet.mos("pmos", x + 200, y0 + 200, "tie", "pd_b", "tie_stack", "avdd", 0.6, 0.13)
    sheet.mos("nmos", x + 400, y0, "tie", "s_in", "avss", "avss", 0.3, 0.13)
    sheet.mos("nmos", x + 400, y0 + 200, "tie", "pd_b", "avss", "avss", 0.3, 0.13)


def sizes():
    """Drawn sizes as Tcl for layout/split_dac.tcl, so that schematic and layout share them."""
    pair = "{{{:g} {:g}}}".format
    lines = ["# generated by xschem/split_dac.py, the sizes of the schematic", "",
             f"set bridge1 {pair(B1_W, B1_L)}", f"set bridge2 {pair(B2_W, B2_L)}", "",
             f"set vm_leg_length {L_VM:g}", "",
             "# bit: vref vss vm input leg widths (um)", "set legs {"]
    for k in BITS:
        lines.append(f"    {k} {{{' '.join(f'{w:g}' for w in drawn_legs(k))}}}")
    lines += ["}", "", "# switches: w l (um)", "set switches {"]
    for name, (w, l) in (("cs_input", CS_INPUT), ("cs_vm", CS_VM), ("top", TOP_SWITCH),
                         ("x", X_SWITCH), ("tie", TIE), ("vm_tie", VM_TIE)):
        lines.append(f"    {name} {pair(w, l)}")
    lines.append("}")
    print("\n".join(lines))


def main(cell):
    if cell == "sizes":
        sizes()
        return
    sheet = Sheet()
    sheet.lines += ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for i, (kind, net) in enumerate(PORTS[cell]):
        sheet.lines.append(f"C {{{kind}.sym}} -400 {40 * i} 0 0 {{name=p{i + 1} lab={net}}}")
    sheet.text("typed by split_dac.py, edit the script", 0, -400, 0.4)

    if cell == "split_dac":
        sheet.text(f"cu = cap_cmim 10 x 10 um, {CU:.1f} ff at typical", 0, -350, 0.3)
        sheet.text(f"b1 drawn {B1_W:g} x {B1_L:g} um, {B1:.2f} ff", 0, -320, 0.3)
        sheet.text(f"b2 drawn {B2_W:g} x {B2_L:g} um, {B2:.2f} ff", 0, -290, 0.3)
        sheet.text("bridges solved on the extracted array for binary weights", 0, -260, 0.3)
        array(sheet, "p", 0, 0)
        array(sheet, "n", 0, 500)
        switches(sheet, 0, 1200)
        top_switches(sheet, 0, 1800)
    else:
        drivers(sheet, 0, 0)
        shared_drivers(sheet, 0, 1000)
    print("\n".join(sheet.lines))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "split_dac")
