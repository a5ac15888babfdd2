"""Device lines shared by the netlist scripts in this folder."""

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"


def mosfet(name, drain, gate, source, body, model, width, length, count=1):
    """One MOSFET line with junction areas and perimeters for a 0.29 um diffusion.

    count > 1 stands for that many equal devices in parallel. m multiplies the current and
    mult gives the one mismatch draw the sigma of count devices, as the kit defines it.
    """
    area = 0.29 * width
    perimeter = 2 * width + 0.58
    line = (f"{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    if count > 1:
        line += f" m={count} mult={count}"
    return line
