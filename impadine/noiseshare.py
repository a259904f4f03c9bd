"""Share of R_bias in the noise figure, from the noise bench's spectral densities at 2.14 GHz."""

import math
import os
import re
import sys
from pathlib import Path

RECORD = "noise_vectors.raw"
TOTAL = "onoise_spectrum"
# Extraction renumbers devices, so R_bias is found by its kind: the one res_high_po of lna_bias, whose model
# has a head and a body resistor.
BODY = re.compile(r"onoise_r\.xlna\.xbias\.([^.]+)\.rbody")


class ShareError(Exception):
    pass


def read_raw(path):
    """{name: value} of a one-point ASCII raw file as ngspice's write makes it."""
    path = Path(path)
    if not path.is_file():
        raise ShareError(f"no noise record {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise ShareError(f"{path} is not an ASCII raw file") from None
    if points != 1:
        raise ShareError(f"{path} holds {points} points, not one")
    names = [line.split()[1] for line in lines[start:start + count] if len(line.split()) >= 2]
    fields = " ".join(lines[values_at + 1:]).split()
    if len(names) != count or len(fields) != count + 1 or fields[0] != "0":
        raise ShareError(f"{path} has {len(names)} names and {len(fields) - 1} values for {count} variables")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError:
        raise ShareError(f"{path} holds a value that is not a number") from None
    if len(set(names)) != count or not all(map(math.isfinite, values)):
        raise ShareError(f"{path} repeats a name or holds a value that is not finite")
    return dict(zip(names, values))


def rbias_share_db(densities):
    """Noise figure that R_bias adds, from its share of the output noise density."""
    devices = sorted({match[1] for name in densities if (match := BODY.fullmatch(name))})
    if len(devices) != 1:
        raise ShareError(f"{len(devices)} res_high_po found in lna_bias ({', '.join(devices) or 'none'}), not one")
    prefix = f"onoise_r.xlna.xbias.{devices[0]}."
    try:
        body, head, total = densities[prefix + "rbody"], densities[prefix + "rhead"], densities[TOTAL]
    except KeyError as missing:
        raise ShareError(f"no density {missing}") from None
    if not total > 0:
        raise ShareError(f"the total output noise density is {total}")
    fraction = (body ** 2 + head ** 2) / total ** 2
    if not 0 <= fraction < 1:
        raise ShareError(f"R_bias makes {fraction:.3g} of the output noise")
    return -10 * math.log10(1 - fraction), devices[0]


def main(arguments):
    if arguments:
        path = Path(arguments[0])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / RECORD
    else:
        print("noiseshare: give a noise record or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        share, device = rbias_share_db(read_raw(path))
    except ShareError as error:
        print(f"noiseshare: {error}", file=sys.stderr)
        return 1
    print(f"R_bias is xlna.xbias.{device}")
    print(f"rbias_share_db = {share:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
