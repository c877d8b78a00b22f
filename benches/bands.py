"""Band sweep: every code at both VTUNE ends, model against transistors."""

from frolc import model, spice


def main():
    corner = spice.Corner()
    tank = model.TankModel(corner)
    worst = 0.0
    for code in model.CODES:
        for vtune in (model.VTUNE_LOW, model.VTUNE_HIGH):
            measured, _, _ = model.run_tank(corner, code, vtune, name=f"code{code}_{vtune}")
            predicted = tank.frequency(code, vtune)
            worst = max(worst, abs(predicted - measured) / measured * 100)
            tag = f"code{code}_{'low' if vtune == model.VTUNE_LOW else 'high'}"
            print(f"{tag}_mhz = {measured / 1e6:.2f}")
            print(f"{tag}_model_mhz = {predicted / 1e6:.2f}")
    print(f"worst_model_error_pct = {worst:.3f}")


if __name__ == "__main__":
    main()
