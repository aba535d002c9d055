import os

import measure

CODES = [format(code, "03b") for code in range(8)]
NOMINAL_CODE = "100"

# half the design core current at the coldest point of the bias curve
CORE_FLOOR_UA = 50.0


def sweep(folder, mode, code):
    table = measure.read_table(os.path.join(folder, f"negres_{mode}_{code}.dat"), 4)
    if not all(table[:, 0] == table[:, 2]):
        raise measure.MeasureError(f"{mode} {code}: frequency columns differ")
    return measure.crystal_zero(table[:, 0], table[:, 1], table[:, 3])


def main(folder):
    op = measure.read_named(os.path.join(folder, "negres_op.txt"))
    for name in ("idd_normal", "idd_margin"):
        if name not in op:
            raise measure.MeasureError(f"operating point lacks {name}")
    core_ua = 1.5 * (op["idd_normal"] - op["idd_margin"]) * 1e6
    print(f"idd_op_ua = {op['idd_normal'] * 1e6:.2f}")
    print(f"core_op_ua = {core_ua:.2f}")
    if core_ua < CORE_FLOOR_UA:
        raise measure.MeasureError(f"core current {core_ua:.1f} uA at the operating point, floor {CORE_FLOOR_UA} uA")

    result = {}
    for mode in ("normal", "margin"):
        tag = "tm0" if mode == "normal" else "tm1"
        for code in CODES:
            result[mode, code] = sweep(folder, tag, code)
            f0, rn = result[mode, code]
            print(f"trim_{code}_{mode}_ppm = {measure.ppm(f0):.2f}")
            print(f"trim_{code}_{mode}_ohm = {rn:.1f}")

    normal = result["normal", NOMINAL_CODE][1]
    margin = result["margin", NOMINAL_CODE][1]
    print(f"normal_ohm = {min(result['normal', code][1] for code in CODES):.1f}")
    print(f"margin_ohm = {min(result['margin', code][1] for code in CODES):.1f}")
    print(f"freq_error_ppm = {measure.ppm(result['normal', NOMINAL_CODE][0]):.2f}")
    print(f"margin_ratio = {normal / margin:.3f}")


if __name__ == "__main__":
    measure.run_post("negres", main)
