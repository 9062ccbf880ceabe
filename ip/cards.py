"""Device cards shared by the netlist generators in ip/."""

PMOS = "sky130_fd_pr__pfet_01v8"
NMOS = "sky130_fd_pr__nfet_01v8"


def mos(name, drain, gate, source, body, model, size):
    finger, length, fingers = size
    width = round(finger * fingers, 5)
    strips = (fingers + 2) // 2
    area = round(strips * 0.29 * finger, 5)
    perimeter = round(strips * 2 * (finger + 0.29), 5)
    shape = f" nf={fingers}" if fingers > 1 else ""
    return (f"{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g}{shape} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
