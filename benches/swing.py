"""Swing bench: steady tank swing at the model's code, the worse VTUNE end."""

from frolc import measure, model, spice


def main():
    corner = spice.Corner()
    code, _ = model.TankModel(corner).pick()
    swings = {}
    for vtune in (model.VTUNE_LOW, model.VTUNE_HIGH):
        _, swings[vtune], _ = model.run_tank(corner, code, vtune, name=f"swing_{vtune}")
    print(f"code = {code}")
    print(f"vpk_low_end_v = {swings[model.VTUNE_LOW]:.4f}")
    print(f"vpk_high_end_v = {swings[model.VTUNE_HIGH]:.4f}")
    print(f"vpk_diff_v = {measure.worst(swings.values(), 'low'):.4f}")


if __name__ == "__main__":
    main()
