"""Device lines shared by the netlist scripts in this folder."""

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"


def mosfet(name, drain, gate, source, body, model, width, length):
    """One MOSFET line with junction areas and perimeters for a 0.29 um diffusion."""
    area = 0.29 * width
    perimeter = 2 * width + 0.58
    return (f"{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
