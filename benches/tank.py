"""Tank bench: the frequency model alone, its band code and whether that code covers the band."""

from frolc import model, spice


def main():
    corner = spice.Corner()
    tank = model.TankModel(corner)
    code, covered = tank.pick()
    margins = tank.margins(code)
    for key, value in tank.report().items():
        print(f"{key} = {value:.4f}")
    print(f"code = {code}")
    print(f"covered = {int(covered)}")
    print(f"margin_low_mhz = {margins[0] / 1e6:.2f}")
    print(f"margin_high_mhz = {margins[1] / 1e6:.2f}")


if __name__ == "__main__":
    main()
