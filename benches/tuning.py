"""Tuning-path bench: the FM terms of VT, the varactor gates, the core bias and the tank common mode."""

from frolc import model, spice, tuning


def main():
    corner = spice.Corner()
    code, _ = model.TankModel(corner).pick()
    terms, averages = tuning.fm_terms(corner, code, model.VTUNE_MID)

    print(f"code = {code}")
    for node, value in averages.items():
        print(f"average_{node.split('.')[-1]}_v = {value:.4f}")
    for name, term in terms.items():
        if name == "all":
            print(f"deviation_hz = {term['density']:.3f}")
            print(f"pn_all_dbc = {term['dbc']:.2f}")
            continue
        print(f"{name}_step_mv = {term['step_v'] * 1e3:.3f}")
        print(f"k_{name}_mhz_per_v = {term['k_hz_per_v'] / 1e6:.1f}")
        print(f"{name}_nv = {term['density'] * 1e9:.3f}")
        print(f"pn_{name}_dbc = {term['dbc']:.2f}")


if __name__ == "__main__":
    main()
