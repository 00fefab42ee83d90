import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["dac_msb_array", "dac_lsb_array", "dac_driver", "dac_clock", "dac_bias", "dac_comparator"]

# resistor widths in um, from the kit's device names
RESISTOR_WIDTHS = {"sky130_fd_pr__res_high_po_0p35": 0.35, "sky130_fd_pr__res_high_po_1p41": 1.41}


class AreaError(Exception):
    pass


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(";")[0].rstrip()
        if not text or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise AreaError(f"{path}: continuation line with nothing before it")
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    return lines


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        current = None
        for line in logical_lines(path):
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                current = fields[1]
                subcircuits[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                subcircuits[current].append(fields)
    return subcircuits


def parameters(fields):
    found = {}
    for field in fields:
        if "=" in field:
            name, value = field.split("=", 1)
            try:
                found[name.lower()] = float(value)
            except ValueError:
                raise AreaError(f"parameter {field} of {fields[0]} is not a number") from None
    return found


# gate, capacitor and resistor area in um2 of one instance of a subcircuit, with its children
def area(name, subcircuits, seen=()):
    if name not in subcircuits:
        raise AreaError(f"no subcircuit {name}")
    if name in seen:
        raise AreaError(f"subcircuit {name} contains itself")
    total = {"gate": 0.0, "capacitor": 0.0, "resistor": 0.0, "devices": 0}
    for fields in subcircuits[name]:
        model = next((field for field in fields[1:] if "=" not in field and field.startswith("sky130_fd_pr__")), None)
        if model is None:
            child = [field for field in fields[1:] if "=" not in field][-1]
            below = area(child, subcircuits, seen + (name,))
            for key in total:
                total[key] += below[key]
            continue
        values = parameters(fields)
        needed = ["l"] if model in RESISTOR_WIDTHS else ["w", "l"]
        missing = [key for key in needed if key not in values]
        if missing:
            raise AreaError(f"{fields[0]} in {name} has no {' or '.join(missing)}")
        if model.startswith(("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")):
            total["gate"] += values["w"] * values["l"] * values.get("mult", 1.0)
        elif model.startswith("sky130_fd_pr__cap_mim_"):
            total["capacitor"] += values["w"] * values["l"]
        elif model in RESISTOR_WIDTHS:
            total["resistor"] += RESISTOR_WIDTHS[model] * values["l"]
        else:
            raise AreaError(f"unknown device model {model}")
        total["devices"] += 1
    return total


def main(folder):
    paths = sorted(Path(folder).glob("*.spice"))
    if not paths:
        raise AreaError(f"no SPICE files in {folder}")
    subcircuits = read_subcircuits(paths)
    print("block devices gate_um2 capacitor_um2 resistor_um2")
    for block in BLOCKS:
        found = area(block, subcircuits)
        print(f"{block} {found['devices']} {found['gate']:.1f} {found['capacitor']:.1f} {found['resistor']:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "spice")
    except (AreaError, OSError) as error:
        print(f"block_area: {error}", file=sys.stderr)
        sys.exit(1)
