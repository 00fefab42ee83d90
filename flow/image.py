import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from plot_layout import plot  # noqa: E402

# routing layers drawn, bottom to top: (layer, datatype, colour)
LAYERS = [
    (68, 20, 0x3050FF),   # metal1
    (69, 20, 0xE0A000),   # metal2
    (70, 20, 0x00A0A0),   # metal3
    (71, 20, 0xC000C0),   # metal4
    (72, 20, 0x808080),   # metal5
]


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: image.py RUN_FOLDER TOP OUT.png")
    run, top, png = sys.argv[1:]
    gds = Path(run) / "results" / "sky130hd" / top / "base" / "6_final.gds"
    if not gds.is_file():
        sys.exit(f"no routed layout at {gds}; run make flow first")
    plot(gds, png, LAYERS, 640, 640, hatched=(71, 72), plain=True)
