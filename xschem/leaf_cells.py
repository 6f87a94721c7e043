"""Device lists of the bias, VM and decoupling cells, typed out as flat xschem schematics."""

import sys
from pathlib import Path

N, P, C, R = "nmos", "pmos", "cap", "res"

bias_ports = [("avdd", "iopin"), ("avss", "iopin"), ("pd", "ipin"), ("ibias", "iopin")]
bias_devices = [
    (N, "M1", dict(d="ng", g="ng", s="avss", b="avss"), dict(w="2u", l="2u"), "long for supply rejection"),
    (N, "M2", dict(d="pg", g="ng", s="nr", b="avss"), dict(w="8u", l="2u", ng=4), "four times m1 sets the current"),
    (R, "R1", dict(p="nr", m="avss"), dict(w="1u", l="78u", body="avss"), "sets 5 ua in the core"),
    (P, "M3", dict(s="avdd", g="pg", d="ng", b="avdd"), dict(w="4u", l="2u"), None),
    (P, "M4", dict(s="avdd", g="pg", d="pg", b="avdd"), dict(w="4u", l="2u"), None),
    (N, "M5", dict(d="ibias", g="ng", s="avss", b="avss"), dict(w="2u", l="2u"), "sinks 5 ua from the buffer"),
    (P, "M6", dict(s="avdd", g="pd", d="st", b="avdd"), dict(w="0.15u", l="5u"), "weak pull-up of start node"),
    (N, "M7", dict(d="st", g="ng", s="avss", b="avss"), dict(w="1u", l="1u"), None),
    (N, "M8", dict(d="pg", g="st", s="avss", b="avss"), dict(w="1u", l="0.5u"), "kicks the core until ng rises"),
    (N, "M9", dict(d="st", g="pd", s="avss", b="avss"), dict(w="0.5u", l="0.5u"), None),
    (N, "M10", dict(d="ng", g="pd", s="avss", b="avss"), dict(w="0.5u", l="0.5u"), None),
]

divider_ports = [("vref", "iopin"), ("avss", "iopin"), ("pd", "ipin"), ("vmr", "opin")]
divider_devices = [
    (P, "M1", dict(s="vref", g="pd", d="top", b="vref"), dict(w="4u", l="0.13u"), "off with pd at avdd above vref"),
    (R, "R1", dict(p="top", m="vmr"), dict(w="0.5u", l="138.6u", body="avss"), "73k less the switch resistance"),
    (R, "R2", dict(p="vmr", m="avss"), dict(w="0.5u", l="140u", body="avss"), "73k keeps vref current near 7 ua"),
    (C, "C1", dict(p="vmr", m="avss"), dict(w="23u", l="23u"), "tau 30 ns absorbs the buffer kick"),
]

buffer_ports = [("avdd", "iopin"), ("avss", "iopin"), ("pd", "ipin"), ("ibias", "iopin"),
                ("inp", "ipin"), ("inn", "ipin"), ("out", "opin")]
buffer_devices = [
    (P, "M1", dict(s="avdd", g="ibias", d="ibias", b="avdd"), dict(w="2u", l="0.5u"), None),
    (P, "M2", dict(s="avdd", g="ibias", d="tail", b="avdd"), dict(w="4u", l="0.5u", ng=2), "10 ua tail"),
    (P, "M3", dict(s="tail", g="inn", d="n1", b="tail"), dict(w="40u", l="1u", ng=4), "weak inversion keeps tail vsd"),
    (P, "M4", dict(s="tail", g="inp", d="n2", b="tail"), dict(w="40u", l="1u", ng=4), None),
    (N, "M5", dict(d="n1", g="n1", s="avss", b="avss"), dict(w="2u", l="1u"), None),
    (N, "M6", dict(d="n2", g="n1", s="avss", b="avss"), dict(w="2u", l="1u"), None),
    (N, "M7", dict(d="out", g="n2", s="avss", b="avss"), dict(w="32u", l="1u", ng=8), "16 times m6 for zero offset"),
    (P, "M8", dict(s="avdd", g="ibias", d="out", b="avdd"), dict(w="32u", l="0.5u", ng=16), "80 ua second stage"),
    (R, "R1", dict(p="n2", m="cz"), dict(w="1u", l="15u", body="avss"), "4k lhp zero adds phase margin"),
    (C, "C1", dict(p="cz", m="out"), dict(w="51u", l="51u"), "3.9 pf sets gbw near 3.5 mhz"),
    (P, "M9", dict(s="avdd", g="pd", d="pdb", b="avdd"), dict(w="0.5u", l="0.13u"), None),
    (N, "M10", dict(d="pdb", g="pd", s="avss", b="avss"), dict(w="0.3u", l="0.13u"), None),
    (P, "M11", dict(s="avdd", g="pdb", d="ibias", b="avdd"), dict(w="0.5u", l="0.13u"), "shuts every mirror in power-down"),
    (N, "M12", dict(d="n2", g="pd", s="avss", b="avss"), dict(w="0.5u", l="0.13u"), None),
    (N, "M13", dict(d="out", g="pd", s="avss", b="avss"), dict(w="1u", l="0.13u"), "holds vm low in power-down"),
]

