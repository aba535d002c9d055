import os
import sys

import measure

CYCLES = 30


def main(folder, name):
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, value = measure.wave(os.path.join(folder, name))
    print(f"duty_pct = {measure.duty_pct(time, value, vdd / 2, CYCLES):.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or "SIGNOFF_VDD" not in os.environ:
        print("usage: SIGNOFF_VDD=V post_duty.py FILE", file=sys.stderr)
        sys.exit(2)
    try:
        main(os.environ.get("SIGNOFF_DIR", "."), sys.argv[1])
    except measure.MeasureError as error:
        print(f"duty: {error}", file=sys.stderr)
        sys.exit(1)
