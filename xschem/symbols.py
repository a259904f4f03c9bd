from pathlib import Path

CELLS = {
    "lna_core": {"left": ["g", "s", "vss_in"], "right": ["d", "vdd", "vss_out"], "order": ["g", "s", "d", "vdd", "vss_in", "vss_out"]},
    "lna_bias": {"left": ["iref", "en", "vdd"], "right": ["vg", "vss", "sub"], "order": ["iref", "en", "vg", "vdd", "vss", "sub"]},
    "lna_padcap": {"left": ["pad", "vdd"], "right": ["vss", "sub"], "order": ["pad", "vdd", "vss", "sub"]},
    "lna_outmatch": {"left": ["d", "vdd"], "right": ["out", "vss"], "order": ["d", "out", "vdd", "vss"]},
}


def symbol(cell):
    rows = max(len(cell["left"]), len(cell["right"]))
    half = (20 * rows + 20) / 2
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             "T {written by xschem/symbols.py, which is to be edited instead} -60 -100 0 0 0.1 0.1 {hide=true}",
             f"B 4 -60 {-half} 60 {half} {{}}"]
    pins = [(name, -1, index) for index, name in enumerate(cell["left"])] + [(name, 1, index) for index, name in enumerate(cell["right"])]
    for name, side, index in sorted(pins, key=lambda pin: cell["order"].index(pin[0])):
        y = -half + 20 + 20 * index
        lines.append(f"B 5 {80 * side - 2.5} {y - 2.5} {80 * side + 2.5} {y + 2.5} {{name={name} dir=inout}}")
        lines.append(f"L 4 {80 * side} {y} {60 * side} {y} {{}}")
        lines.append(f"T {{{name}}} {55 * side} {y - 6} 0 {int(side > 0)} 0.2 0.2 {{}}")
    lines += [f"T {{@symname}} -50 {-half - 20} 0 0 0.25 0.25 {{}}", f"T {{@name}} -50 {half + 5} 0 0 0.2 0.2 {{}}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    for name, cell in CELLS.items():
        Path(__file__).with_name(f"{name}.sym").write_text(symbol(cell))
