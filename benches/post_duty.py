import os
import sys

import measure

CYCLES = 30


def main(folder, name):
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, value = measure.wave(os.path.join(folder, name))
    print(f"duty_pct = {measure.duty_pct(time, value, vdd / 2, CYCLES):.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: post_duty.py FILE", file=sys.stderr)
        sys.exit(2)
    measure.run_post("duty", main, sys.argv[1])
