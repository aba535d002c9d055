import os

import measure

TEMPERATURES = (-40, -30, -20, -10, 0, 27, 55, 85)
REFERENCE = 27


def main(folder):
    resistance = {}
    for celsius in TEMPERATURES:
        table = measure.read_table(os.path.join(folder, f"drift_{celsius}.dat"), 4)
        resistance[celsius] = measure.crystal_zero(table[:, 0], table[:, 1], table[:, 3])[1]
        print(f"rn_{celsius}c_ohm = {resistance[celsius]:.1f}".replace("-", "m"))
    reference = resistance[REFERENCE]
    if reference <= 0:
        raise measure.MeasureError(f"no negative resistance at {REFERENCE} C")
    deviation = max(abs(value / reference - 1) for value in resistance.values())
    print(f"negres_dev_pct = {100 * deviation:.2f}")


if __name__ == "__main__":
    measure.run_post("drift", main)