decap_ports = [("vref", "iopin"), ("vm", "iopin"), ("avdd", "iopin"), ("dvdd", "iopin"), ("avss", "iopin")]
decap_devices = [
    (R, "R1", dict(p="vref", m="vrefd"), dict(w="30u", l="0.55u", body="avss"), "7 ohm damps the vref bond loop"),
    (N, "M1", dict(d="avss", g="vrefd", s="avss", b="avss"), dict(w="4800u", l="10u", ng=480, model="sg13_hv_nmos"),
     "200 pf of thick oxide, no gate leakage"),
    (C, "C1", dict(p="vm", m="avss"), dict(w="72u", l="72u"), "largest valid cmim"),
    (C, "C2", dict(p="vm", m="avss"), dict(w="72u", l="72u"), None),
    (R, "R2", dict(p="avdd", m="avddd"), dict(w="70u", l="0.55u", body="avss"), "3 ohm damps the avdd bond loop"),
    (N, "M2", dict(d="avss", g="avddd", s="avss", b="avss"), dict(w="2400u", l="10u", ng=240, model="sg13_hv_nmos"),
     "100 pf keeps supply steps off the bond wire"),
    (R, "R3", dict(p="dvdd", m="dvddd"), dict(w="50u", l="0.55u", body="avss"), "4 ohm damps the dvdd bond loop"),
    (N, "M3", dict(d="avss", g="dvddd", s="avss", b="avss"), dict(w="1200u", l="10u", ng=120, model="sg13_hv_nmos"),
     "50 pf for the interface buffers"),
]

CELLS = {
    "bias": (bias_ports, bias_devices),
    "vm_divider": (divider_ports, divider_devices),
    "vm_buffer": (buffer_ports, buffer_devices),
    "decap": (decap_ports, decap_devices),
}


PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "cap": {"p": (0, -30), "m": (0, 30)},
    "res": {"p": (0, -30), "m": (0, 30)},
}


def device_line(kind, name, x, y, par):
    if kind in ("nmos", "pmos"):
        model = par.get("model", f"sg13_lv_{kind}")
        sym = f"sg13g2_pr/{model}.sym"
        attr = f"name={name} l={par['l']} w={par['w']} ng={par.get('ng', 1)} m=1 model={model} spiceprefix=X"
    elif kind == "cap":
        sym = "sg13g2_pr/cap_cmim.sym"
        attr = f"name={name} model=cap_cmim w={par['w']} l={par['l']} m=1 spiceprefix=X"
    else:
        sym = "sg13g2_pr/rppd.sym"
        attr = f"name={name} w={par['w']} l={par['l']} model=rppd body={par['body']} spiceprefix=X b=0 m=1"
    return f"C {{{sym}}} {x} {y} 0 0 {{{attr}}}"


def write(cell, ports, devices, path):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append("T {typed by xschem/leaf_cells.py from its device list} -400 -120 0 0 0.3 0.3 {}")
    label = 0
    for i, (port, kind) in enumerate(ports):
        lines.append(f"C {{{kind}.sym}} -400 {i * 40} 0 0 {{name=p{i + 1} lab={port}}}")
    for i, (kind, name, nets, par, note) in enumerate(devices):
        x = (i % 4) * 320
        y = 300 + (i // 4) * 260
        lines.append(device_line(kind, name, x, y, par))
        for pin, net in nets.items():
            dx, dy = PINS[kind][pin]
            label += 1
            flip = "0 0" if dx < 0 else "0 1"
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} {flip} {{name=l{label} lab={net}}}")
        if note:
            lines.append(f"T {{{note}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")

if __name__ == "__main__":
    folder = Path(__file__).parent
    for cell, (ports, devices) in CELLS.items():
        if len(sys.argv) > 1 and cell not in sys.argv[1:]:
            continue
        write(cell, ports, devices, folder / f"{cell}.sch")
