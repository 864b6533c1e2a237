import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout.render_cap_array import render  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# layer, fill colour, dither pattern: nwell, diffusion, poly, met1, met2, met3
STYLE = [((64, 20), 0xe0e0a0, 9), ((65, 20), 0x40c040, 0), ((66, 20), 0xff4040, 0),
         ((68, 20), 0x2060ff, 5), ((69, 20), 0xb040b0, 13), ((70, 20), 0xd0a000, 1)]

if __name__ == "__main__":
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "solcim_comparator.gds"
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "layout" / "solcim_comparator.png"
    render(gds, png, 1000, 400, STYLE)
